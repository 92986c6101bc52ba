"""Calibration logic sar: lint, the d_cosim library in ngspice, and the drivers' edges.

Run from the top folder: build/venv/bin/python -m pytest -q tests/test_sar.py
(`make logic-test` does the same after building the library).
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import kit  # noqa: E402
from measure import crossings  # noqa: E402

BUILD = ROOT / "build" / "sar"
LIB = BUILD / "sar_cosim.so"
STDCELL = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
DRIVERS = ROOT / "circuit" / "drivers.spice"

PERIOD = 31.25e-9  # 32 MHz bench clock
# clock edges after rst_n rises: two for the synchroniser, then the search's own counts
LATENCY = 2
DONE_EDGE = 304 + LATENCY
STROBE_EDGES = [192 + 22 * i + 21 + LATENCY for i in range(5)]
INT_FALL_EDGES = [192 + 22 * i + 5 + LATENCY for i in range(5)]
CHOP_RISE_EDGES = [192 + 22 * i + 13 + LATENCY for i in range(5)]
BRIDGE_DELAY = "100p"                       # adc_bridge, d_cosim and dac_bridge, set on purpose

# sar_drivers outputs and the loads they are sized for (pF), as listed in circuit/drivers.spice
LOADS = {**{f"code{b}": 0.25 for b in range(4, -1, -1)}, **{f"code{b}_n": 0.25 for b in range(4, -1, -1)},
         "int_rst": 0.1, "int_rst_n": 0.1, "strobe": 0.05, "strobe_n": 0.05, "chop": 0.35, "chop_n": 0.35,
         "done": 0.5}
DRIVER_PORTS = ("vdd vss d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done "
                "code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n "
                "int_rst int_rst_n strobe strobe_n chop chop_n done")
TRUE_OUTPUTS = ["code4", "code3", "code2", "code1", "code0", "int_rst", "strobe", "chop", "done"]


class CosimError(RuntimeError):
    """The cosimulation could not run as meant (library missing or not loaded)."""


# ---------------------------------------------------------------- RTL

def test_rtl_lint():
    lint = subprocess.run(["verilator", "--lint-only", "-Wall", str(ROOT / "rtl" / "sar_cosim.v"),
                           str(ROOT / "rtl" / "sar.sv")], capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr


# ---------------------------------------------------------------- cosimulation

@pytest.fixture(scope="module")
def cosim_lib():
    done = subprocess.run(["make", "--no-print-directory", "logic"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make logic failed:\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}"
    assert LIB.is_file(), f"make logic did not produce {LIB}"
    return LIB


def level(vdd, high):
    return f"dc {vdd if high else 0}"


def steps(vdd, start_high, times):
    """pwl text of a line that starts high or low and swaps at each of `times` (s), with 0.5 ns edges."""
    points = [(0.0, start_high)]
    state = start_high
    for when in times:
        points += [(when, state), (when + 0.5e-9, not state)]
        state = not state
    return "pwl(" + " ".join(f"{t * 1e9:.4g}n {vdd if high else 0}" for t, high in points) + ")"


def cosim_deck(lib, cmp_high, stop, pd_times=(), cmp_times=(), clock_stop=None):
    """pd and cmp swap at the given times (s); clock_stop is a (start, end) of a stopped clock, held high."""
    c = kit.corner("tt")
    vdd = c.vdd
    half = vdd / 2
    loads = "\n".join(f"cl_{name} {name} 0 {cl}p" for name, cl in LOADS.items())
    probes = " ".join(f"v({n})" for n in ["clk_a", "rst_a", "pd_a"] + TRUE_OUTPUTS)
    pd_source = steps(vdd, True, pd_times) if pd_times else level(vdd, True)
    cmp_source = steps(vdd, not cmp_high, cmp_times) if cmp_times else level(vdd, not cmp_high)
    run_source = steps(vdd, True, clock_stop) if clock_stop else level(vdd, True)
    return f"""* sar through d_cosim: adc_bridge -> d_cosim -> dac_bridge -> sar_drivers
{kit.header(c)}.include {STDCELL}
.include {DRIVERS}
vdd vdd 0 {vdd}
vss vss 0 0

* clk: pulse source through 1 kOhm, 0.5 ns edges, into a kit nand2 (logic clk rises when the source falls);
* run low stops the clock high
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
rclk clk_src clk_in 1k
vrun run 0 {run_source}
xclk clk_a clk_in run vdd vss sg13g2_nand2_1
* rst_n: through a kit inverter, rises at 190 ns (between clock edges)
vrst rst_src 0 pwl(0 {vdd} 190n {vdd} 190.5n 0)
xrst rst_a rst_src vdd vss sg13g2_inv_1
* pd and cmp through kit inverters
vpd pd_src 0 {pd_source}
xpd pd_a pd_src vdd vss sg13g2_inv_1
vcmp cmp_src 0 {cmp_source}
xcmp cmp_a cmp_src vdd vss sg13g2_inv_1

