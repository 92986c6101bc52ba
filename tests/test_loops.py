import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import cell_loop  # noqa: E402
import loops  # noqa: E402
from measure import MeasureError, phase_margin  # noqa: E402

CASES = ROOT / "tests" / "cases"
F = np.logspace(3, 10, 7 * 20 + 1)

# values of tests/cases/loop_known.spice
G1, R1, C1 = 1e-3, 10e3, 1e-12
G2, RD, CD = 2e-3, 5e3, 2e-12
RL, CL = 20e3, 3e-12


def impedance(r, c, f=F):
    return 1 / (1 / r + 2j * np.pi * f * c)


def known_loop(f=F):
    """(T, driver, load, forward) of the known loop for 1 V and 1 A injected at its cut."""
    gain = G1 * impedance(R1, C1, f) * G2
    zd, zl = impedance(RD, CD, f), impedance(RL, CL, f)
    voltage_ratio = gain * zd + zd / zl
    load = 1 / (1 + voltage_ratio)
    driver = load - 1
    forward = 1 / (1 / zl + 1 / zd + gain) / zl
    return gain * zd * zl / (zd + zl), driver, load, forward


# double injection

def test_double_injection_known():
    expected, driver, load, forward = known_loop()
    found = loops.double_injection(driver, load, forward, 1)
    assert np.max(np.abs(found / expected - 1)) < 1e-9
    # the voltage ratio alone is 25% high at DC, so the current injection counts
    assert abs(-driver[0] / load[0] / expected[0] - 1) > 0.2


def test_double_injection_two_probes_sum():
    expected, driver, load, forward = known_loop()
    found = loops.double_injection(2 * driver, 2 * load, 2 * forward, 2)
    assert np.max(np.abs(found / expected - 1)) < 1e-9
    miscounted = loops.double_injection(2 * driver, 2 * load, 2 * forward, 1)
    assert np.max(np.abs(miscounted / expected - 1)) > 0.1


def test_double_injection_garbled():
    _, driver, load, forward = known_loop()
    with pytest.raises(MeasureError, match="shape"):
        loops.double_injection(driver[:-1], load, forward, 1)
    bad = forward.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        loops.double_injection(driver, load, bad, 1)
    with pytest.raises(MeasureError, match="not in the loop"):
        loops.double_injection(driver, load, np.zeros_like(forward), 1)


# margins

def test_margin_ordinary_loop():
    expected, *_ = known_loop()
    assert loops.margin(F, expected) == phase_margin(F, expected)


def test_margin_right_half_plane_pole():
    # T = A / (s/w1 - 1) / (1 + s/w2): -A at DC, phase from -180 degrees
    gain, first, second = 1e3, 1e3, 1e6
    s = 1j * F
    loop = gain / (s / first - 1) / (1 + s / second)
    a, b = first**2, second**2
    unity = np.sqrt(np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain**2]).max())
    expected = np.degrees(np.arctan(unity / first) - np.arctan(unity / second))
    found, crossing = loops.margin(F, loop)
    assert expected == pytest.approx(51.75, abs=0.01)
    assert found == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_margin_wrong_sign_reads_low():
    expected, *_ = known_loop()
    right, _ = loops.margin(F, expected)
    wrong, _ = loops.margin(F, -expected)
    assert wrong == pytest.approx(right - 180, abs=1e-9)
    assert wrong < 0


# netlist cut

def cell_body(path=ROOT / "cells" / "gm_cell.spice", name="gm_cell"):
    lines = loops.logical_lines(path.read_text())
    first, last = loops.subckt_span(lines, name)
    return lines[first + 1:last]


def test_cut_gate_bus():
    body, moved = loops.break_net(cell_body(), "gp", loops.gate_or_switch_load)
    branches = [f"xbp{bit}" for bit in range(5)]
    assert moved == sorted(["xm2p", "xm3p", "xlrp", *branches])
    assert len(body) == len(cell_body()) + 2
    drivers = [line.split()[0] for line in body if " gp " in f" {line} "]
    assert sorted(drivers) == ["iloop_gp", "vloop_gp", "xcbp", "xlsp", "xrlp"]
    assert "vloop_gp gp_load gp dc 0 ac 0" in body
    assert "iloop_gp 0 gp dc 0 ac 0" in body


