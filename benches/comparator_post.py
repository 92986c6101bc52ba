"""Decision-point error of the calibration from the comparator bench's window records.

offset_pct is positive when the calibration would land with the cut-off high, that is when the
replica must integrate more than the threshold before cmp goes high.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError  # noqa: E402

THRESHOLD = 0.3966
SPAN = 12e-3
STEPS = 6
# the windows see the same integration, since only the threshold source changes, except for the
# comparator's input capacitance, whose share depends a little on how far the threshold lies
REPEAT = 0.1e-3
FIRST = 1e-3
# the levels are echoed with six digits
DIGITS = 2e-6

FIELDS = ("k", "ref", "level", "vstart", "vend", "final", "thpin", "refpin")


def windows(log):
    """The window records of a run log, in order, as dicts of floats."""
    records = []
    for line in log.splitlines():
        if not line.startswith("window"):
            continue
        tokens = line.split()[1:]
        if len(tokens) != len(FIELDS):
            raise MeasureError(f"window line with {len(tokens)} fields, expected {len(FIELDS)}: {line!r}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"unparsed window line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"non-finite value in window line {line!r}")
        records.append(dict(zip(FIELDS, values)))
    if len(records) != STEPS + 2:
        raise MeasureError(f"{len(records)} window records, expected {STEPS + 2}")
    for index, record in enumerate(records):
        if record["k"] != index:
            raise MeasureError(f"window record {index} is numbered {record['k']:g}")
    return records


def figures(records, vdd):
    first, reverse = records[0], records[1]
    if not first["ref"] > 0 or reverse["ref"] != -first["ref"]:
        raise MeasureError(f"the first two windows integrate {first['ref']:g} and {reverse['ref']:g} V, "
                           "expected a positive reference and its negative")
    for record in records:
        if 0.1 * vdd < record["final"] < 0.9 * vdd:
            raise MeasureError(f"window {record['k']:g}: cmp at {record['final']:.3f} V is unresolved")
        if record["level"] <= 0 or record["ref"] == 0:
            raise MeasureError(f"window {record['k']:g}: threshold {record['level']:g} V, reference {record['ref']:g} V")

    centre = first["vend"] * first["level"] / first["thpin"]
    low, high = centre - SPAN, centre + SPAN
    below = above = None
    for record in records[2:]:
        if record["ref"] != first["ref"]:
            raise MeasureError(f"window {record['k']:g} integrates {record['ref']:g} V, not {first['ref']:g} V")
        if abs(record["vend"] - records[2]["vend"]) > REPEAT or abs(record["vend"] - first["vend"]) > FIRST:
            raise MeasureError(f"window {record['k']:g} integrated {record['vend']:.6f} V against "
                               f"{records[2]['vend']:.6f} V in the first of the bisection and "
                               f"{first['vend']:.6f} V in the first window")
        if abs(record["level"] - (low + high) / 2) > DIGITS:
            raise MeasureError(f"window {record['k']:g}: threshold {record['level']:.6f} V is not the middle "
                               f"of [{low:.6f}, {high:.6f}]")
        if record["final"] > vdd / 2:
            low, below = record["level"], record
        else:
            high, above = record["level"], record
    if below is None or above is None:
        raise MeasureError(f"decision point outside {centre * 1e3:.2f} mV +/- {SPAN * 1e3:g} mV")

    # the comparator's input capacitance couples int's ramp into the threshold pins, so the
    # threshold at the pins is taken from the two windows that bracket the decision
    for name, ratios in (("threshold", [r["thpin"] / r["level"] for r in records if r is not reverse]),
                         ("reference", [r["refpin"] / r["ref"] for r in records])):
        if not all(0.5 < ratio <= 1 for ratio in ratios) or max(ratios) - min(ratios) > 1e-3:
            raise MeasureError(f"{name} pins carry {min(ratios):.5f} to {max(ratios):.5f} of the source")
    decision = (low + high) / 2
    at_pins = below["thpin"] + (decision - low) * (above["thpin"] - below["thpin"]) / (high - low)
    a_th = at_pins / decision
    a_ref = sum(r["refpin"] / r["ref"] for r in records) / len(records)

    plus = (below["vend"] + above["vend"]) / 2
    signal = (plus - reverse["vend"]) / 2
    error = (signal - at_pins) / (a_th * THRESHOLD) + a_th / a_ref - 1
    return {
        "offset_pct": 100 * error,
        "resolution_pct": 100 * (high - low) / THRESHOLD,
        "signal_mv": 1e3 * signal,
        "gr_offset_mv": 1e3 * (plus + reverse["vend"]) / 2,
        "decision_mv": 1e3 * decision,
        "start_mv": 1e3 * max(abs(record["vstart"]) for record in records),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("comparator_post: SIGNOFF_VDD is not set")
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"comparator_post: no {log}")
    found = figures(windows(log.read_text(errors="replace")), float(os.environ["SIGNOFF_VDD"]))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"comparator_post: {error}")
