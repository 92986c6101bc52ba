"""Figures of the power-down bench from its wrdata record: supply current and the levels it leaves."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402
from measure.wake import held_levels, settled_mean  # noqa: E402

SUPPLY = "i(v.xsupply.vsup)"
REFERENCE = "@i.xsupply.iiref[current]"
VECTORS = [SUPPLY, REFERENCE, "v(pd)", "v(vcm)", "v(outp)", "v(outn)"]

# the last microsecond of the record, settled to 20 nA or 5%
WINDOW = 1e-6
TOLERANCE = 20e-9
RELATIVE = 0.05


def figures(t, v, vdd):
    rises = crossings(t, v["v(pd)"], vdd / 2, 1)
    if rises.size != 1 or crossings(t, v["v(pd)"], vdd / 2, -1).size:
        raise MeasureError("pd must rise once and stay high")
    window = (t[-1] - WINDOW, t[-1])
    if window[0] <= rises[0]:
        raise MeasureError(f"pd rises at {rises[0] * 1e6:.3f} us, inside the last {WINDOW * 1e6:g} us")

    # supply current less the bench's reference current, which the iref pin sinks
    core = -v[SUPPLY] - v[REFERENCE]
    found = {"iref_ua": settled_mean(t, v[REFERENCE], window, TOLERANCE) * 1e6,
             "idd_pd_ua": settled_mean(t, core, window, TOLERANCE, RELATIVE) * 1e6}
    levels = held_levels(t, {name: v[f"v({name})"] for name in ("vcm", "outp", "outn")}, window)
    found.update({f"{name}_pd_mv": level * 1e3 for name, level in levels.items()})
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("powerdown_post: SIGNOFF_VDD is not set")
    t, v = read_wrdata(folder / "powerdown.txt", VECTORS)
    for name, value in figures(t, v, float(os.environ["SIGNOFF_VDD"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"powerdown_post: {error}")
