import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "layout")]

import gm_cell  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_netlist_read_with_sizes():
    ports, devices = gm_cell.read_netlist(ROOT / "cells" / "gm_cell.spice", "gm_cell")
    assert ports[:2] == ["vdd", "vss"] and len(ports) == 19
    m2 = devices["xm2p"]
    assert (m2.model, m2.nets, m2.ng) == ("sg13_lv_pmos", ["sp", "gp", "vdd", "vdd"], 57)
    assert m2.w == pytest.approx(62.13) and m2.l == pytest.approx(0.78)
    assert devices["xrsp"].model == "rhigh" and devices["xrsp"].l == pytest.approx(735)


def test_unknown_cell_multiplier_and_ideal_element_fail():
    with pytest.raises(SystemExit, match="no subcircuit"):
        gm_cell.read_netlist(ROOT / "cells" / "gm_cell.spice", "nokit_cell")
    with pytest.raises(SystemExit, match="m="):
        gm_cell.read_netlist(CASES / "layout_multiplier.spice", "gm_cell")
    with pytest.raises(SystemExit, match="cannot draw"):
        gm_cell.read_netlist(CASES / "layout_ideal.spice", "gm_cell")


def pmos(name, ng, drain):
    return gm_cell.Device(name, "sg13_lv_pmos", [drain, "g" + name, "vdd", "vdd"], 0.7 * ng, 0.5, ng)


def test_array_row_is_mirrored_with_each_centroid_on_the_axis():
    devices = [pmos("a", 6, "da"), pmos("b", 3, "db"), pmos("c", 2, "dc")]
    (row,) = gm_cell.interleave(devices, 1)
    assert len(row) == 11
    for device in devices:
        places = [index for index, finger in enumerate(row) if finger.gate == "g" + device.name]
        assert len(places) == device.ng
        assert sum(places) / len(places) == pytest.approx((len(row) - 1) / 2, abs=0.5)
    gates = [finger.gate for finger in row]
    assert gates == gates[::-1]
    assert gates[5] == "gb"


def test_rows_share_the_fingers_out():
    rows = gm_cell.interleave([pmos("a", 9, "da"), pmos("b", 4, "db")], 2)
    count = {gate: sum(finger.gate == gate for row in rows for finger in row) for gate in ("ga", "gb")}
    assert count == {"ga": 9, "gb": 4}
    assert all(len([f for f in row if f.gate == "gb"]) == 2 for row in rows)


def test_pairs_share_their_drain_and_neighbours_their_source():
    fingers = gm_cell.fingers_of(pmos("a", 2, "da")) + gm_cell.fingers_of(pmos("b", 2, "db"))
    (chain,) = gm_cell.chains([gm_cell.dummy("vdd", 0.7, 0.5)] + fingers)
    assert [(finger.left, finger.right) for finger in chain] == [
        ("vdd", "vdd"), ("vdd", "da"), ("da", "vdd"), ("vdd", "db"), ("db", "vdd")]
    separate = gm_cell.chains([gm_cell.Finger("x", "g", "y", 0.7, 0.5), gm_cell.Finger("z", "g", "w", 0.7, 0.5)])
    assert len(separate) == 2


def test_placement_must_hold_every_instance_once():
    _, devices = gm_cell.read_netlist(ROOT / "cells" / "gm_cell.spice", "gm_cell")
    short = [row for row in gm_cell.PLACEMENT if row[1] != ["xdcp", "xcbp", "xcbn", "xdcn"]]
    with pytest.raises(SystemExit, match="leaves out"):
        gm_cell.build_rows(short, devices)
    with pytest.raises(SystemExit, match="placed in a"):
        gm_cell.build_rows([gm_cell.place("nmos", ["xm1p"])] + gm_cell.PLACEMENT, devices)