def test_cut_cmfb_output():
    _, moved = loops.break_net(cell_body(), "cmo", loops.gate_load)
    assert moved == ["xscn", "xscp"]


def test_cut_threshold_follower():
    body = cell_body(ROOT / "circuit" / "replica.spice", "replica")
    gates = [line.split()[0] for line in body if line.split()[2] == "cmth" and "_pmos" in line]
    new, moved = loops.break_net(body, "cmth", loops.gate_load)
    assert len(gates) == 1 and moved == gates
    assert any(line.startswith(f"{gates[0]} ") and " cmth_load " in line for line in new)


def test_cut_missing_net():
    body = cell_body(CASES / "loop_cell_no_bus.spice")
    with pytest.raises(loops.NetlistError, match="net gp is missing"):
        loops.break_net(body, "gp", loops.gate_or_switch_load)
    with pytest.raises(loops.NetlistError, match="subckt gm_cell: net gp is missing"):
        loops.probed((CASES / "loop_cell_no_bus.spice").read_text(), "gm_cell", [("gp", loops.gate_load)])
    with pytest.raises(loops.NetlistError, match="no subckt replica"):
        loops.probed((CASES / "loop_cell_no_bus.spice").read_text(), "replica", [])


def test_cut_without_load():
    with pytest.raises(loops.NetlistError, match="no load"):
        loops.break_net(cell_body(), "xdp", loops.gate_load)


def test_garbled_netlist():
    with pytest.raises(loops.NetlistError, match="continuation"):
        loops.logical_lines("+ xm1p a b c d sg13_lv_pmos\n")
    with pytest.raises(loops.NetlistError, match="no .ends"):
        loops.subckt_span(loops.logical_lines(".subckt gm_cell a b\nr1 a b 1k\n"), "gm_cell")


# the probe in ngspice

def test_probe_in_ngspice(tmp_path):
    loop = loops.Loop("known", (("xdut", "n"),))
    control = "\n".join(loops.injection_control(loop, "known", "dec 20 1k 10g"))
    deck = (f"* known loop\n.include {CASES / 'loop_known.spice'}\nxdut 0 known_loop\n"
            f".control\n{control}\n.endc\n.end\n")
    loops.kit.ngspice(deck, tmp_path, "known", minutes=1)
    f, found = loops.loop_gain(loop, "known", tmp_path)
    expected, *_ = known_loop(f)
    assert np.max(np.abs(found / expected - 1)) < 1e-4


def test_missing_records(tmp_path):
    loop = loops.Loop("known", (("xdut", "n"),))
    with pytest.raises(MeasureError, match="no such wrdata file"):
        loops.loop_gain(loop, "known", tmp_path)


def test_logic_levels():
    levels = loops.logic_levels(1.2, 0b10110, done=True).splitlines()
    assert "vd_code4 d_code4 0 1.2" in levels and "vd_code0 d_code0 0 0" in levels
    assert "vd_code1 d_code1 0 1.2" in levels and "vd_code3 d_code3 0 0" in levels
    assert "vd_int_rst d_int_rst 0 1.2" in levels and "vd_strobe d_strobe 0 0" in levels


def test_instance_by_port_name():
    line = loops.instance("xdrv", loops.DRIVERS, "sar_drivers", {"vss": "0"})
    ports = loops.ports(loops.DRIVERS, "sar_drivers")
    assert line.split() == ["xdrv", *["0" if port == "vss" else port for port in ports], "sar_drivers"]
    with pytest.raises(loops.NetlistError, match="no subckt"):
        loops.ports(loops.DRIVERS, "drivers")


