#!/usr/bin/env python3
"""Corner figures and mismatch offset of the strongarm comparator at the replica's operating point."""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

sys.path.insert(0, str(kit.ROOT))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

CELL = kit.ROOT / "cells" / "strongarm.spice"
STDCELLS = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
RUNS = kit.ROOT / "build" / "strongarm"

CORNERS = ("tt", "slow", "fast", "slow_hot", "fast_cold")
# vcmr of the bias cell at each corner, where Gr's CMFB holds the replica output
COMMON_MODE = {"tt": 0.569, "slow": 0.457, "fast": 0.670, "slow_hot": 0.437, "fast_cold": 0.578}
THRESHOLD = 0.3966
CLOCK = 32e6
PERIOD = 22 / CLOCK
STROBE = 1 / CLOCK
EDGE = 1e-9
FIRST = 40e-9
WINDOW = 16 / CLOCK
SOURCE_OHMS = 1e3
PIN_FARADS = 20e-12
STIFF_OHMS = 10.0
# Gr's output seen from int: a high resistance for the CMFB, 0.3 pF of its own to ground a side
REPLICA_OHMS = 100e3
REPLICA_FARADS = 0.3e-12
OVERDRIVES = (1e-3, 3e-4, 1e-4, 3e-5, 1e-5)
SEEDS = range(1, 31)
TRIP_WINDOW = 8e-3
TRIP_STEPS = 14
MISMATCH_WINDOW = 16e-3
MISMATCH_STEPS = 12
CM_SHIFT = 2e-3
PINS = ("intp", "intn", "thp", "thn")
VECTORS = ["v(clk)", "v(cmp)"] + [f"v({pin})" for pin in PINS] + ["i(vdd)"]

TARGETS = {
    "delay_ns": 5.0,
    "offset_sigma_mv": 2.0,
    "kickback_shift_mv": 0.5,
    "static_ua": 40.0,
}


def netlist(c, clock, intp, intn, int_ohms=SOURCE_OHMS, stiff=False, seed=None):
    """The comparator with the replica's Cr and Gr load on int, the bench pins on th, a kit clock driver and its logic load."""
    pins = ""
    for pin in PINS:
        if stiff:
            pins += f"r{pin} src_{pin} {pin} {STIFF_OHMS:g}\n"
        elif pin.startswith("int"):
            pins += f"r{pin} src_{pin} {pin} {int_ohms:g}\nc{pin} {pin} 0 {REPLICA_FARADS:g}\n"
        else:
            pins += f"r{pin} src_{pin} {pin} {SOURCE_OHMS:g}\nc{pin} {pin} 0 {PIN_FARADS:g}\n"
    cm = COMMON_MODE[c.name]
    seeding = f".option seed={seed}\n" if seed is not None else ""
    return f"""* strongarm at {c.name}
{kit.header(c, mismatch=seed is not None)}{seeding}.include {CELL}
.include {STDCELLS}

vdd vdd 0 {{vdd}}
vlogic vlogic 0 {{vdd}}

vclk clk_source 0 {clock}
rclk clk_source clk_in 50
xclk clk clk_in vlogic 0 sg13g2_inv_2

vintp src_intp 0 {intp}
vintn src_intn 0 {intn}
vthp src_thp 0 {cm + THRESHOLD / 2:.6f}
vthn src_thn 0 {cm - THRESHOLD / 2:.6f}
{pins}
xcra intp intn cap_cmim w=102u l=102u
xcrb intn intp cap_cmim w=102u l=102u

xsa vdd 0 clk intp intn thp thn cmp cmp_n vdd strongarm
xload logic_in cmp vlogic 0 sg13g2_inv_1

.ic v(cmp)=0 v(cmp_n)={{vdd}}
.options method=gear reltol=1e-5
"""