aadc [clk_a rst_a pd_a cmp_a] [clk rst_n pd cmp] sar_a2d
.model sar_a2d adc_bridge in_low={half} in_high={half} rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY}
asar [pd cmp rst_n clk] [chop_d done_d strobe_d int_rst_d code4_d code3_d code2_d code1_d code0_d] sar_logic
.model sar_logic d_cosim simulation="{lib}" delay={BRIDGE_DELAY}
adac [code4_d code3_d code2_d code1_d code0_d int_rst_d strobe_d chop_d done_d]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done] sar_d2a
.model sar_d2a dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise={BRIDGE_DELAY} t_fall={BRIDGE_DELAY}
xdrv {DRIVER_PORTS} sar_drivers
{loads}

.control
set wr_singlescale
set wr_vecnames
tran 1n {stop}
wrdata sar_cosim.dat {probes}
.endc
.end
"""


def run_cosim(lib, cmp_high, name, stop="9.9u", check_exists=True, **changes):
    """Run the deck; returns {signal: (time, voltage)}. A missing or unloadable library raises CosimError."""
    lib = Path(lib).resolve()
    if check_exists and not lib.is_file():
        raise CosimError(f"cosim library {lib} is missing: build it with `make logic`")
    folder = BUILD / "cosim" / name
    try:
        log = kit.ngspice(cosim_deck(lib, cmp_high, stop, **changes), folder, name, minutes=10)
    except RuntimeError as failed:
        raise CosimError(f"ngspice failed with library {lib}: {failed}") from failed
    # d_cosim only complains when it cannot load the library, and the run goes on with its outputs at 0
    for sign in ("Cannot open shared library", "failed to load simulation binary", "no entry function"):
        if sign in log:
            raise CosimError(f"d_cosim failed to load {lib}: see {folder / name}.log")
    data = np.loadtxt(folder / "sar_cosim.dat", skiprows=1)
    names = ["time", "clk_a", "rst_a", "pd_a"] + TRUE_OUTPUTS
    return {n: data[:, i] for i, n in enumerate(names)}


def edge_of(edges, when):
    """1-based index of the last clock edge at or before `when`."""
    return int(np.searchsorted(edges, when, side="right"))


def before(w, end):
    """The waveforms up to `end` (s)."""
    keep = w["time"] <= end
    return {name: wave[keep] for name, wave in w.items()}


def check_search(w, want_code):
    half = kit.corner("tt").vdd / 2
    t = w["time"]
    rst_rise = crossings(t, w["rst_a"], half, 1)
    assert len(rst_rise) == 1
    edges = crossings(t, w["clk_a"], half, 1)
    edges = edges[edges > rst_rise[0]]
    assert len(edges) > DONE_EDGE, "the run stopped before the search could end"
    assert np.allclose(np.diff(edges), PERIOD, atol=0.05e-9)

    done_rise = crossings(t, w["done"], half, 1)
    assert len(done_rise) == 1, f"done rose {len(done_rise)} times"
    assert edge_of(edges, done_rise[0]) == DONE_EDGE
    lag = done_rise[0] - edges[DONE_EDGE - 1]
    assert 0.2e-9 < lag < 3e-9, f"done {lag * 1e9:.2f} ns after clock edge {DONE_EDGE}"

    strobe_rise = crossings(t, w["strobe"], half, 1)
    strobe_fall = crossings(t, w["strobe"], half, -1)
    assert [edge_of(edges, x) for x in strobe_rise] == STROBE_EDGES
    assert [edge_of(edges, x) for x in strobe_fall] == [e + 1 for e in STROBE_EDGES]
    int_fall = crossings(t, w["int_rst"], half, -1)
    int_rise = crossings(t, w["int_rst"], half, 1)
    int_rise = int_rise[int_rise > rst_rise[0]]  # the rise at start-up, from the reset values
    assert [edge_of(edges, x) for x in int_fall] == INT_FALL_EDGES
    assert [edge_of(edges, x) for x in int_rise] == [e + 1 for e in STROBE_EDGES]
    chop_rise = crossings(t, w["chop"], half, 1)
    chop_fall = crossings(t, w["chop"], half, -1)
    assert [edge_of(edges, x) for x in chop_rise] == CHOP_RISE_EDGES
    assert [edge_of(edges, x) for x in chop_fall] == [e + 1 for e in STROBE_EDGES]
    in_reset = (t > 5e-9) & (t < rst_rise[0])  # d_cosim and dac_bridge need 0.2 ns to show the reset values
    assert w["int_rst"][in_reset].min() > 0.9 * 2 * half, "int_rst must be high in reset"
    assert w["code4"][in_reset].min() > 0.9 * 2 * half and w["done"][in_reset].max() < 0.1 * 2 * half
    assert w["chop"][in_reset].max() < 0.1 * 2 * half

    end = t > edges[DONE_EDGE - 1] + 5e-9
    got = 0
    for b in range(5):
        line = w[f"code{b}"][end]
        assert line.min() > 0.9 * 2 * half or line.max() < 0.1 * 2 * half, f"code{b} not settled at the end"
        got |= int(line[-1] > half) << b
    assert got == want_code
    return lag


def test_cosim_cmp_low_ends_at_31(cosim_lib):
    lag = check_search(run_cosim(cosim_lib, cmp_high=False, name="cmp_low"), 31)
    print(f"done {lag * 1e9:.2f} ns after clock edge {DONE_EDGE}")


def test_cosim_cmp_high_ends_at_0(cosim_lib):
    check_search(run_cosim(cosim_lib, cmp_high=True, name="cmp_high"), 0)


def test_cosim_pd_after_done_holds_code(cosim_lib):
    """pd high after done, cmp turned over and the clock stopped meanwhile: code and done stay, no new search."""
    pd_rise, pd_fall, stop = 10.0e-6, 11.0e-6, 12.0e-6
    w = run_cosim(cosim_lib, cmp_high=False, name="pd_after_done", stop=f"{stop * 1e9:.0f}n",
                  pd_times=(pd_rise, pd_fall), cmp_times=(10.1e-6,), clock_stop=(10.3e-6, 10.8e-6))
    check_search(before(w, pd_rise), 31)

    half = kit.corner("tt").vdd / 2
    t = w["time"]
    assert list(crossings(t, w["pd_a"], half, 1)) == pytest.approx([pd_rise], abs=1e-9)
    assert list(crossings(t, w["pd_a"], half, -1)) == pytest.approx([pd_fall], abs=1e-9)
    # the clock stopped and came back
    edges = crossings(t, w["clk_a"], half, 1)
    assert not np.any((edges > 10.32e-6) & (edges < 10.8e-6)) and np.sum(edges > pd_fall) > 25

    # a restart would drop done and return the code to 16 within three edges of pd's fall
    late = t > pd_rise - 0.2e-6
    assert w["done"][late].min() > 0.9 * 2 * half, "done fell"
    assert w["int_rst"][late].min() > 0.9 * 2 * half, "a window opened"
    assert w["strobe"][late].max() < 0.1 * 2 * half and w["chop"][late].max() < 0.1 * 2 * half
    for b in range(5):
        line = w[f"code{b}"][late]
        assert line.min() > 0.9 * 2 * half, f"code{b} left 1 while code 31 was held"


def test_cosim_missing_library_fails_cleanly():
    missing = BUILD / "no_such_sar_cosim.so"
    assert not missing.exists()
    with pytest.raises(CosimError, match="missing"):
        run_cosim(missing, cmp_high=False, name="missing")
    # past the file check, ngspice itself goes on with d_cosim's outputs at 0: the log check must catch it
    with pytest.raises(CosimError, match="failed to load"):
        run_cosim(missing, cmp_high=False, name="missing", stop="50n", check_exists=False)


# ---------------------------------------------------------------- drivers at slow

def driver_edges(corner_name="slow"):
    """10-90 % rise and fall times (s) of every sar_drivers output into its load, from ideal 100 ps inputs."""
    c = kit.corner(corner_name)
    lo, hi = 0.1 * c.vdd, 0.9 * c.vdd
    inputs = ["d_code4", "d_code3", "d_code2", "d_code1", "d_code0", "d_int_rst", "d_strobe", "d_chop", "d_done"]
    sources = "\n".join(f"v{n} {n} 0 pulse(0 {c.vdd} 1n 100p 100p 5n 10n)" for n in inputs)
    loads = "\n".join(f"cl_{name} {name} 0 {cl}p" for name, cl in LOADS.items())
    meas = []
    for name in LOADS:
        meas.append(f"meas tran rise_{name} trig v({name}) val={lo} rise=1 targ v({name}) val={hi} rise=1")
        meas.append(f"meas tran fall_{name} trig v({name}) val={hi} fall=1 targ v({name}) val={lo} fall=1")
    deck = f"""* sar_drivers edges at {c.name}
{kit.header(c)}.include {STDCELL}
.include {DRIVERS}
vdd vdd 0 {c.vdd}
vss vss 0 0
{sources}
xdrv {DRIVER_PORTS} sar_drivers
{loads}
.control
tran 2p 12n
{chr(10).join(meas)}
.endc
.end
"""
    values = kit.printed(kit.ngspice(deck, BUILD / "drivers" / c.name, "edges"))
    return {name: (values[f"rise_{name}"], values[f"fall_{name}"]) for name in LOADS}


def test_driver_edges_slow():
    edges = driver_edges("slow")
    lines = [f"{name:10s} {LOADS[name]:.2f} pF  rise {r * 1e9:.3f} ns  fall {f * 1e9:.3f} ns"
             for name, (r, f) in edges.items()]
    (BUILD / "drivers" / "slow" / "edges.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for name, (r, f) in edges.items():
        assert 0 < r < 1e-9 and 0 < f < 1e-9, f"{name}: rise {r * 1e9:.3f} ns, fall {f * 1e9:.3f} ns"
