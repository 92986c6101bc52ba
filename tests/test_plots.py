import hashlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]
import plots  # noqa: E402
import top_post  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
COMMIT = "abc1234"
CUTOFFS = {"tt": 1.0e6, "slow": 0.95e6, "fast": 1.05e6}
# white input noise in V/rtHz; slow_temp_105 sorts after the signed-off corners
NOISE = {"tt": 100e-9, "slow": 120e-9, "fast": 80e-9, "slow_temp_105": 110e-9}
SCHEMATIC = "* The cells of bench trim\n* gm_cell\n.subckt gm_cell inp inn\n.ends\n"
EXTRACTED = SCHEMATIC.replace("* gm_cell\n", "* gm_cell, extracted by the project\n* gm_cell\n")

CALIBRATION_CODES = [16, 8, 12, 14, 13]
WINDOW_STARTS = 7.0e-6 + 0.7e-6 * np.arange(5)
WINDOW_LENGTH = 0.55e-6
T_DONE = 10.4e-6
THRESHOLD = 0.39
STEP = 2e-9


def wrdata(path, x, columns, complex=False):
    rows = []
    for index in range(x.size):
        row = []
        for values in columns:
            row += [x[index], values[index].real, values[index].imag] if complex else [x[index], values[index]]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def butterworth(f, fc):
    s = 1j * f / fc
    return 0.98 / ((s + 1) * (s * s + s + 1))


def calibration_record(windows=5):
    t = np.arange(0, 10.5e-6 + 1e-12, STEP)
    waves = {"rst_n": np.where(t >= 1e-6, VDD, 0.0), "done": np.where(t >= T_DONE, VDD, 0.0),
             "vcm": np.full(t.size, 0.6), "thp": np.full(t.size, 0.6 + THRESHOLD / 2),
             "thn": np.full(t.size, 0.6 - THRESHOLD / 2)}
    code = np.full(t.size, CALIBRATION_CODES[0])
    reset = np.full(t.size, VDD)
    integrator = np.zeros(t.size)
    for index, start in enumerate(WINDOW_STARTS[:windows]):
        inside = (t >= start) & (t < start + WINDOW_LENGTH)
        reset[inside] = 0.0
        # a ramp that ends 20 mV above the threshold when the bit is cleared, below it when kept
        target = THRESHOLD + (0.02 if CALIBRATION_CODES[index] > 13 else -0.02)
        # int_rst falls between two samples, so the window opens half a step before start
        integrator[inside] = target * (t[inside] - start + STEP / 2) * trim.CLOCK / trim.WINDOW_CLOCKS
        later = t >= start + WINDOW_LENGTH
        code[later] = CALIBRATION_CODES[index + 1] if index + 1 < len(CALIBRATION_CODES) else 13
    for bit in range(5):
        waves[f"code{bit}"] = np.where(code >> bit & 1, VDD, 0.0)
    waves["xcal.int_rst"] = reset
    waves["xcal.intp"] = 0.6 + integrator / 2
    waves["xcal.intn"] = 0.6 - integrator / 2
    return t, [waves[node] for node in trim.CALIBRATION_NODES]


def top_record(third_dbc=-50.0):
    t = np.arange(0, 28.5e-6 + 1e-12, 10e-9)
    phase = 2 * np.pi * top_post.TONE * t
    vin = 0.15 * np.sin(phase)
    vout = 0.9 * 0.15 * (np.sin(phase) + 10 ** (third_dbc / 20) * np.sin(3 * phase))
    waves = {name: np.full(t.size, 0.6) for name in top_post.VECTORS}
    for bit in range(5):
        waves[f"v(code{bit})"] = np.full(t.size, VDD if 19 >> bit & 1 else 0.0)
    waves["v(done)"] = np.where(t >= 10.44e-6, VDD, 0.0)
    waves["v(inp)"], waves["v(inn)"] = 0.6 + vin / 2, 0.6 - vin / 2
    waves["v(outp)"], waves["v(outn)"] = 0.6 + vout / 2, 0.6 - vout / 2
    waves["i(v.xsupply.vsup)"] = np.full(t.size, -1.5e-3)
    # pd high from 21 to 23 us, the tone window the two cycles before it
    waves["v(pd)"] = np.where((t >= 21e-6) & (t < 23e-6), VDD, 0.0)
    return t, [waves[name] for name in top_post.VECTORS]


def folder(run, bench, corner, cells=EXTRACTED):
    path = run / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / "cells.spice").write_text(cells)
    return path


@pytest.fixture
def run(tmp_path):
    run = tmp_path / "modilp"
    for corner, density in NOISE.items():
        path = folder(run, "trim", corner)
        (path / "header.spice").write_text(f"* {corner}\n.temp 27\n.param vdd={VDD}\n")
        f = np.logspace(3, np.log10(20e6), 431)
        wrdata(path / "filter_ac.txt", f, [butterworth(f, CUTOFFS.get(corner, 1e6))], complex=True)
        f = np.logspace(4, 6, 101)
        wrdata(path / "filter_noise.txt", f, [np.full(f.size, density)])
    wrdata(run / "spec" / "trim" / "tt" / "calibration.txt", *calibration_record())
    path = folder(run, "top", "tt")
    (path / "run.sp").write_text(f"* run at tt, {VDD} V, 27 C\n.param vdd={VDD}\n")
    wrdata(path / "top.txt", *top_record())
    return run