def strobes(starts):
    """Clock source for strobes that rise at `starts`: the kit inverter in front of the cell inverts it."""
    points = [(0.0, "{vdd}")]
    for start in starts:
        points += [(start - EDGE, "{vdd}"), (start, 0), (start + STROBE - EDGE, 0), (start + STROBE, "{vdd}")]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def overdrive_deck(c, levels, centre):
    """One strobe a frame, each with its own overdrive of (intp - intn) - (thp - thn) from the trip point `centre`."""
    cm = COMMON_MODE[c.name]
    levels = [centre + level for level in levels]
    starts = [FIRST + k * PERIOD for k in range(len(levels))]

    def pwl(sign):
        points = [(0.0, cm + sign * (THRESHOLD + levels[0]) / 2)]
        for k in range(1, len(levels)):
            change = starts[k - 1] + STROBE + 5e-9
            points += [(change, cm + sign * (THRESHOLD + levels[k - 1]) / 2),
                       (change + EDGE, cm + sign * (THRESHOLD + levels[k]) / 2)]
        return "pwl(" + " ".join(f"{t:.6e} {v:.9f}" for t, v in points) + ")"

    stop = starts[-1] + PERIOD - 2e-9
    return starts, netlist(c, strobes(starts), pwl(1), pwl(-1)) + f""".control
set wr_vecnames
tran 20n {stop:.6e}
wrdata overdrive.txt {" ".join(VECTORS)}
.endc
.end
"""


def decisions(t, waves, vdd, starts):
    """Per strobe: the decision, the delay from clk to cmp, the pin levels before it and the largest pin steps during it."""
    clk = crossings(t, waves["v(clk)"], vdd / 2, 1)
    if len(clk) != len(starts):
        raise MeasureError(f"{len(clk)} strobes found at the cell, expected {len(starts)}")
    records = []
    for k, edge in enumerate(clk):
        before = edge - 1e-9
        after = edge + STROBE - 2e-9
        following = clk[k + 1] - 1e-9 if k + 1 < len(clk) else t[-1]
        level = {pin: float(np.interp(before, t, waves[f"v({pin})"])) for pin in PINS}
        final = float(np.interp(after, t, waves["v(cmp)"]))
        held = float(np.interp(following, t, waves["v(cmp)"]))
        start = float(np.interp(before, t, waves["v(cmp)"]))
        for name, value in (("end of strobe", final), ("end of frame", held)):
            if 0.1 * vdd < value < 0.9 * vdd:
                raise MeasureError(f"strobe {k}: cmp at {value:.3f} V at the {name}")
        decision = final > vdd / 2
        if (held > vdd / 2) != decision:
            raise MeasureError(f"strobe {k}: cmp did not hold its decision until the next strobe")
        inside = (t > before) & (t < after)
        swings = crossings(t[inside], waves["v(cmp)"][inside], vdd / 2, 1 if decision else -1)
        backs = crossings(t[inside], waves["v(cmp)"][inside], vdd / 2, -1 if decision else 1)
        if (start > vdd / 2) == decision:
            if len(swings) or len(backs):
                raise MeasureError(f"strobe {k}: cmp glitched through mid-rail")
            delay = math.nan
        else:
            if len(swings) != 1 or len(backs):
                raise MeasureError(f"strobe {k}: cmp crossed mid-rail {len(swings) + len(backs)} times")
            delay = float(swings[0] - edge)
        kick = (t >= before) & (t <= after)
        common = (waves["v(intp)"] + waves["v(intn)"]) / 2
        records.append({
            "edge": float(edge),
            "decision": decision,
            "delay": delay,
            "level": level["intp"] - level["intn"] - level["thp"] + level["thn"],
            "kick_int": float(np.abs(common[kick] - (level["intp"] + level["intn"]) / 2).max()),
            "kick_th": max(float(np.abs(waves[f"v({pin})"][kick] - level[pin]).max()) for pin in ("thp", "thn")),
        })
    return records


