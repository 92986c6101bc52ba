#!/usr/bin/env python3
"""Device count and simulation CPU time of gm_cell's netlists: schematic, extracted and merged.

One cell runs alone with its bias current, a 1 MHz input and its outputs loaded: an .op and a 1 us
transient. The time is ngspice's own analysis time, the least of a few runs taken in turn.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

ROOT = kit.ROOT

DECK = """gm_cell timing probe
{header}
.include {netlist}
.options {options}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 10u
vref ref 0 {vcm}
rref ref vcm 1k
vinp sinp 0 sin({vcm} 50m 1meg)
vinn sinn 0 sin({vcm} -50m 1meg)
rinp sinp inp 1k
rinn sinn inn 1k
coutp outp 0 0.5p
coutn outn 0 0.5p
vc4 c4 0 {vdd}
vc4n c4_n 0 0
{low_bits}
xcell vdd vss inp inn outp outn ibias vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell

.control
op
tran 2n 1u
rusage
.endc
.end
"""


def analysis_seconds(log):
    """ngspice's 'Total analysis time' from a log; a log without one raises."""
    found = re.findall(r"(?m)^\s*Total analysis time \(seconds\)\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*$", log)
    if not found:
        raise ValueError("no 'Total analysis time' line in the ngspice log")
    return float(found[-1])


def count_devices(text):
    """Instances (x lines) and capacitors (c lines) of a flat netlist, continuation lines aside."""
    instances = capacitors = 0
    for line in text.splitlines():
        word = line.strip()[:1].lower()
        if word == "x":
            instances += 1
        elif word == "c":
            capacitors += 1
    if instances == 0:
        raise ValueError("the netlist holds no instance")
    return instances, capacitors


def elements(text):
    """Instances with each finger of a multi-finger device counted once."""
    count = 0
    for line in text.splitlines():
        if line.strip()[:1].lower() == "x":
            match = re.search(r"\bng=(\d+)", line)
            count += int(match.group(1)) if match else 1
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="*", default=["cells/gm_cell.spice", "build/extracted/gm_cell.spice",
                                                        "build/extracted/gm_cell_merged.spice"])
    parser.add_argument("--runs", type=int, default=3)
    parser.add_argument("--folder", default="build/extract_time")
    args = parser.parse_args()

    corner = kit.corner("tt")
    low_bits = "\n".join(f"vc{bit} c{bit} 0 0\nvc{bit}n c{bit}_n 0 {corner.vdd}" for bit in range(4))
    # runs taken in turn, so that a change of load on the machine falls on every netlist alike
    decks = []
    for name in args.netlists:
        path = ROOT / name
        if not path.is_file():
            raise SystemExit(f"extract_time.py: no netlist at {name}")
        text = path.read_text()
        deck = DECK.format(header=kit.header(corner), netlist=path, options="method=gear reltol=1e-4",
                           vdd=corner.vdd, vcm=0.45, low_bits=low_bits)
        decks.append((name, path, text, deck, []))
    for run in range(args.runs):
        for name, path, text, deck, times in decks:
            log = kit.ngspice(deck, ROOT / args.folder / path.stem, name=f"run{run}")
            times.append(analysis_seconds(log))
    rows = [(name, *count_devices(text), elements(text), min(times)) for name, path, text, deck, times in decks]

    base = rows[0][4]
    print(f"{'netlist':40s} {'instances':>9s} {'elements':>8s} {'capacitors':>10s} {'cpu_s':>7s} {'ratio':>6s}")
    for name, instances, capacitors, count, seconds in rows:
        print(f"{name:40s} {instances:9d} {count:8d} {capacitors:10d} {seconds:7.3f} {seconds / base:6.2f}")


if __name__ == "__main__":
    main()
