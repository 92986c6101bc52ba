import math
import re
from pathlib import Path

from .checks import MeasureError

# detailed router log
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)

# detailed router DRC report
ENTRY = "violation type:"
BOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+")

# OpenSTA session of flow/sta.tcl
CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{what}: no file at {path}")
    return path.read_text(errors="replace")


def drc_entries(text):
    """Violations listed in the detailed router's DRC report, each with its bounding box.

    An empty report means a clean route; any line outside the entries' format fails.
    """
    count = 0
    boxed = True
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith(ENTRY):
            if not boxed:
                raise MeasureError(f"DRC report line {number}: violation {count} has no bbox line")
            if not line[len(ENTRY):].strip():
                raise MeasureError(f"DRC report line {number}: violation without a type")
            count += 1
            boxed = False
        elif line[0] in " \t" and count:
            if line.strip().startswith("bbox"):
                if not BOX.search(line):
                    raise MeasureError(f"DRC report line {number}: unreadable bbox: {line.strip()!r}")
                boxed = True
        else:
            raise MeasureError(f"DRC report line {number}: not part of a violation entry: {line.strip()!r}")
    if not boxed:
        raise MeasureError(f"DRC report: violation {count} has no bbox line")
    return count


def router_count(log):
    """The violation count of the detailed router's last iteration, from a log of a completed route."""
    if not ROUTER_DONE.search(log):
        raise MeasureError("router log: detailed routing did not complete (no DRT-0198)")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise MeasureError("router log: no violation count (DRT-0199)")
    return int(counts[-1])


def route_violations(log, report):
    """Violations left by the detailed router: its DRC report's entries, which its log must confirm."""
    listed = drc_entries(report)
    logged = router_count(log)
    if listed != logged:
        raise MeasureError(f"the DRC report lists {listed} violations, the router log counts {logged}")
    return listed


def corner_slacks(text):
    """(corner, setup slack, hold slack) in ns from the report of one single-corner OpenSTA session."""
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise MeasureError(f"timing report: {len(corners)} corner lines, expected one")
    found = {}
    for kind, value in WORST.findall(text):
        if kind in found:
            raise MeasureError(f"timing report {corners[0]}: worst slack {kind} given twice")
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"timing report {corners[0]}: worst slack {kind} is {value!r}") from None
        if not math.isfinite(slack):
            raise MeasureError(f"timing report {corners[0]}: worst slack {kind} is {value} (no constrained path)")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"timing report {corners[0]}: no worst slack {kind}")
    return corners[0], found["max"], found["min"]


def worst_slacks(reports):
    """(setup, hold) slack in ns, the least of each over the corner reports' texts, and {corner: (setup, hold)}."""
    per_corner = {}
    for text in reports:
        corner, setup, hold = corner_slacks(text)
        if corner in per_corner:
            raise MeasureError(f"timing reports: corner {corner} twice")
        per_corner[corner] = (setup, hold)
    if not per_corner:
        raise MeasureError("timing reports: none given")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold, per_corner