def smallest_resolved(results):
    """Smallest overdrive magnitude from which up every decision, of either sign, follows the sign of its overdrive."""
    magnitudes = sorted({abs(overdrive) for overdrive, _ in results}, reverse=True)
    if not magnitudes or 0.0 in magnitudes:
        raise MeasureError("overdrives must be nonzero")
    resolved = None
    for magnitude in magnitudes:
        signs = {overdrive > 0 for overdrive, _ in results if abs(overdrive) == magnitude}
        if signs != {True, False}:
            raise MeasureError(f"overdrive {magnitude:g} is not tried in both signs")
        if all(decision == (overdrive > 0) for overdrive, decision in results if abs(overdrive) == magnitude):
            resolved = magnitude
        else:
            break
    if resolved is None:
        raise MeasureError(f"no decision correct at the largest overdrive {magnitudes[0]:g}")
    return resolved


def bisection_deck(c, window, steps, stiff=False, seed=None, shift=0.0, int_ohms=REPLICA_OHMS):
    """Bisect the overdrive at which cmp goes high, one strobe a transient, with int held through Gr's resistance."""
    cm = COMMON_MODE[c.name] + shift
    clock = f"pulse({{vdd}} 0 {5e-9 - EDGE:.6e} {EDGE:g} {EDGE:g} {STROBE - EDGE:.6e} 1)"
    deck = netlist(c, clock, f"{cm + THRESHOLD / 2:.6f}", f"{cm - THRESHOLD / 2:.6f}",
                   int_ohms=int_ohms, stiff=stiff, seed=seed)
    return deck + f""".control
let low = {-window:.6e}
let high = {window:.6e}
let step = 0
while step < {steps}
  let mid = (low + high) / 2
  let plus = {cm + THRESHOLD / 2:.6f} + mid / 2
  let minus = {cm - THRESHOLD / 2:.6f} - mid / 2
  alter vintp dc = $&plus
  alter vintn dc = $&minus
  tran 1n {5e-9 + STROBE - 2e-9:.6e}
  let final = v(cmp)[length(v(cmp)) - 1]
  echo step $&step $&mid $&final
  if final > {c.vdd / 2:g}
    let high = mid
  else
    let low = mid
  end
  destroy all
  let step = step + 1
end
.endc
.end
"""


def bisection(log, window, steps, vdd):
    """Final bracket (centre, width) of the trip point from the steps a bisection deck printed."""
    found = re.findall(r"(?m)^step (.*)$", log)
    if len(found) != steps:
        raise MeasureError(f"{len(found)} bisection steps in the log, expected {steps}")
    low, high = -window, window
    for k, line in enumerate(found):
        fields = line.split()
        try:
            index, level, final = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"bisection step {k}: cannot read {line!r}") from None
        if len(fields) != 3 or index != k or not (math.isfinite(level) and math.isfinite(final)):
            raise MeasureError(f"bisection step {k}: cannot read {line!r}")
        if abs(level - (low + high) / 2) > 1e-5 * window:
            raise MeasureError(f"bisection step {k}: level {level:g} is not the centre of [{low:g}, {high:g}]")
        if 0.1 * vdd < final < 0.9 * vdd:
            raise MeasureError(f"bisection step {k}: cmp at {final:g} V is unresolved")
        if final > vdd / 2:
            high = level
        else:
            low = level
    if low == -window or high == window:
        raise MeasureError(f"trip point outside +/-{window * 1e3:g} mV")
    return (low + high) / 2, high - low


def trip_point(c, folder, window=TRIP_WINDOW, steps=TRIP_STEPS, **options):
    log = kit.ngspice(bisection_deck(c, window, steps, **options), folder, "bisection")
    return bisection(log, window, steps, c.vdd)[0]


