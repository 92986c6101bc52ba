#!/usr/bin/env python3
"""DC characterisation of gm_cell at every trim code: gm, output conductance, a3 and static HD3."""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline

import kit

sys.path.insert(0, str(kit.ROOT))
from measure import MeasureError, read_wrdata  # noqa: E402
from measure.checks import ascending, finite, positive  # noqa: E402

RUNS = kit.ROOT / "build" / "cell"
NOTE = kit.ROOT / "doc" / "notes" / "cell.md"
CORNERS = kit.SIGNED_OFF
CODES = range(32)

TONE = 0.150            # differential peak of the 300 mVpp tone, 75 mV a side
SWEEP_STEP = 0.005
GM_SPAN = 0.020
FIT_ORDER = 5
OUTPUT_SPAN = 0.010

LSB_TARGET = 2.3        # percent of code-0 gm
LSB_TOLERANCE = 0.3
GO_TARGET_US = 1.0
HD3_BUDGET_DBC = -60.0


# measurement

def odd_fit(v, current, span, order):
    """Coefficients [a1, a3, ...] of an odd polynomial fitted to current(v) over |v| <= span.

    The sweep must be symmetric about zero on the fitted span; the odd part (i(v) - i(-v)) / 2
    is fitted, so an offset and even-order terms drop out.
    """
    v = ascending(v, "input voltage", least=3)
    current = finite(current, "current")
    if current.size != v.size:
        raise MeasureError(f"current has {current.size} points against {v.size} voltages")
    span = positive(span, "span")
    if order < 1 or order % 2 == 0:
        raise MeasureError(f"order must be odd and positive, got {order}")
    inside = np.abs(v) <= span * (1 + 1e-9)
    if v[0] > -span * (1 - 1e-9) or v[-1] < span * (1 - 1e-9):
        raise MeasureError(f"sweep {v[0]:g} to {v[-1]:g} V does not cover +/- {span:g} V")
    points = v[inside]
    mirrored = np.interp(-points, v, current)
    if np.max(np.abs(points + points[::-1])) > 1e-9:
        raise MeasureError("sweep is not symmetric about zero")
    odd = (current[inside] - mirrored) / 2
    powers = np.arange(1, order + 1, 2)
    if points.size < powers.size + 1:
        raise MeasureError(f"{points.size} points within +/- {span:g} V, too few for order {order}")
    basis = points[:, None] ** powers[None, :]
    return np.linalg.lstsq(basis, odd, rcond=None)[0]


def static_hd3(v, current, amplitude):
    """Third harmonic of current(v) driven by amplitude * sin, in dBc of the fundamental."""
    v = ascending(v, "input voltage", least=4)
    current = finite(current, "current")
    if current.size != v.size:
        raise MeasureError(f"current has {current.size} points against {v.size} voltages")
    amplitude = positive(amplitude, "amplitude")
    if v[0] > -amplitude or v[-1] < amplitude:
        raise MeasureError(f"sweep {v[0]:g} to {v[-1]:g} V does not cover +/- {amplitude:g} V")
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    wave = CubicSpline(v, current)(amplitude * np.sin(phase))
    spectrum = np.fft.rfft(wave) / phase.size
    fundamental, third = abs(spectrum[1]), abs(spectrum[3])
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return 20 * np.log10(max(third, 1e-30) / fundamental)


def output_conductance(vod, current):
    """Differential output conductance, minus the slope of the output current against output voltage."""
    vod = ascending(vod, "output voltage")
    current = finite(current, "current")
    if current.size != vod.size:
        raise MeasureError(f"current has {current.size} points against {vod.size} voltages")
    return -np.polyfit(vod, current, 1)[0]


def steps(gm):
    """Code-to-code gm steps in percent of the code-0 gm."""
    gm = finite(gm, "gm")
    if gm.size < 2 or gm[0] <= 0:
        raise MeasureError("need at least two codes and a positive code-0 gm")
    return 100 * np.diff(gm) / gm[0]


def worst(values, key=max):
    """(code, value) of the worst entry of {code: value} under `key`."""
    if not values:
        raise MeasureError("no values")
    bad = [code for code, value in values.items() if not np.isfinite(value)]
    if bad:
        raise MeasureError(f"code {bad[0]}: value is {values[bad[0]]!r}")
    code = key(values, key=values.get)
    return code, values[code]


# bench

