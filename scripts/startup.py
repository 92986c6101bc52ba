#!/usr/bin/env python3
"""Start-up of the filter with every filter node at VDD."""

import argparse
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit

sys.path[:0] = [str(kit.ROOT), str(kit.ROOT / "benches")]
import loops  # noqa: E402
from measure import MeasureError, read_wrdata, settle_time  # noqa: E402

RUNS = kit.ROOT / "build" / "startup"
REPLICA = kit.ROOT / "circuit" / "replica.spice"
NODES = ("xfilter.v1p", "xfilter.v1n", "xfilter.v2p", "xfilter.v2n", "outp", "outn")
CODE = 16
STOP = 8e-6
MAX_STEP = 1e-9
TOLERANCE = 0.020
LIMIT = 5e-6
NORMAL = 0.050


def deck(c, code=CODE, stop=STOP, max_step=MAX_STEP):
    saved = " ".join(f"v({node})" for node in ("vcm", *NODES))
    start = " ".join(f"v({node})={c.vdd}" for node in NODES)
    return f"""* filter start-up with every filter node at vdd, code {code}, at {c.name}
{kit.header(c)}.options method=gear reltol=1e-4 klu
.include {kit.ROOT / "cells" / "gm_cell.spice"}
.include {kit.ROOT / "cells" / "bias.spice"}
.include {kit.ROOT / "cells" / "strongarm.spice"}
.include {loops.STDCELLS}
.include {kit.ROOT / "circuit" / "filter.spice"}
.include {REPLICA}
.include {loops.DRIVERS}
.include {loops.STIMULUS}

{loops.bench_circuit(c.vdd, code, REPLICA, done=False)}
.ic {start}
.nodeset v(cmp)=0 v(cmp_n)={c.vdd}

.control
save {saved}
tran 1n {stop:g} 0 {max_step:g}
wrdata startup.txt {saved}
.endc
.end
"""


def startup_time(t, waves, vdd, tolerance=TOLERANCE):
    """(time, node) at which the last filter node settles within tolerance of its final value.

    Every node must start at vdd and end near the final vcm, so that a node held at a rail
    does not count as settled.
    """
    if "vcm" not in waves:
        raise MeasureError("no vcm record")
    missing = [node for node in NODES if node not in waves]
    if missing:
        raise MeasureError(f"no record of {', '.join(missing)}")
    vcm = float(np.mean(waves["vcm"][-10:]))
    for node in NODES:
        first, last = waves[node][0], waves[node][-1]
        if abs(first - vdd) > tolerance:
            raise MeasureError(f"{node} starts at {first:.3f} V, not at vdd {vdd:.3f} V")
        if abs(last - vcm) > NORMAL:
            raise MeasureError(f"{node} ends at {last:.3f} V, not near vcm {vcm:.3f} V")
    return settle_time(t, {node: waves[node] for node in NODES}, tolerance)


def first_within(t, waves, target, tolerance=TOLERANCE):
    """Earliest time at which every wave lies within tolerance of target, whether or not it stays."""
    t = np.asarray(t, dtype=float)
    if not waves:
        raise MeasureError("no waves given")
    inside = np.ones(t.size, dtype=bool)
    for name, wave in waves.items():
        wave = np.asarray(wave, dtype=float)
        if wave.size != t.size or not np.all(np.isfinite(wave)):
            raise MeasureError(f"{name}: {wave.size} points against {t.size} time points, or non-finite values")
        inside &= np.abs(wave - target) <= tolerance
    if not inside.any():
        raise MeasureError(f"the waves are never all within {tolerance:g} of {target:g}")
    return float(t[np.argmax(inside)])


def run(name, code=CODE):
    c = kit.corner(name)
    folder = RUNS / f"{name}_code{code}"
    begun = time.time()
    kit.ngspice(deck(c, code), folder, "startup", minutes=15)
    seconds = time.time() - begun
    t, waves = read_wrdata(folder / "startup.txt", ["v(vcm)", *(f"v({node})" for node in NODES)])
    waves = {name[2:-1]: wave for name, wave in waves.items()}
    vcm = float(waves["vcm"][-1])
    result = {"corner": name, "vcm": vcm, "seconds": seconds, "time": None, "node": None, "error": None,
              "first": first_within(t, {node: waves[node] for node in NODES}, vcm)}
    try:
        result["time"], result["node"] = startup_time(t, waves, c.vdd)
    except MeasureError as error:
        result["error"] = str(error)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(kit.SIGNED_OFF))
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()
    names = args.corners.split(",")
    for name in names:
        kit.corner(name)
    with ThreadPoolExecutor(max_workers=min(args.j, 2)) as pool:
        results = list(pool.map(lambda name: run(name, args.code), names))
    late = []
    for result in results:
        print(f"{result['corner']}: every filter node first within {TOLERANCE * 1e3:.0f} mV of vcm "
              f"({result['vcm']:.3f} V) at {result['first'] * 1e6:.3f} us, {result['seconds']:.0f} s wall")
        if result["error"]:
            print(f"{result['corner']}: not settled: {result['error']}")
            late.append(result["corner"])
            continue
        print(f"{result['corner']}: settled within {TOLERANCE * 1e3:.0f} mV of the final values after "
              f"{result['time'] * 1e6:.3f} us (last {result['node']})")
        if result["time"] > LIMIT:
            late.append(result["corner"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s for {len(names)} corner(s)")
    if late:
        print(f"not settled within {LIMIT * 1e6:.0f} us at {', '.join(late)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