def corner_figures(name):
    c = kit.corner(name)
    folder = RUNS / name
    levels = [sign * magnitude for magnitude in OVERDRIVES for sign in (1, -1)]
    centre = trip_point(c, folder / "centre", int_ohms=SOURCE_OHMS)
    starts, deck = overdrive_deck(c, levels, centre)
    kit.ngspice(deck, folder, "overdrive")
    t, waves = read_wrdata(folder / "overdrive.txt", VECTORS)
    records = decisions(t, waves, c.vdd, starts)
    for record, overdrive in zip(records, levels):
        if (record["level"] > centre) != (overdrive > 0):
            raise MeasureError(f"{name}: pin overdrive {record['level']:.3e} V does not follow {overdrive:g} V")
        if abs(overdrive) >= 1e-4 and math.isnan(record["delay"]):
            raise MeasureError(f"{name}: cmp did not toggle at overdrive {overdrive:g} V")

    figures = {}
    for magnitude, label in ((1e-3, "delay_1mv_ns"), (1e-4, "delay_ns")):
        figures[label] = max(r["delay"] for r, o in zip(records, levels) if abs(o) == magnitude) * 1e9
    figures["min_overdrive_mv"] = smallest_resolved([(o, r["decision"]) for o, r in zip(levels, records)]) * 1e3
    figures["kick_int_mv"] = max(r["kick_int"] for r in records) * 1e3
    figures["kick_th_mv"] = max(r["kick_th"] for r in records) * 1e3
    quiet = (t > starts[0] - 30e-9) & (t < starts[0] - 2e-9)
    figures["static_ua"] = -float(np.mean(waves["i(vdd)"][quiet])) * 1e6

    trip = trip_point(c, folder / "trip")
    stiff = trip_point(c, folder / "stiff", stiff=True)
    shifted = trip_point(c, folder / "shifted", stiff=True, shift=CM_SHIFT)
    figures["trip_mv"] = trip * 1e3
    figures["kickback_shift_mv"] = (trip - stiff) * 1e3
    figures["cm_sensitivity"] = (shifted - stiff) / CM_SHIFT
    return figures


def mismatch_offset(seed):
    folder = RUNS / "mismatch" / f"seed{seed}"
    log = kit.ngspice(bisection_deck(kit.corner("tt"), MISMATCH_WINDOW, MISMATCH_STEPS, seed=seed), folder, "bisection")
    return bisection(log, MISMATCH_WINDOW, MISMATCH_STEPS, kit.corner("tt").vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seeds", type=int, default=len(SEEDS))
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    begin = time.time()
    misses = []

    corners = [name for name in args.corners.split(",") if name]
    with ThreadPoolExecutor(args.j) as pool:
        for name, figures in zip(corners, pool.map(corner_figures, corners)):
            for key, value in figures.items():
                print(f"{name}_{key} = {value:.4g}")
                if key in TARGETS and not abs(value) <= TARGETS[key]:
                    misses.append(f"{name}_{key} = {value:.4g} beyond {TARGETS[key]:g}")

    if args.seeds:
        seeds = list(SEEDS)[:args.seeds]
        with ThreadPoolExecutor(args.j) as pool:
            results = list(pool.map(mismatch_offset, seeds))
        offsets = np.array([centre for centre, _ in results])
        for seed, (centre, _) in zip(seeds, results):
            print(f"offset_seed{seed}_mv = {centre * 1e3:.4f}")
        sigma = float(np.std(offsets, ddof=1)) * 1e3 if len(offsets) > 1 else math.nan
        print(f"offset_mean_mv = {offsets.mean() * 1e3:.4f}")
        print(f"offset_sigma_mv = {sigma:.4f}")
        print(f"offset_resolution_mv = {max(width for _, width in results) * 1e3:.4f}")
        if not sigma <= TARGETS["offset_sigma_mv"]:
            misses.append(f"offset_sigma_mv = {sigma:.4g} beyond {TARGETS['offset_sigma_mv']:g}")

    print(f"char_seconds = {time.time() - begin:.1f}")
    for miss in misses:
        print(f"target missed: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