def deck(c):
    vdd = c.vdd
    codes = "\n".join(f"vc{bit} c{bit} 0 0\nvc{bit}n c{bit}_n 0 {vdd}" for bit in range(5))
    spare = "\n".join(f"vib{k} ib{k} 0 0.5" for k in range(2, 9))
    sweeps = []
    for code in CODES:
        for bit in range(5):
            on = code >> bit & 1
            sweeps += [f"alter vc{bit} dc={vdd if on else 0}", f"alter vc{bit}n dc={0 if on else vdd}"]
        sweeps += [
            f"dc vid {-TONE - SWEEP_STEP:g} {TONE + SWEEP_STEP:g} {SWEEP_STEP:g}",
            f"wrdata input_code{code}.txt i(vsp) i(vsn)",
            "destroy all",
            f"dc vod {-OUTPUT_SPAN:g} {OUTPUT_SPAN:g} {OUTPUT_SPAN / 4:g}",
            f"wrdata output_code{code}.txt i(vsp) i(vsn)",
            "destroy all",
        ]
    control = "\n".join(sweeps)
    return f"""* gm_cell with its outputs held at vcm, at {c.name}
{kit.header(c)}.options method=gear reltol=1e-5 klu
.include {kit.ROOT / "cells" / "gm_cell.spice"}
.include {kit.ROOT / "cells" / "bias.spice"}

vdd vdd 0 {vdd}
iiref vdd iref dc 10u
xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr 0 vdd bias
* powered: sleep low, sleep_n high
{spare}

xdut vdd 0 inp inn outp outn ib1 vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
{codes}

* inputs and outputs about vcm
vid vid 0 0
vod vod 0 0
einp inp 0 vol='v(vcm) + v(vid) / 2'
einn inn 0 vol='v(vcm) - v(vid) / 2'
eoutp holdp 0 vol='v(vcm) + v(vod) / 2'
eoutn holdn 0 vol='v(vcm) - v(vod) / 2'
vsp outp holdp 0
vsn outn holdn 0

.control
op
print v(vcm) v(xdut.cmo) v(xdut.xp) v(xdut.gp) > op.txt
{control}
.endc
.end
"""


def read_sweep(path):
    x, waves = read_wrdata(path, ["i(vsp)", "i(vsn)"])
    # current leaving each output pin into its holding source; differential half
    return x, (waves["i(vsp)"] - waves["i(vsn)"]) / 2


def characterise(name):
    c = kit.corner(name)
    folder = RUNS / name
    begun = time.time()
    kit.ngspice(deck(c), folder, "cell", minutes=10)
    seconds = time.time() - begun

    op = kit.printed((folder / "op.txt").read_text().replace("v(", "v_").replace(")", ""))
    rows = {}
    for code in CODES:
        v, current = read_sweep(folder / f"input_code{code}.txt")
        gm = odd_fit(v, current, GM_SPAN, 3)[0]
        a1, a3, *_ = odd_fit(v, current, TONE, FIT_ORDER)
        vod, output = read_sweep(folder / f"output_code{code}.txt")
        rows[code] = {
            "gm": gm,
            "go": output_conductance(vod, output),
            "a1": a1,
            "a3": a3,
            "hd3": static_hd3(v, current, TONE),
        }
    return {"corner": c, "rows": rows, "op": op, "seconds": seconds}


def checks(result):
    rows = result["rows"]
    gm = np.array([rows[code]["gm"] for code in CODES])
    step = steps(gm)
    lsb = 100 * (gm[-1] - gm[0]) / (len(gm) - 1) / gm[0]
    misses = []
    if np.any(step <= 0):
        misses.append(f"gm not monotonic (least step {step.min():.2f}%)")
    off = np.flatnonzero(np.abs(step - LSB_TARGET) > LSB_TOLERANCE)
    if off.size:
        misses.append(f"{off.size} step(s) outside {LSB_TARGET} +/- {LSB_TOLERANCE}% "
                      f"(codes {', '.join(f'{k}-{k + 1}' for k in off[:4])})")
    code, go = worst({code: rows[code]["go"] for code in CODES})
    if go * 1e6 > GO_TARGET_US:
        misses.append(f"output conductance {go * 1e6:.2f} uS at code {code}, over {GO_TARGET_US} uS")
    code, hd3 = worst({code: rows[code]["hd3"] for code in CODES})
    if hd3 > HD3_BUDGET_DBC:
        misses.append(f"static HD3 {hd3:.1f} dBc at code {code}, over the {HD3_BUDGET_DBC:.0f} dBc budget")
    return {"lsb": lsb, "step_min": step.min(), "step_max": step.max(),
            "fc_step_max": 100 * np.max(np.diff(gm) / gm[:-1]), "misses": misses}


