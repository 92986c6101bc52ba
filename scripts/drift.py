#!/usr/bin/env python3
"""Cut-off drift after calibration: the code found at one temperature, held while the temperature moves."""
import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import kit

sys.path[:0] = [str(kit.ROOT), str(kit.ROOT / "benches")]

import loops  # noqa: E402
import trim  # noqa: E402
from excess_phase import EXTRACTED, header_text  # noqa: E402
from measure import MeasureError  # noqa: E402

RUNS = kit.ROOT / "build" / "drift"
TEMPERATURES = (-40, 27, 105)
PROCESSES = {"tt": kit.Corner("tt", "tt", 1.2, 27), "slow": kit.Corner("slow", "ss", 1.14, 27, "wcs")}


def at(process, temperature):
    base = PROCESSES[process]
    return kit.Corner(f"{process}_{temperature}", base.process, base.vdd, temperature, base.passives)


def prepared(c, what):
    folder = RUNS / c.name / what
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(c))
    return folder, header


def calibrated(job):
    process, temperature, netlist = job
    c = at(process, temperature)
    folder, header = prepared(c, "calibration")
    code, *_ = trim.calibrate(folder, header, netlist, c.vdd)
    return process, temperature, code


def held(job):
    process, temperature, code, netlist = job
    c = at(process, temperature)
    folder, header = prepared(c, f"code{code}")
    vcm, _ = loops.bias_point(header, folder)
    found = trim.respond(folder, header, netlist, code, vcm, "filter", noise=False)
    return process, temperature, code, found["fc"]


def drift_rows(codes, cutoffs):
    """[(process, calibration temperature, code, {run temperature: (fc, percent from the calibrated fc)})].

    codes maps (process, temperature) to the calibrated code, cutoffs maps (process, temperature, code) to the
    cut-off with that code held at that temperature.
    """
    rows = []
    for (process, calibration), code in sorted(codes.items(), key=lambda item: (item[0][0], item[0][1])):
        try:
            reference = cutoffs[(process, calibration, code)]
            runs = {temperature: cutoffs[(process, temperature, code)] for temperature in TEMPERATURES}
        except KeyError as error:
            raise MeasureError(f"no cut-off for {error} after calibration at {process}, {calibration} C") from None
        if not reference > 0 or not all(value > 0 for value in runs.values()):
            raise MeasureError(f"cut-off not positive after calibration at {process}, {calibration} C")
        rows.append((process, calibration, code,
                     {temperature: (fc, 100 * (fc / reference - 1)) for temperature, fc in runs.items()}))
    return rows


def table(rows):
    lines = ["| process | calibrated at | code | " + " | ".join(f"fc at {t} C (MHz, drift %)" for t in TEMPERATURES)
             + " |", "|---|---|---|" + "---|" * len(TEMPERATURES)]
    for process, calibration, code, runs in rows:
        cells = " | ".join(f"{fc / 1e6:.4f} ({percent:+.2f})" for fc, percent in (runs[t] for t in TEMPERATURES))
        lines.append(f"| {process} | {calibration} C | {code} | {cells} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="gm_cell netlist (default: the extracted cell)")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        print(f"drift: no netlist {netlist}", file=sys.stderr)
        return 1

    try:
        with ProcessPoolExecutor(args.jobs) as pool:
            codes = {(process, temperature): code for process, temperature, code in
                     pool.map(calibrated, [(p, t, netlist) for p in PROCESSES for t in TEMPERATURES])}
            jobs = [(p, t, code, netlist) for p in PROCESSES for t in TEMPERATURES
                    for code in sorted({c for (q, _), c in codes.items() if q == p})]
            cutoffs = {(p, t, code): fc for p, t, code, fc in pool.map(held, jobs)}
        rows = drift_rows(codes, cutoffs)
    except (RuntimeError, MeasureError, OSError, loops.NetlistError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1

    try:
        shown = netlist.relative_to(kit.ROOT)
    except ValueError:
        shown = netlist
    print(f"netlist = {shown}")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