def test_normal_state():
    values = {"vcm": 0.45, "vcmr": 0.57, **{node: 0.451 for node in loops.FILTER_NODES},
              "intp": 0.569, "intn": 0.571}
    assert loops.normal_state(values, "test") == (0.45, 0.57)
    with pytest.raises(MeasureError, match="outn 1.200"):
        loops.normal_state({**values, "outn": 1.2}, "test")
    with pytest.raises(MeasureError, match="missing"):
        loops.normal_state({key: value for key, value in values.items() if key != "intp"}, "test")


# bench of the drawn cell alone


def test_cell_bench_circuit():
    text = cell_loop.cell_circuit(1.2, 0b10110, ROOT / "cells" / "gm_cell.spice")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and not line.startswith("*")}
    ports = loops.ports(ROOT / "cells" / "gm_cell.spice", "gm_cell")

    def nets(label):
        return dict(zip(ports, lines[label][1:-1]))

    assert nets("xdut")["inp"] == "inp" and (nets("xdut")["outp"], nets("xdut")["outn"]) == ("v1p", "v1n")
    # the other cell on node 1 takes it in and drives it back crossed, as Gb does
    assert (nets("xother")["inp"], nets("xother")["outp"], nets("xother")["outn"]) == ("v1p", "v1n", "v1p")
    assert (nets("xnext")["inp"], nets("xnext")["inn"], nets("xnext")["outp"]) == ("v1p", "v1n", "v2p")
    assert (nets("xclose")["inp"], nets("xclose")["outp"]) == ("v2p", "v2n")
    assert [nets(label)["ibias"] for label in ("xdut", "xother", "xnext", "xclose")] == ["ib1", "ib2", "ib3", "ib4"]
    assert nets("xdut")["c4"] == "code4" and nets("xdut")["c0_n"] == "code0_n"
    assert "vd_code4 d_code4 0 1.2" in text and "vd_code0 d_code0 0 0" in text
    assert "\nxsource inp inn vcm signal_source\n" in text


def test_cell_bench_node_capacitance():
    text = cell_loop.node_capacitors(("v2p", "v2n"), "2")
    parts = [loops.element(line) for line in text.splitlines()]
    halves = [part for part in parts if part.model == "cap_cmim"]
    # both halves of C1 with swapped plates, one device of each behind its bw switch, a common-mode
    # capacitor and a wire load a side
    assert len(halves) == 6 and {(part.node(0), part.node(1)) for part in halves} == {
        ("v2p", "v2n"), ("v2n", "v2p"), ("v2p", "o1b_2"), ("v2n", "o1d_2"), ("v2p", "0"), ("v2n", "0")}
    switches = [part.tokens[1:5] for part in parts if part.is_mos]
    # the bw switches, and the power-down pulls, which are open while the filter runs
    assert sorted(switches) == [["o1b_2", "wide_n", "v2n", "0"], ["o1d_2", "wide_n", "v2p", "0"],
                                ["v2n", "sleep", "0", "0"], ["v2p", "sleep", "0", "0"]]
    assert sorted(part.node(0) for part in parts if part.kind == "c") == ["v2n", "v2p"]
    assert all(part.tokens[0].startswith(("x2", "c2")) for part in parts)
    no_node = ".subckt filter vdd vss v1p v1n\nxc2a v2p v2n cap_cmim w=10u l=10u\n.ends filter\n"
    with pytest.raises(loops.NetlistError, match="no integrating capacitor on node 1"):
        cell_loop.node_capacitors(("v1p", "v1n"), "1", no_node)
    open_plate = ".subckt filter vdd vss v1p v1n\nxc1a v1p v1n cap_cmim w=10u l=10u\nxc1b v1p o1b cap_cmim w=10u l=10u\n.ends filter\n"
    with pytest.raises(loops.NetlistError, match="o1b joins a capacitor of node 1 to nothing else"):
        cell_loop.node_capacitors(("v1p", "v1n"), "1", open_plate)


def test_cell_loops():
    probes = [loop.probes for loop in cell_loop.cell_loops()]
    assert probes == [(("xdut", "gp"),), (("xdut", "gn"),)]
    assert loops.vectors(cell_loop.cell_loops()[0]) == ["v(xdut.gp)", "v(xdut.gp_load)", "i(v.xdut.vloop_gp)"]
