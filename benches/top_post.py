"""Figures of the top bench from its wrdata record: code, hold, tone gain, HD3, supply current, start-up, wake-up."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, crossings, gain_db, hd3_dbc, held, read_wrdata, settle_time  # noqa: E402
from measure.wake import held_levels, tone_recovery  # noqa: E402

VECTORS = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)",
           "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(done)",
           "v(xdut.vcmr)", "v(xdut.xfilter.v1p)", "v(xdut.xfilter.v1n)", "v(xdut.xfilter.v2p)",
           "v(xdut.xfilter.v2n)", "v(xdut.xcal.intp)", "v(xdut.xcal.intn)", "v(xdut.xcal.xreplica.cmth)",
           "v(xdut.xcal.int_rst)", "v(xdut.xcal.strobe)", "v(xdut.xcal.cmp)", "i(v.xsupply.vsup)", "v(pd)"]

TONE = 200e3
CYCLES = 2
RAMP = 1e-6
# common-mode band of the start-up row
BAND = 0.02
# the code may still move for one settle after done, and the tone window starts after that
SETTLE = 5e-9
GUARD = 0.2e-6
# the start-up record stops short of the first window's switching
MARGIN = 50e-9
# the tone window ends this long before pd rises
EDGE_GUARD = 20e-9
# wake-up bands against the tone window before pd
GAIN_BAND_DB = 0.5
COMMON_BAND = 0.02


def pd_edges(t, pd, vdd, t_done):
    rises = crossings(t, pd, vdd / 2, 1)
    falls = crossings(t, pd, vdd / 2, -1)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"pd rises {rises.size} and falls {falls.size} time(s), expected once each")
    rise, fall = float(rises[0]), float(falls[0])
    if not t_done < rise < fall:
        raise MeasureError(f"pd must rise after done ({t_done * 1e6:.3f} us) and fall after it rises; "
                           f"it rises at {rise * 1e6:.3f} us and falls at {fall * 1e6:.3f} us")
    return rise, fall


def tone_window(t, pd, vdd, t_done):
    """(mask of the tone window, its end, pd's fall): the CYCLES tone cycles that end just before pd rises."""
    rise, fall = pd_edges(t, pd, vdd, t_done)
    end = rise - EDGE_GUARD
    if end - CYCLES / TONE < t_done + GUARD:
        raise MeasureError(f"the {CYCLES} tone cycles before pd start {(end - CYCLES / TONE - t_done) * 1e6:.2f} us "
                           f"after done, less than {GUARD * 1e6:.1f} us")
    return (t >= end - CYCLES / TONE - EDGE_GUARD) & (t <= end), end, fall


def node_common_modes(v):
    return {
        "node1": (v["v(xdut.xfilter.v1p)"] + v["v(xdut.xfilter.v1n)"]) / 2,
        "node2": (v["v(xdut.xfilter.v2p)"] + v["v(xdut.xfilter.v2n)"]) / 2,
        "node3": (v["v(outp)"] + v["v(outn)"]) / 2,
    }


def wake_up(t, v, window, fall):
    """(tone, common mode, slowest common mode) times from pd's fall back to the levels of `window`."""
    vout = v["v(outp)"] - v["v(outn)"]
    tone, _ = tone_recovery(t, vout, TONE, window, fall, GAIN_BAND_DB)
    common = {"vcm": v["v(vcm)"], **node_common_modes(v)}
    levels = held_levels(t, common, window)
    settled, slowest = settle_time(t, common, COMMON_BAND, fall, final=levels)
    return tone, settled, slowest


def figures(t, v, vdd):
    after_ramp = t >= RAMP
    bits = [v[f"v(code{b})"][after_ramp] for b in range(4, -1, -1)]
    code, code_held, t_done = held(t[after_ramp], bits, v["v(done)"][after_ramp], vdd, SETTLE)
    found = {"code": code, "code_held": code_held}
    if not np.isfinite(t_done):
        raise MeasureError("done never rose, so there is no hold window for the tone")
    found["t_done_us"] = t_done * 1e6

    window, end, fall = tone_window(t, v["v(pd)"], vdd, t_done)
    vin = v["v(inp)"] - v["v(inn)"]
    vout = v["v(outp)"] - v["v(outn)"]
    found["tone_gain_db"] = gain_db(t[window], vin[window], vout[window], TONE, CYCLES)
    found["hd3_dbc"] = hd3_dbc(t[window], vout[window], TONE, CYCLES)
    supply = -v["i(v.xsupply.vsup)"][window]
    found["idd_ma"] = float(np.trapezoid(supply, t[window]) / np.ptp(t[window])) * 1e3

    tone, settled, last = wake_up(t, v, (end - CYCLES / TONE, end), fall)
    found["wake_tone_us"] = tone * 1e6
    found["wake_common_us"] = settled * 1e6
    found["wake_us"] = max(tone, settled) * 1e6

    # start-up: from the end of the ramp to the first integration window, when calibration starts to move the replica
    falls = crossings(t, v["v(xdut.xcal.int_rst)"], vdd / 2, -1)
    falls = falls[falls > RAMP]
    if not falls.size:
        raise MeasureError("int_rst never fell after the ramp, so no window bounds the start-up record")
    before = t <= falls[0] - MARGIN
    common = {
        "vcm": v["v(vcm)"],
        "vcmr": v["v(xdut.vcmr)"],
        **node_common_modes(v),
        "replica": (v["v(xdut.xcal.intp)"] + v["v(xdut.xcal.intn)"]) / 2,
        "threshold": v["v(xdut.xcal.xreplica.cmth)"],
    }
    startup, slowest = settle_time(t[before], {name: wave[before] for name, wave in common.items()}, BAND, RAMP)
    found["startup_us"] = startup * 1e6
    return found, slowest, "tone" if tone >= settled else last


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("top_post: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, v = read_wrdata(folder / "top.txt", VECTORS)
    found, slowest, waking = figures(t, v, vdd)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"slowest common mode at start-up: {slowest}")
    print(f"last to wake: {waking}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"top_post: {error}")
