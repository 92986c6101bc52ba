#!/bin/sh
# sar through the stock OpenROAD flow on sg13g2_stdcell, then OpenSTA on the routed design at each corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
python=$root/build/venv/bin/python
cores=2

test -n "${FLOW_HOME:-}" && test -f "$FLOW_HOME/Makefile" || { echo "run.sh: no OpenROAD flow at FLOW_HOME" >&2; exit 1; }
test -x "$python" || { echo "run.sh: no Python at $python (make venv)" >&2; exit 1; }

# the tools write their caches and settings under HOME, which is kept inside the run folder. Temporary
# files go to a short folder of their own under /tmp: with a TMPDIR of 36 characters or more, Yosys's
# ABC step never returns (doc/notes/flow_hang.md), and the run folder's path is longer than that
work=$out/orfs
rm -rf "$work" "$out/home"
mkdir -p "$out/home"
temp=$(mktemp -d /tmp/sar-flow.XXXXXX)
trap 'rm -rf "$temp"' EXIT
trap 'exit 1' INT TERM
export HOME="$out/home" TMPDIR="$temp"

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$cores >"$out/flow.log" 2>&1 || {
    tail -30 "$out/flow.log" >&2
    echo "run.sh: the flow failed, see $out/flow.log" >&2
    exit 1
}
echo "flow: $(( $(date +%s) - start )) s on $cores cores"

results=$work/results/ihp-sg13g2/sar/base
reports=$work/reports/ihp-sg13g2/sar/base
logs=$work/logs/ihp-sg13g2/sar/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    test -f "$file" || { echo "run.sh: the flow left no $file" >&2; exit 1; }
done

# one corner a session, each with its own Liberty
for corner in slow fast; do
    case $corner in
        slow) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    STA_CORNER=$corner STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads $cores "$root/flow/sta.tcl" >"$out/sta_$corner.log" 2>&1 || {
        tail -20 "$out/sta_$corner.log" >&2
        echo "run.sh: OpenSTA failed at $corner, see $out/sta_$corner.log" >&2
        exit 1
    }
done
grep '^design ' "$out/sta_slow.log" || { echo "run.sh: no design size in $out/sta_slow.log" >&2; exit 1; }

"$python" "$root/flow/figures.py" --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
    "$out/sta_slow.log" "$out/sta_fast.log"
