#!/usr/bin/env python3
"""Follower window and stack margins of gm_cell from the gm/ID tables, at every corner and crossing."""

import argparse
import sys

import gmid
import kit

# cell operating point (gm_cell and bias)
VDD_DROP_M2 = 0.31        # bias: M2's source-drain voltage at the centre of the window
SHIFT = 0.27              # level shift between X and the gate bus
TONE = 0.075              # 300 mVpp differential, per side
I1 = 45e-6
I_PEAK = I1 + 0.150 / 5e3  # M2 at the tone's crest
I_TROUGH = I1 - 0.150 / 5e3
M1 = ("pmos", 0.5, 256.0)  # device, L, W of M1
M2 = ("pmos", 0.5, 39.9)   # M2, the output mirror has its density at every code
CASCODE_P = ("pmos", 0.5, 100.0)
CASCODE_N = ("nmos", 1.0, 79.92)
SINK_N = ("nmos", 1.0, 36.85)
SINK_DRAIN = 0.19          # bottom sinks' drain voltage set by the wide-swing bias
MIRROR_TOP = 72 / 57       # output mirror ratio at code 31
LIMIT = 0.050


def vgs(part, corner, current):
    device, length, width = part
    return gmid.lookup(device, corner, length, "vgs", current / width, by="id_per_um")


def vdsat(part, corner, current):
    device, length, width = part
    return gmid.lookup(device, corner, length, "vdsat", current / width, by="id_per_um")


def margins(name):
    c = kit.corner(name)
    vsg1 = vgs(M1, name, I1)
    vcm = c.vdd - VDD_DROP_M2 - vsg1
    low = c.vdd - vsg1 - vgs(M2, name, I_TROUGH) - SHIFT + vdsat(M1, name, I1)
    high = c.vdd - vsg1 - vdsat(M2, name, I_PEAK)
    out_low, out_high = vcm - TONE, vcm + TONE
    out_current = MIRROR_TOP * I_PEAK
    x_low = c.vdd - vgs(M2, name, I_PEAK) - SHIFT
    return vcm, {
        "window_low": vcm - TONE - low,
        "window_high": high - vcm - TONE,
        "sink_bottom": SINK_DRAIN - vdsat(SINK_N, name, I1 + 10e-6),
        "sink_cascode": out_low - SINK_DRAIN - vdsat(CASCODE_N, name, out_current),
        "x_cascode": x_low - SINK_DRAIN - vdsat(CASCODE_N, name, I1 + 10e-6),
        "mirror": VDD_DROP_M2 - vdsat(M2, name, I_PEAK),
        "mirror_cascode": c.vdd - VDD_DROP_M2 - vdsat(CASCODE_P, name, out_current) - out_high,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(kit.CORNERS))
    args = parser.parse_args()
    short = []
    for name in args.corners.split(","):
        vcm, found = margins(name)
        print(f"{name}: vcm = {vcm:.3f} V")
        for what, value in found.items():
            print(f"  {what:15s} {value * 1e3:7.1f} mV")
            if value < LIMIT:
                short.append(f"{name} {what} {value * 1e3:.1f} mV")
    if short:
        print("margins under 50 mV: " + "; ".join(short))
        return 1
    print("every margin is at least 50 mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
