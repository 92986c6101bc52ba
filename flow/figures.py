"""Prints the flow's figures from the detailed router's log and report and the OpenSTA reports of each corner."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.flow import read_text, route_violations, worst_slacks  # noqa: E402

CORNERS = ("slow", "fast")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("timing", nargs="+", help="one report of flow/sta.tcl for each corner")
    args = parser.parse_args()

    try:
        violations = route_violations(read_text(args.route_log, "router log"), read_text(args.drc, "DRC report"))
        setup, hold, per_corner = worst_slacks([read_text(path, "timing report") for path in args.timing])
        if sorted(per_corner) != sorted(CORNERS):
            raise MeasureError(f"timing reports cover {sorted(per_corner)}, expected {list(CORNERS)}")
    except MeasureError as error:
        sys.exit(f"figures.py: {error}")

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {per_corner[corner][0]:.4f} ns, hold slack {per_corner[corner][1]:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
