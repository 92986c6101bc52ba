import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import excess_phase  # noqa: E402
from measure import MeasureError, cutoff  # noqa: E402

F = np.logspace(4, 7, 301)
GM = 200e-6
C = 30e-12
F0 = GM / (2 * np.pi * C)


def filter_cells():
    return excess_phase.ladder(excess_phase.loops.ports(ROOT / "cells" / "gm_cell.spice", "gm_cell"))


def ideal_network(capacitance=C, f=F):
    """Node capacitors on nodes 1 to 3 and a source stiff enough to set the input node."""
    count = len(excess_phase.NODES)
    passive = np.zeros((f.size, count, count), dtype=complex)
    injection = np.zeros((f.size, count), dtype=complex)
    passive[:, 0, 0] = injection[:, 0] = 1e3
    for node in range(1, count):
        passive[:, node, node] = 2j * np.pi * f * capacitance
    return passive, injection


def ideal_cell(lag=0.0):
    return {"y11": 0.0, "y12": 0.0, "y21": -GM * np.exp(-1j * lag), "y22": 0.0}


def fc_of(cell, capacitance=C):
    passive, injection = ideal_network(capacitance)
    return cutoff(F, excess_phase.response(filter_cells(), cell, passive, injection))


# model

def test_ideal_butterworth_cutoff():
    assert abs(fc_of(ideal_cell()) / F0 - 1) < 1e-3
    assert abs(fc_of(ideal_cell(), 2 * C) / (F0 / 2) - 1) < 1e-3


def test_ideal_butterworth_shape():
    passive, injection = ideal_network()
    found = excess_phase.response(filter_cells(), ideal_cell(), passive, injection)
    expected = 1 / np.sqrt(1 + (F / F0) ** 6)
    assert np.max(np.abs(np.abs(found) - expected)) < 1e-3


@pytest.mark.parametrize("degrees", [0.5, -0.5, 1.0])
def test_phase_lag_moves_cutoff(degrees):
    lag = np.radians(degrees)
    shift = fc_of(ideal_cell(lag)) / fc_of(ideal_cell()) - 1
    expected = excess_phase.first_order_shift(lag)
    assert expected == pytest.approx(5 / 3 * lag)
    # a lag lifts the cut-off, a lead lowers it, by 5/3 of the phase in radians
    assert np.sign(shift) == np.sign(degrees)
    assert shift == pytest.approx(expected, rel=0.03)


def test_stages_and_shares():
    y = {"y11": 1e-6 + 2j * np.pi * F * 0.1e-12, "y12": -2j * np.pi * F * 0.01e-12,
         "y21": -GM * np.exp(-1j * np.radians(1) * F / 1e6), "y22": 1e-6 + 2j * np.pi * F * 0.2e-12}
    passive, injection = ideal_network()
    cells = filter_cells()
    fc = {case: cutoff(F, excess_phase.response(cells, admittances, passive, injection))
          for case, admittances in excess_phase.stages(y).items()}
    assert fc["ideal"] == pytest.approx(F0 * GM / -y["y21"][0].real, rel=1e-3)
    assert fc["measured"] > fc["fixed_gm"]
    assert fc["fixed_gm"] < fc["conductance"]
    fc.update(gm_over_c=F0, bench=fc["measured"])
    found = excess_phase.shares(fc)
    total = np.prod([1 + found[name] / 100 for name in ("excess_phase", "cell_capacitance", "conductance",
                                                         "node_capacitors", "model")])
    assert total == pytest.approx(1 + found["gap"] / 100, rel=1e-12)


# reading the runs

def write_wrdata(path, columns, f=F):
    table = []
    for values in columns:
        values = np.broadcast_to(np.asarray(values, dtype=complex), f.shape)
        table += [f, values.real, values.imag]
    np.savetxt(path, np.column_stack(table), fmt="%.12e")


def known_two_port():
    return {"y11": 2j * np.pi * F * 0.07e-12, "y12": -2j * np.pi * F * 0.005e-12,
            "y21": -GM * np.exp(-2j * np.pi * F * 3e-9), "y22": 0.85e-6 + 2j * np.pi * F * 0.18e-12}


def write_cell_runs(folder, y):
    # input driven with 1 V and the output open, then 1 A into the output with the input shorted
    output = -y["y21"] / y["y22"]
    current = y["y11"] + y["y12"] * output
    write_wrdata(folder / "cell_input.txt", [0.5, -0.5, output / 2, -output / 2, -current, current])
    output = 1 / y["y22"]
    current = y["y12"] * output
    write_wrdata(folder / "cell_output.txt", [0.0, 0.0, output / 2, -output / 2, -current, current])


