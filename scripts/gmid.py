#!/usr/bin/env python3
"""gm/ID and delay tables of sg13_lv_nmos and sg13_lv_pmos, written to build/tables/CORNER/."""

import argparse
import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import kit

LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH = 10.0
VDS = 0.3
TABLES = kit.ROOT / "build" / "tables"
COLUMNS = ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vdsat", "vth")


def sweep_deck(c, device, length):
    sign = -1 if device == "pmos" else 1
    name = f"n.xm.nsg13_lv_{device}"
    vectors = " ".join(f"@{name}[{part}]" for part in ("ids", "gm", "gds", "cgg", "vdss", "vth"))
    return f"""* {device} L={length}u at {c.name}
{kit.header(c)}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH}u l={length}u ng=1
.control
save {vectors}
dc vg 0 {sign * c.vdd} {sign * 0.005}
wrdata table.txt {vectors}
.endc
.end
"""


def table(c, device, length):
    folder = TABLES / c.name / f"{device}_{length:g}"
    kit.ngspice(sweep_deck(c, device, length), folder)
    data = np.loadtxt(folder / "table.txt")
    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, vdss, vth = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9, 11))
    with np.errstate(divide="ignore", invalid="ignore"):
        rows = np.column_stack([vgs, ids / WIDTH, gm / ids, gm / gds, gm / (2 * math.pi * cgg), vdss, vth])
    rows = rows[ids > 1e-12]
    out = TABLES / c.name / f"{device}_L{length:g}.csv"
    with out.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in rows)
    return out


def inverter_delay(c, wn, wp, fanout=4):
    """Delay of a minimum-length inverter driving fanout copies of itself, rise and fall averaged."""
    deck = f"""* inverter delay at {c.name}
{kit.header(c)}
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 1n 50p 50p 2n 4n)
xa1 in a vdd inv
xa2 a b vdd inv
""" + "".join(f"xl{k} b l{k} vdd inv\n" for k in range(fanout)) + f"""
.subckt inv i o vdd
xn o i 0 0 sg13_lv_nmos w={wn}u l=0.13u
xp o i vdd vdd sg13_lv_pmos w={wp}u l=0.13u
.ends
.tran 2p 6n
.meas tran tf trig v(a) val={{vdd/2}} rise=1 targ v(b) val={{vdd/2}} fall=1
.meas tran tr trig v(a) val={{vdd/2}} fall=1 targ v(b) val={{vdd/2}} rise=1
.end
"""
    log = kit.ngspice(deck, TABLES / c.name / f"inv_{wn:g}_{wp:g}")
    values = kit.printed(log)
    return (values["tf"] + values["tr"]) / 2


def lookup(device, corner_name, length, column, at, by="gm_id"):
    """One column of a table interpolated at a value of another (gm_id rises monotonically toward weak inversion)."""
    path = TABLES / corner_name / f"{device}_L{length:g}.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make tables")
    data = np.genfromtxt(path, delimiter=",", names=True)
    keep = data["vgs"] > 0.05
    x, y = data[by][keep], data[column][keep]
    order = np.argsort(x)
    return float(np.interp(at, x[order], y[order]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(kit.CORNERS))
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()
    jobs = [(kit.corner(name), device, length) for name in args.corners.split(",")
            for device in ("nmos", "pmos") for length in LENGTHS]
    with ThreadPoolExecutor(args.j) as pool:
        for out in pool.map(lambda job: table(*job), jobs):
            print(out.relative_to(kit.ROOT))
        delays = list(pool.map(lambda name: (name, inverter_delay(kit.corner(name), 0.5, 1.0)), args.corners.split(",")))
    with (TABLES / "inverter_delay.csv").open("w") as handle:
        handle.write("corner,wn_um,wp_um,fanout,delay_ps\n")
        for name, delay in delays:
            handle.write(f"{name},0.5,1.0,4,{delay * 1e12:.2f}\n")
            print(f"fo4 delay at {name} = {delay * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
