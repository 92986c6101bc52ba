import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import saturation  # noqa: E402
from measure import MeasureError  # noqa: E402

PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"

# one device of each group, a trim switch, a clamp, a dummy and a device off the signal path,
# written as an extraction would: renumbered, some with drain and source swapped
SMALL = f"""* cell
.subckt gm_cell vdd vss inp inn outp outn ibias vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n
X1 xp inp sp sp {PMOS} w=8u l=0.5u
X2 vdd gp sp vdd {PMOS} w=1.4u l=0.5u
X3 dp gp vdd vdd {PMOS} w=1.4u l=0.5u
X4 dp vbpc outp vdd {PMOS} w=5u l=0.5u
X5 sp_n ibias outp vss {NMOS} w=4u l=1u
X6 vss vbn sp_n vss {NMOS} w=3u l=1u
X7 xp ibias xp_c vss {NMOS} w=3u l=1u
X8 gp c4 g4p vss {NMOS} w=0.5u l=0.13u
X9 vdd lp xp vss {NMOS} w=2u l=0.13u
X10 sp sp sp sp {PMOS} w=8u l=0.5u
X11 la la vss vss {NMOS} w=0.3u l=1u
.ends gm_cell
"""


def netlist(text=SMALL):
    return saturation.signal_devices(text)


def test_groups_of_the_schematic():
    found = saturation.signal_devices((ROOT / "cells" / "gm_cell.spice").read_text())
    group = {instance: name for instance, _, name in found}
    assert group["xm1p"] == group["xm1n"] == "followers"
    assert group["xm2p"] == "m2"
    assert group["xm3p"] == group["xbp4"] == "mirror"
    assert group["xcpp"] == "pmos_cascodes"
    assert group["xcnp"] == "nmos_cascodes"
    assert group["xsfp"] == group["xscp"] == "output_sinks"
    assert group["xi1p"] == group["xi1pc"] == "x_sinks"
    # switches, clamps and the CMFB are not in the signal path
    assert group["xbn0"] == "mirror"
    assert not {"xwp4", "xyp4", "xwn0", "xlcp", "xlrp", "xca", "xla"} & set(group)


def test_extraction_names_and_dummy():
    # instance names come back in lower case, as ngspice prints them
    found = {instance: (model, name) for instance, model, name in netlist()}
    assert found["x1"] == (PMOS, "followers")
    assert found["x4"] == (PMOS, "pmos_cascodes")
    assert found["x5"] == (NMOS, "nmos_cascodes")
    assert found["x6"] == (NMOS, "output_sinks")
    assert not {"x8", "x9", "x10", "x11"} & set(found)


def test_missing_group_fails():
    text = SMALL.replace(f"X5 sp_n ibias outp vss {NMOS} w=4u l=1u\n", "")
    with pytest.raises(MeasureError, match="nmos_cascodes"):
        netlist(text)


def test_stray_device_fails():
    text = SMALL.replace(".ends", f"X12 sp ibias vss vss {NMOS} w=1u l=1u\n.ends")
    with pytest.raises(MeasureError, match="x12"):
        netlist(text)


def values_for(devices):
    """Printed values of (instance, model, vds, vdss, ids)."""
    values = {}
    for instance, model, vds, vdss, ids in devices:
        name = saturation.probe(instance, model)
        values.update({f"{name}[vds]": str(vds), f"{name}[vdss]": str(vdss), f"{name}[ids]": str(ids)})
    return values


DEVICES = [("X1", PMOS, "followers"), ("X5", NMOS, "nmos_cascodes")]


@pytest.mark.parametrize("first, second", [(0.20, 0.05), (0.05, 0.20)])
def test_margins_signs_and_worst_in_both_orders(first, second):
    # a pmos with negative vds and vdss, an nmos with positive ones
    values = values_for([("X1", PMOS, -(0.1 + first), -0.1, -40e-6), ("X5", NMOS, 0.15 + second, 0.15, 60e-6)])
    found = saturation.margins(values, DEVICES)
    assert found["X1"] == pytest.approx(first)
    assert found["X5"] == pytest.approx(second)
    worst = min(found, key=found.get)
    assert worst == ("X1" if first < second else "X5")


def test_triode_is_negative():
    values = values_for([("X1", PMOS, -0.05, -0.12, -40e-6), ("X5", NMOS, 0.3, 0.1, 60e-6)])
    assert saturation.margins(values, DEVICES)["X1"] == pytest.approx(-0.07)


def test_off_device_left_out_and_all_off_fails():
    values = values_for([("X1", PMOS, -0.01, -0.2, -1e-9), ("X5", NMOS, 0.3, 0.1, 60e-6)])
    assert set(saturation.margins(values, DEVICES)) == {"X5"}
    values = values_for([("X1", PMOS, -0.01, -0.2, -1e-9), ("X5", NMOS, 0.3, 0.1, 1e-9)])
    with pytest.raises(MeasureError, match="off"):
        saturation.margins(values, DEVICES)


def test_missing_or_garbled_value_fails(tmp_path):
    values = values_for([("X1", PMOS, -0.3, -0.1, -40e-6), ("X5", NMOS, 0.3, 0.1, 60e-6)])
    del values[f"{saturation.probe('X5', NMOS)}[vdss]"]
    with pytest.raises(MeasureError, match="X5"):
        saturation.margins(values, DEVICES)
    values = values_for([("X1", PMOS, "nan?", -0.1, -40e-6), ("X5", NMOS, 0.3, 0.1, 60e-6)])
    with pytest.raises(MeasureError, match="X1"):
        saturation.margins(values, DEVICES)
    # a file whose lines are not ngspice's print lines gives no values, so every device is missing
    path = tmp_path / "case.txt"
    path.write_text("Error: no such vector\n")
    with pytest.raises(MeasureError):
        saturation.margins(saturation.read_values(path), DEVICES)


def test_read_values(tmp_path):
    path = tmp_path / "case.txt"
    name = saturation.probe("X1", PMOS)
    path.write_text(f"{name}[vds] = -3.000000e-01\n{name.upper()}[IDS] = -4.0e-05\n")
    values = saturation.read_values(path)
    assert float(values[f"{name}[vds]"]) == pytest.approx(-0.3)
    assert float(values[f"{name}[ids]"]) == pytest.approx(-4e-5)