def table(result):
    rows = result["rows"]
    gm0 = rows[0]["gm"]
    lines = ["| code | gm (uS) | step (% of code 0) | Go (uS) | a3 (uA/V^3) | a3/a1 (1/V^2) | HD3 (dBc) |",
             "|---:|---:|---:|---:|---:|---:|---:|"]
    for code in CODES:
        row = rows[code]
        step = "" if code == 0 else f"{100 * (row['gm'] - rows[code - 1]['gm']) / gm0:.2f}"
        lines.append(f"| {code} | {row['gm'] * 1e6:.1f} | {step} | {row['go'] * 1e6:.3f} | {row['a3'] * 1e6:.1f} "
                     f"| {row['a3'] / row['a1']:.3f} | {row['hd3']:.1f} |")
    return "\n".join(lines)


def summary(results):
    lines = ["| corner | vcm (V) | gm code 0 (uS) | gm code 31 (uS) | range | LSB (% of code 0) "
             "| largest fc step (%) | Go worst (uS) | HD3 worst (dBc) |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for result in results:
        rows, found = result["rows"], result["checks"]
        _, go = worst({code: rows[code]["go"] for code in CODES})
        _, hd3 = worst({code: rows[code]["hd3"] for code in CODES})
        lines.append(f"| {result['corner'].name} | {result['op'].get('v_vcm', float('nan')):.3f} "
                     f"| {rows[0]['gm'] * 1e6:.1f} | {rows[31]['gm'] * 1e6:.1f} "
                     f"| {rows[31]['gm'] / rows[0]['gm']:.3f} | {found['lsb']:.2f} | {found['fc_step_max']:.2f} "
                     f"| {go * 1e6:.3f} | {hd3:.1f} |")
    return "\n".join(lines)


def note(results):
    corners = ", ".join(f"{r['corner'].name} ({r['corner'].process}, {r['corner'].vdd} V, {r['corner'].temp:g} C)"
                        for r in results)
    text = f"""# gm_cell characterisation

This file is generated by `make cell` (scripts/cell_char.py) from the schematic netlist
cells/gm_cell.spice. Edit the script, not this file.

One gm_cell is simulated with the bias block feeding its cell current and vcm, at {corners}.
Both outputs are held at vcm by voltage sources, and the differential input is swept in
{SWEEP_STEP * 1e3:.0f} mV steps over +/- {TONE * 1e3:.0f} mV about vcm. The output current is the differential
half, (i(outp) - i(outn)) / 2, taken as leaving the cell.

| figure | definition |
|---|---|
| gm | slope at zero input, odd cubic fitted over +/- {GM_SPAN * 1e3:.0f} mV |
| Go | differential output conductance at zero input, from a +/- {OUTPUT_SPAN * 1e3:.0f} mV differential output sweep, sense resistors included |
| a3 | third-order coefficient of the output current, odd polynomial of order {FIT_ORDER} fitted over +/- {TONE * 1e3:.0f} mV |
| HD3 | static third harmonic of the output current for a {TONE * 2e3:.0f} mVpp differential sine (75 mV a side), from a spline of the sweep |

The design targets are an LSB of {LSB_TARGET}% of the code-0 gm (every step within {LSB_TOLERANCE} points of it),
Go of at most {GO_TARGET_US:.0f} uS, and a static HD3 of at most {HD3_BUDGET_DBC:.0f} dBc, the share of one of the six
cells in the filter's HD3 budget.

## Summary

{summary(results)}

"""
    for result in results:
        misses = result["checks"]["misses"]
        text += f"""## {result['corner'].name}

{table(result)}

"""
        text += ("Targets missed: " + "; ".join(misses) + ".\n\n") if misses else "Every target is met.\n\n"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--no-note", action="store_true", help="print only, leave doc/notes/cell.md alone")
    args = parser.parse_args()
    names = args.corners.split(",")
    for name in names:
        kit.corner(name)

    with ThreadPoolExecutor(max_workers=min(args.j, 2)) as pool:
        results = list(pool.map(characterise, names))
    for result in results:
        result["checks"] = checks(result)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s for {len(names)} corner(s)")
    print(summary(results))
    for result in results:
        print(f"\n{result['corner'].name}: {result['seconds']:.1f} s wall")
        print(table(result))
        for miss in result["checks"]["misses"]:
            print(f"{result['corner'].name}: miss: {miss}")
    if not args.no_note:
        NOTE.parent.mkdir(parents=True, exist_ok=True)
        NOTE.write_text(note(results))
        print(f"\nwrote {NOTE.relative_to(kit.ROOT)}")
    return 1 if any(result["checks"]["misses"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