def test_response_known_cutoffs(run):
    plot = plots.response(run, COMMIT)
    for corner, fc in CUTOFFS.items():
        assert plot.values[corner] == pytest.approx(fc, rel=1e-3)
    assert plot.caption == "extracted gm_cell, signoff run, bench trim, corners tt, slow, fast, commit abc1234"


def test_calibration_windows_and_code(run):
    plot = plots.calibration(run, COMMIT)
    assert plot.values["code"] == 13
    assert plot.values["windows"] == pytest.approx(WINDOW_STARTS, abs=2e-9)
    # each strobe lies 20 mV above the threshold where the bit is cleared and below it where kept
    above = plot.values["strobe_mv"] - plot.values["threshold_mv"]
    assert above == pytest.approx([20, -20, -20, 20, -20], abs=0.1)


def test_calibration_missing_window(run):
    wrdata(run / "spec" / "trim" / "tt" / "calibration.txt", *calibration_record(windows=4))
    with pytest.raises(MeasureError, match="int_rst falls 4 times"):
        plots.calibration(run, COMMIT)


def test_spectrum_known_hd3(run):
    plot = plots.spectrum(run, COMMIT)
    assert plot.values["hd3_dbc"] == pytest.approx(-50.0, abs=0.05)
    assert plot.values["dbc"][2] == pytest.approx(-50.0, abs=0.05)
    assert plot.values["input_vpp"] == pytest.approx(0.3, rel=1e-3)
    assert plot.values["code"] == 19
    assert "bench top, corner tt" in plot.caption


def test_noise_known_totals_and_order(run):
    plot = plots.noise(run, COMMIT)
    assert list(plot.values) == ["tt", "slow", "fast", "slow_temp_105"]
    for corner, density in NOISE.items():
        assert plot.values[corner] == pytest.approx(density * np.sqrt(trim.NOISE_HIGH - trim.NOISE_LOW), rel=1e-3)


def test_every_plot_written_small(run, tmp_path):
    sizes = plots.save(plots.draw(run, COMMIT), tmp_path / "plots")
    assert sorted(path.name for path in sizes) == ["calibration.png", "noise.png", "response.png", "spectrum.png"]
    assert all(0 < size < plots.LARGEST_PNG for size in sizes.values())


def test_missing_file_raises(run):
    (run / "spec" / "trim" / "slow" / "filter_ac.txt").unlink()
    with pytest.raises(MeasureError, match=r"slow/filter_ac.txt: no such wrdata file"):
        plots.draw(run, COMMIT)


def test_missing_corner_raises(run):
    for path in (run / "spec" / "top" / "tt").iterdir():
        path.unlink()
    (run / "spec" / "top" / "tt").rmdir()
    with pytest.raises(MeasureError, match="no bench top at tt"):
        plots.spectrum(run, COMMIT)


def test_garbled_file_raises(run):
    path = run / "spec" / "trim" / "fast" / "filter_noise.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.0e5 nan"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-finite"):
        plots.noise(run, COMMIT)


def test_truncated_record_raises(run):
    path = run / "spec" / "top" / "tt" / "top.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:40]]))
    with pytest.raises(MeasureError, match="columns, expected"):
        plots.spectrum(run, COMMIT)


def test_cell_view(run):
    assert plots.cell_view(run / "spec" / "top" / "tt") == "extracted gm_cell"
    (run / "spec" / "trim" / "fast" / "cells.spice").write_text(SCHEMATIC)
    assert plots.cell_view(run / "spec" / "trim" / "fast") == "schematic gm_cell"
    with pytest.raises(MeasureError, match="schematic gm_cell and extracted gm_cell|extracted gm_cell and schematic"):
        plots.response(run, COMMIT)
    (run / "spec" / "trim" / "fast" / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="cells.spice: no such file"):
        plots.cell_view(run / "spec" / "trim" / "fast")


def test_supply_missing_raises(run):
    (run / "spec" / "trim" / "tt" / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasureError, match="param vdd"):
        plots.calibration(run, COMMIT)


def test_inputs_against_commit(tmp_path):
    files = {"cells/a.spice": b"a\n", "cells/b.spice": b"b\n"}
    digests = {name: hashlib.sha256(content).hexdigest() for name, content in files.items()}
    report = tmp_path / "report.json"

    report.write_text(json.dumps({"inputs": {**digests, "build/x.spice": "0" * 64}}))
    assert plots.check_inputs(tmp_path, COMMIT, files.get) == 2

    changed = {**files, "cells/b.spice": b"b changed\n"}
    with pytest.raises(MeasureError, match=r"differ from commit abc1234 in cells/b.spice"):
        plots.check_inputs(tmp_path, COMMIT, changed.get)
    with pytest.raises(MeasureError, match="none of the run's 3 input files"):
        plots.check_inputs(tmp_path, COMMIT, {}.get)

    report.write_text("{\"inputs\": ")
    with pytest.raises(MeasureError, match="no table of input hashes"):
        plots.check_inputs(tmp_path, COMMIT, files.get)
    report.unlink()
    with pytest.raises(MeasureError, match="report.json: no such file"):
        plots.check_inputs(tmp_path, COMMIT, files.get)
