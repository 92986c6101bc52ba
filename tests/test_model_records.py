import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.model import step_extremes  # noqa: E402

F0 = model_records.TONE
HELD = {"step_max_pct": 2.5, "step_min_pct": 0.1, "hd3_dbc": -40.0, "hd3_stretch_dbc": -50.0,
        "gain_db": [(-0.5, 0.5, ["tt"]), (-1.0, 1.0, None)]}


def record_file(path, hd3=-60.0, hd5=-90.0, gain=-0.5, peaks=None, cycles=25, step=5e-9):
    """A wrdata file of the four differential nodes: a tone with known harmonics at the output."""
    t = np.arange(0, cycles / F0 + step / 2, step)
    phase = 2 * np.pi * F0 * t
    peaks = peaks or {"in": 0.150, "v1": 0.145, "v2": 0.151, "out": 0.147}
    waves = {name: peak * np.sin(phase + 0.3) for name, peak in peaks.items()}
    fundamental = 0.150 * 10 ** (gain / 20)
    waves["out"] = fundamental * (np.sin(phase + 0.3) + 10 ** (hd3 / 20) * np.sin(3 * phase + 1.1)
                                  + 10 ** (hd5 / 20) * np.sin(5 * phase - 0.4)) + 0.52
    columns = []
    for name in model_records.NODES:
        columns += [t, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


# tone figures

def test_known_spectrum(tmp_path):
    found = model_records.tone_figures(record_file(tmp_path / "tone.txt"))
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["hd5_dbc"] == pytest.approx(-90.0, abs=0.05)
    assert found["gain_db"] == pytest.approx(-0.5, abs=0.01)


def test_orders_kept_apart(tmp_path):
    found = model_records.tone_figures(record_file(tmp_path / "tone.txt", hd3=-95.0, hd5=-55.0, gain=0.4))
    assert found["hd3_dbc"] == pytest.approx(-95.0, abs=0.05)
    assert found["hd5_dbc"] == pytest.approx(-55.0, abs=0.05)
    assert found["gain_db"] == pytest.approx(0.4, abs=0.01)


def test_input_peaks(tmp_path):
    found = model_records.tone_figures(record_file(tmp_path / "tone.txt"))
    assert found["input_peak_mv"]["v2"] == pytest.approx(151.0, abs=0.05)
    assert found["input_peak_mv"]["in"] == pytest.approx(150.0, abs=0.05)


def test_harmonic_under_floor(tmp_path):
    found = model_records.tone_figures(record_file(tmp_path / "tone.txt", hd3=-60.0, hd5=-400.0))
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert found["hd5_dbc"] is None


def test_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        model_records.tone_figures(tmp_path / "absent.txt")


def test_garbled_record(tmp_path):
    path = record_file(tmp_path / "tone.txt")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_records.tone_figures(path)


def test_short_record(tmp_path):
    with pytest.raises(MeasureError):
        model_records.tone_figures(record_file(tmp_path / "tone.txt", cycles=10))


def test_no_fundamental():
    with pytest.raises(MeasureError):
        model_records.levels_dbc([0.0, 0.0, 1e-3, 0.0, 1e-4])


@pytest.mark.parametrize("level, floor, marked", [(-90.0, -95.0, True), (-90.0, -120.0, False), (-90.0, None, False),
                                                  (None, None, True)])
def test_near_floor(level, floor, marked):
    assert model_records.near_floor(level, floor) is marked


def test_beyond_fit_names_the_node():
    tones = [{"mvpp": 300, "input_peak_mv": {"in": 150.0, "v1": 153.0, "v2": 151.0, "out": 147.0}},
             {"mvpp": 150, "input_peak_mv": {"in": 75.0, "v1": 76.0, "v2": 77.0, "out": 74.0}}]
    other = [{"mvpp": 300, "input_peak_mv": {"in": 150.0, "v1": 151.0, "v2": 154.5, "out": 147.0}}]
    notes = model_records.beyond_fit({"corners": {"tt": {"tones": tones}, "slow": {"tones": other},
                                                  "fast": {"tones": tones}}})
    assert len(notes) == 2
    assert notes[0].startswith("At 300 mVpp node v1 reaches up to 153.0 mV (tt, fast), 2.0% beyond")
    assert notes[1].startswith("At 300 mVpp node v2 reaches up to 154.5 mV (slow), 3.0% beyond")


# code and steps

@pytest.mark.parametrize("fc, code", [([0.8e6, 0.97e6, 1.02e6, 1.2e6], 2), ([1.2e6, 1.02e6, 0.97e6, 0.8e6], 1)])
def test_code_nearest(fc, code):
    assert model_records.code_nearest(fc) == code


def test_code_nearest_rejects_garbage():
    with pytest.raises(MeasureError):
        model_records.code_nearest([1e6, float("nan")])


def test_known_steps():
    found = step_extremes([1.0, 1.02, 1.025, 1.05, 1.06])
    assert found["least_pct"] == pytest.approx(100 * 0.005 / 1.02)
    assert found["least_code"] == 1
    assert found["largest_pct"] == pytest.approx(100 * 0.025 / 1.025)
    assert found["largest_code"] == 2
    assert found["rising"]


def test_known_steps_reversed_order():
    found = step_extremes([1.0, 1.025, 1.03, 1.031])
    assert found["largest_code"] == 0
    assert found["least_code"] == 2
    assert found["least_pct"] == pytest.approx(100 * 0.001 / 1.03)


def test_falling_step():
    found = step_extremes([1.0, 1.02, 1.01, 1.03])
    assert not found["rising"]
    assert found["least_code"] == 1
    assert found["least_pct"] < 0


def test_steps_reject_garbage():
    with pytest.raises(MeasureError):
        step_extremes([1.0, float("nan"), 1.02])
    with pytest.raises(MeasureError):
        step_extremes([1.0])


def sweep_result(fc):
    return {"corners": {"tt": {"fc_hz": list(fc), "seconds": 1.0}}}


def test_sweep_misses():
    fc = 1e6 * np.array([0.9, 0.93, 0.9305, 0.95, 0.94, 1.01])
    misses = " ".join(model_records.sweep_misses(sweep_result(fc), HELD))
    assert "does not rise from code 3 to 4" in misses
    assert "largest step is 7.45% (code 4 to 5), above 2.5%" in misses
    assert "least step is -1.05% (code 3 to 4), below 0.1%" in misses


def test_sweep_clean():
    fc = 1e6 * 0.8 * 1.02 ** np.arange(32)
    assert model_records.sweep_misses(sweep_result(fc), HELD) == []


def test_sweep_misses_target():
    fc = 1e6 * 1.1 * 1.02 ** np.arange(32)
    assert "misses 1 MHz" in " ".join(model_records.sweep_misses(sweep_result(fc), HELD))


def test_spectra_misses():
    tone = {"mvpp": 300, "hd3_dbc": -38.0, "hd5_dbc": -70.0, "gain_db": -0.7}
    spectra = {"corners": {"tt": {"tones": [tone]}, "slow": {"tones": [dict(tone, hd3_dbc=-41.0)]}}}
    misses = model_records.spectra_misses(spectra, HELD)
    assert misses == ["At tt, 300 mVpp, HD3 is -38.0 dBc, above -40 dBc.",
                      "At tt, 300 mVpp, the tone gain is -0.70 dB, outside -0.5 to 0.5 dB."]


# stored results

def sweep_part():
    fc = (1e6 * 0.8 * 1.02 ** np.arange(32)).tolist()
    return {"part": "sweep", "command": "c", "target": "t", "netlist": "n", "netlist_sha256": "0", "date": "d",
            "jobs": 2, "seconds": 10.0, "corners": {"tt": {"fc_hz": fc, "seconds": 5.0}}}


def test_load_part(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RUNS", tmp_path)
    assert model_records.load_part("sweep") is None
    (tmp_path / "sweep.json").write_text(json.dumps(sweep_part()))
    assert model_records.load_part("sweep")["corners"]["tt"]["fc_hz"][0] == pytest.approx(0.8e6)


def test_garbled_part(tmp_path, monkeypatch):
    monkeypatch.setattr(model_records, "RUNS", tmp_path)
    (tmp_path / "sweep.json").write_text(json.dumps(sweep_part())[:-40])
    with pytest.raises(MeasureError):
        model_records.load_part("sweep")


@pytest.mark.parametrize("spoil", [
    lambda part: part.pop("date"),
    lambda part: part["corners"]["tt"]["fc_hz"].pop(),
    lambda part: part["corners"]["tt"]["fc_hz"].__setitem__(3, "x"),
    lambda part: part["corners"]["tt"]["fc_hz"].__setitem__(3, -1.0),
    lambda part: part["corners"].update(nowhere=part["corners"]["tt"]),
    lambda part: part.update(part="spectra"),
    lambda part: part.update(corners={}),
])
def test_spoilt_part(spoil):
    part = sweep_part()
    spoil(part)
    with pytest.raises(MeasureError):
        model_records.check_part(part, "sweep", "sweep.json")


def test_spectra_part_garbled_tone():
    part = sweep_part()
    part["part"] = "spectra"
    tone = {"mvpp": 300, "hd3_dbc": -60.0, "hd5_dbc": None, "gain_db": -0.2, "floor_hd3_dbc": None,
            "floor_hd5_dbc": None, "input_peak_mv": {"in": 150.0, "v1": 145.0, "v2": 151.0, "out": 147.0}}
    part["corners"]["tt"] = {"fc_hz": 1.0e6, "code": 15, "tones": [tone], "seconds": 5.0}
    assert model_records.check_part(part, "spectra", "spectra.json") is part
    tone["hd3_dbc"] = "loud"
    with pytest.raises(MeasureError):
        model_records.check_part(part, "spectra", "spectra.json")
    tone["hd3_dbc"] = -60.0
    del tone["input_peak_mv"]["v2"]
    with pytest.raises(MeasureError):
        model_records.check_part(part, "spectra", "spectra.json")


def test_record_without_spectra():
    text = model_records.record(sweep_part(), None, HELD)
    assert text.startswith("# Model records\n\nGenerated by scripts/model_records.py")
    assert "`make model-spectra` has not been run in this build." in text
    assert "| tt | 0.8000 |" in text


def test_locked_limits():
    held = model_records.limits()
    assert held["step_max_pct"] == 2.5
    assert held["step_min_pct"] == 0.1
    assert held["hd3_dbc"] == -40
