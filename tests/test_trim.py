import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim", ROOT / "benches" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

VDD = 1.2
STEP = 2e-9
T = np.arange(0, 10.5e-6 + STEP / 2, STEP)
# window edges on the 2 ns grid, so that interpolation finds them exactly
FIRST_WINDOW = 7.156e-6
WINDOW_PITCH = 688e-9
WINDOW = 16 / 32e6
LOW = 17 / 32e6
DONE = 10.44e-6
STARTS_MV = [0.1, -0.2, 0.05, 0.0, 0.3]
CELLS = ["xga", "xgb", "xgc", "xgd", "xge", "xgq"]


def edge(when, width=1e-9):
    return np.clip((T - when) / width, 0, 1)


def calibration_waves(code=13, windows=5, done=True):
    int_rst = np.ones(T.size)
    differential = np.zeros(T.size)
    for index in range(windows):
        start = FIRST_WINDOW + index * WINDOW_PITCH
        int_rst -= edge(start, width=STEP) - edge(start + LOW, width=STEP)
        inside = (T >= start - 10e-9) & (T <= start + LOW)
        ramp = np.clip(T[inside] - start - 2e-9, 0, None)
        differential[inside] = STARTS_MV[index] * 1e-3 + 0.39 * ramp / WINDOW
    bits = [VDD * (16 >> bit & 1) + VDD * ((code >> bit & 1) - (16 >> bit & 1)) * edge(DONE) for bit in range(4, -1, -1)]
    return bits + [VDD * edge(DONE) * done, VDD * edge(1e-6), np.full(T.size, 0.45), np.full(T.size, 0.76),
                   np.full(T.size, 0.37), VDD * int_rst, 0.57 + differential / 2, 0.57 - differential / 2]


def wrdata(path, x, columns, complex=False):
    table = []
    for values in columns:
        table.append(x)
        if complex:
            table += [values.real, values.imag]
        else:
            table.append(values)
    np.savetxt(path, np.column_stack(table), fmt="%.9e")


def butterworth(f):
    s = 1j * f / 1e6
    return 1 / ((s + 1) * (s * s + s + 1))


def filter_log(operating=0.45, silent=None, total=None):
    lines = [f"op_{name} = {operating if name == 'outp' else 0.45:e}"
             for name in ["v1p", "v1n", "v2p", "v2n", "outp", "outn", "vcm"]]
    noise = 100e-9 * np.sqrt(990e3)
    lines += [f"inoise_total = {total or noise:e}", "onoise_total = 1.000000e-04"]
    for cell in CELLS:
        for name in trim.rppd_instances():
            if (cell, name) != silent:
                lines.append(f"onoise_total_n.xfilter.{cell}.{name}.nr1_body thermal noise = 3.000000e-06")
    return "\n".join(lines) + "\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells" / "gm_cell.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    runs = {"calibration": calibration_waves(), "log": filter_log(), "garbled": False}

    def ngspice(deck, folder, name, minutes):
        (folder / f"{name}.sp").write_text(deck)
        if name == "calibration":
            if runs["calibration"] is None:
                raise RuntimeError("ngspice failed in calibration.sp: Timestep too small")
            wrdata(folder / "calibration.txt", T, runs["calibration"])
            if runs["garbled"]:
                lines = (folder / "calibration.txt").read_text().splitlines()
                lines[100] = lines[100].replace("e", "x", 1)
                (folder / "calibration.txt").write_text("\n".join(lines))
            return ""
        f = np.logspace(3, np.log10(20e6), 431)
        wrdata(folder / "filter_ac.txt", f, [butterworth(f)], complex=True)
        f = np.logspace(4, 6, 101)
        wrdata(folder / "filter_noise.txt", f, [np.full(f.size, 100e-9)])
        return runs["log"]

    monkeypatch.setattr(trim.kit, "ngspice", ngspice)
    return runs


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def test_figures(bench, capsys):
    assert trim.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["code"] == 13
    assert [found[f"window_start_mv_b{bit}"] for bit in range(4, -1, -1)] == pytest.approx(STARTS_MV, abs=0.002)
    # int_rst crosses half way 1 ns into its edge, and the ramp starts 2 ns after the edge
    ends = [value + 390 * (WINDOW - 1e-9) / WINDOW - 390 for value in STARTS_MV]
    assert [found[f"window_end_over_threshold_mv_b{bit}"] for bit in range(4, -1, -1)] == pytest.approx(ends, abs=0.01)
    assert found["fc_mhz"] == pytest.approx(1.000, abs=0.001)
    assert found["atten_4mhz_db"] == pytest.approx(36.12, abs=0.02)
    assert found["noise_uvrms"] == pytest.approx(99.50, abs=0.01)
    assert found["rppd_noise_pct"] == pytest.approx(100 * 6 * len(trim.rppd_instances()) * 9e-12 / 1e-8, abs=0.1)


@pytest.mark.parametrize("fault, message", [
    ("no done", "done never rises"),
    ("four windows", "int_rst falls 4 times"),
    ("garbled", "unparsed line"),
    ("crash", "Timestep too small"),
    ("latched", "filter node outp sits at 1.150 V"),
    ("silent", "without thermal noise in .noise: xgc.xr"),
    ("total", "disagrees with ngspice"),
])
def test_failures(bench, capsys, fault, message):
    if fault == "no done":
        bench["calibration"] = calibration_waves(done=False)
    elif fault == "four windows":
        bench["calibration"] = calibration_waves(windows=4)
    elif fault == "crash":
        bench["calibration"] = None
    elif fault == "latched":
        bench["log"] = filter_log(operating=1.15)
    elif fault == "silent":
        bench["log"] = filter_log(silent=("xgc", "xr"))
    elif fault == "total":
        bench["log"] = filter_log(total=50e-6)
    elif fault == "garbled":
        bench["garbled"] = True
    assert trim.main() == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "fc_mhz" not in output.out


def test_missing_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        trim.main()


def test_calibration_deck(tmp_path):
    deck = trim.calibration_deck(Path("/h.spice"), Path("/n.spice"), tmp_path)
    assert "$ROOT" not in deck
    for name in ["drivers", "replica", "calibration"]:
        assert re.search(rf"(?m)^\.include \S+/{name}\.spice$", deck)
    assert not any("$ROOT" in path.read_text() for path in tmp_path.glob("*.spice"))
    assert re.search(r"(?m)^rclk clk_s clk 50$", deck)
    assert not re.search(r"(?m)^c\w* clk ", deck)
    assert re.search(r"(?m)^vref refp_s refn_s 125m$", deck)
    assert re.search(r"(?m)^vth thp_s thn_s 396.6m$", deck)


def test_filter_deck_code(tmp_path):
    deck = trim.filter_deck(Path("/h.spice"), Path("/n.spice"), tmp_path, 13, 0.45)
    levels = dict(re.findall(r"(?m)^vd(\d) d\d 0 (\S+)$", deck))
    assert levels == {"4": "0", "3": "{vdd}", "2": "{vdd}", "1": "0", "0": "{vdd}"}
    assert "v(xfilter.v1p)=0.4500" in deck
    assert re.search(r"(?m)^option sparse$", deck)
