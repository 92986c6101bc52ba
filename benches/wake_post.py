"""Figures of the wake bench from its wrdata record: held code, supply current in power-down, wake-up."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, crossings, held, read_wrdata, settle_time  # noqa: E402
from measure.wake import held_levels, settled_mean, tone_fit, tone_recovery  # noqa: E402

SUPPLY = "i(v.xsupply.vsup)"
REFERENCE = "@i.xsupply.iiref[current]"
VECTORS = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(vcm)", "v(pd)",
           "v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)", "v(done)",
           "v(xdut.xfilter.v1p)", "v(xdut.xfilter.v1n)", "v(xdut.xfilter.v2p)", "v(xdut.xfilter.v2n)",
           SUPPLY, REFERENCE]

TONE = 200e3
RAMP = 1e-6
SETTLE = 5e-9
# the held tone is fitted from this long after done to just before pd rises
AFTER_DONE = 0.5e-6
LEAST_HOLD = 1.5e-6
EDGE_GUARD = 20e-9
# wake-up bands
GAIN_BAND_DB = 0.5
COMMON_BAND = 0.02
# supply current: the last microsecond of power-down, settled to 20 nA or 5%
CURRENT_WINDOW = 1e-6
CURRENT_TOLERANCE = 20e-9
CURRENT_RELATIVE = 0.05


def common_modes(v):
    return {
        "v1": (v["v(xdut.xfilter.v1p)"] + v["v(xdut.xfilter.v1n)"]) / 2,
        "v2": (v["v(xdut.xfilter.v2p)"] + v["v(xdut.xfilter.v2n)"]) / 2,
        "out": (v["v(outp)"] + v["v(outn)"]) / 2,
        "vcm": v["v(vcm)"],
    }


def pd_edges(t, pd, vdd, t_done):
    rises = crossings(t, pd, vdd / 2, 1)
    falls = crossings(t, pd, vdd / 2, -1)
    if rises.size != 1 or falls.size != 1:
        raise MeasureError(f"pd rises {rises.size} and falls {falls.size} time(s), expected once each")
    rise, fall = float(rises[0]), float(falls[0])
    if not t_done < rise < fall:
        raise MeasureError(f"pd must rise after done ({t_done * 1e6:.3f} us) and fall after it rises, "
                           f"it rises at {rise * 1e6:.3f} us and falls at {fall * 1e6:.3f} us")
    return rise, fall


def figures(t, v, vdd):
    after_ramp = t >= RAMP
    bits = [v[f"v(code{b})"][after_ramp] for b in range(4, -1, -1)]
    code, code_held, t_done = held(t[after_ramp], bits, v["v(done)"][after_ramp], vdd, SETTLE)
    if not np.isfinite(t_done):
        raise MeasureError("done never rose, so there is no hold before power-down")
    found = {"code": code, "code_held": code_held, "t_done_us": t_done * 1e6}

    rise, fall = pd_edges(t, v["v(pd)"], vdd, t_done)
    hold = (t_done + AFTER_DONE, rise - EDGE_GUARD)
    if hold[1] - hold[0] < LEAST_HOLD:
        raise MeasureError(f"the hold before pd rises lasts {(hold[1] - hold[0]) * 1e6:.3g} us, "
                           f"less than {LEAST_HOLD * 1e6:.3g} us")

    # supply current less the bench's reference current, which the iref pin sinks
    core = -v[SUPPLY] - v[REFERENCE]
    window = (fall - EDGE_GUARD - CURRENT_WINDOW, fall - EDGE_GUARD)
    if window[0] < rise:
        raise MeasureError(f"pd is high for {(fall - rise) * 1e6:.3g} us, shorter than the current window")
    found["iref_ua"] = settled_mean(t, v[REFERENCE], window, CURRENT_TOLERANCE) * 1e6
    found["idd_pd_ua"] = settled_mean(t, core, window, CURRENT_TOLERANCE, CURRENT_RELATIVE) * 1e6
    found["idd_held_ma"] = held_levels(t, {"core": core}, hold)["core"] * 1e3

    vout = v["v(outp)"] - v["v(outn)"]
    tone, amplitude = tone_recovery(t, vout, TONE, hold, fall, GAIN_BAND_DB)
    vin = v["v(inp)"] - v["v(inn)"]
    _, cosine, sine = tone_fit(t, vin, TONE, hold)
    found["held_gain_db"] = 20 * np.log10(amplitude / np.hypot(cosine, sine))

    common = common_modes(v)
    levels = held_levels(t, common, hold)
    common_time, slowest = settle_time(t, common, COMMON_BAND, fall, final=levels)
    found["wake_tone_us"] = tone * 1e6
    found["wake_common_us"] = common_time * 1e6
    found["wake_us"] = max(tone, common_time) * 1e6
    return found, "tone" if tone >= common_time else slowest


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("wake_post: SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, v = read_wrdata(folder / "wake.txt", VECTORS)
    found, slowest = figures(t, v, vdd)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"last to wake: {slowest}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"wake_post: {error}")