def test_two_port_known(tmp_path):
    y = known_two_port()
    write_cell_runs(tmp_path, y)
    f, found = excess_phase.two_port(tmp_path)
    assert np.allclose(f, F)
    for name, expected in y.items():
        assert np.max(np.abs(found[name] / expected - 1)) < 1e-9, name


def test_two_port_inverting_cell_fails(tmp_path):
    y = known_two_port()
    write_cell_runs(tmp_path, {**y, "y21": -y["y21"]})
    with pytest.raises(MeasureError, match="gm"):
        excess_phase.two_port(tmp_path)


def test_two_port_missing_or_garbled(tmp_path):
    write_cell_runs(tmp_path, known_two_port())
    (tmp_path / "cell_output.txt").unlink()
    with pytest.raises(MeasureError, match="no such"):
        excess_phase.two_port(tmp_path)

    write_cell_runs(tmp_path, known_two_port())
    path = tmp_path / "cell_input.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        excess_phase.two_port(tmp_path)

    write_cell_runs(tmp_path, known_two_port())
    path = tmp_path / "cell_output.txt"
    path.write_text("\n".join(line.rsplit(" ", 1)[0] for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        excess_phase.two_port(tmp_path)


def write_passive_runs(folder, passive, injection, units):
    nodes = list(excess_phase.NODES)
    for driven, name in enumerate(nodes + ["source"]):
        columns = []
        for suffix, table in (("", passive), ("_u", units)):
            for row in range(len(nodes)):
                if name == "source":
                    into = -injection[:, row] if not suffix else 0.0
                elif suffix:
                    into = table[:, row] if row == driven else 0.0
                else:
                    into = table[:, row, driven]
                # i(vp) then i(vn): the holding sources take the current that enters the network
                columns += [-into, into]
        write_wrdata(folder / f"passive_{name}.txt", columns)


def test_passive_network_known(tmp_path):
    passive, injection = ideal_network()
    passive[:, 0, 0] = 0.5e-3 + 2j * np.pi * F * 0.5e-12
    injection[:, 0] = 0.5e-3
    units = np.stack([2j * np.pi * F * value for value in (1e-15, 30e-12, 31e-12, 32e-12)], axis=-1)
    write_passive_runs(tmp_path, passive, injection, units)
    f, found, found_injection, found_units = excess_phase.passive_network(tmp_path)
    assert np.allclose(f, F)
    assert np.allclose(found, passive, rtol=1e-9, atol=0)
    assert np.allclose(found_injection, injection, rtol=1e-9, atol=0)
    assert excess_phase.capacitance(f, found_units[:, 3]) == pytest.approx(32e-12, rel=1e-9)


def test_passive_network_missing(tmp_path):
    passive, injection = ideal_network()
    write_passive_runs(tmp_path, passive, injection, np.zeros((F.size, 4), dtype=complex))
    (tmp_path / "passive_n2.txt").unlink()
    with pytest.raises(MeasureError, match="no such"):
        excess_phase.passive_network(tmp_path)


# netlist

def test_ladder_of_the_filter():
    cells = filter_cells()
    assert len(cells) == 6
    # Gb, Gd and Gq have crossed outputs
    assert [output[1] for _, output in cells] == [1, -1, 1, -1, 1, -1]


def test_ladder_rejects_a_split_pair():
    text = excess_phase.FILTER.read_text().replace("xgc vdd vss v1p v1n", "xgc vdd vss v1p v2n")
    with pytest.raises(excess_phase.loops.NetlistError, match="not the two sides"):
        excess_phase.ladder(excess_phase.loops.ports(ROOT / "cells" / "gm_cell.spice", "gm_cell"), text)


def test_passives_of_the_filter():
    every, units = excess_phase.passives()
    assert not any("gm_cell" in line for line in every)
    # the integrating capacitors, two devices a half, one of them behind its bw switch, move to nets
    # of their own; the switches stay closed, as in the 1 MHz mode
    capacitors = [line for line in units if "cap_cmim" in line]
    switches = [line for line in units if "sg13_lv_nmos" in line]
    assert len(capacitors) == 12 and len(switches) == 6
    assert all(line.split()[1].endswith("_u") and line.split()[2].endswith("_u") for line in capacitors)
    assert all(line.split()[2] == "mode_high" and line.split()[4] == "0" for line in switches)
    assert {"cw1p", "xg3n"} <= {line.split()[0] for line in every}
    assert not any(" wide_n " in line or " vss " in line for line in every)


def test_passives_refuse_a_dangling_plate():
    text = excess_phase.FILTER.read_text().replace("xs1b o1b wide_n v1n vss", "xs1b o1x wide_n v1n vss")
    with pytest.raises(excess_phase.loops.NetlistError, match="reaches one element only"):
        excess_phase.passives(text)
