import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts")]

import merge_fingers  # noqa: E402
from extract_time import analysis_seconds, count_devices, elements  # noqa: E402

CASES = ROOT / "tests" / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (words[1:5], {key: merge_fingers.number(value) for key, value in params.items()
                                            if key in ("w", "ad", "as", "pd", "ps", "ng")})
    return found


@pytest.fixture(scope="module")
def merged():
    text, fingers, count = merge_fingers.merge((CASES / "merge_fingers.spice").read_text())
    return text, fingers, count


def test_parallel_fingers_merge_with_summed_width(merged):
    text, fingers, count = merged
    found = devices(text)
    assert count == 4 and fingers == 7
    nets, params = found["X0"]
    assert nets == ["a", "g", "b", "vdd"]
    assert params["w"] == pytest.approx(3e-6)
    assert params["ng"] == 2
    assert "X1" not in found


def test_swapped_finger_adds_its_source_to_the_drain(merged):
    params = devices(merged[0])["X0"][1]
    assert params["ad"] == pytest.approx(10e-12)
    assert params["as"] == pytest.approx(8e-12)
    assert params["pd"] == pytest.approx(13e-6)
    assert params["ps"] == pytest.approx(10e-6)


def test_other_length_or_bulk_stays_apart(merged):
    found = devices(merged[0])
    assert found["X2"][1]["w"] == pytest.approx(1e-6)
    assert found["X3"][0][3] == "vss"


def test_finger_counts_add(merged):
    params = devices(merged[0])["X4"][1]
    assert params["ng"] == 3
    assert params["w"] == pytest.approx(4.5e-6)
    assert params["ad"] == pytest.approx(3e-12)


def test_capacitors_and_resistors_kept(merged):
    text = merged[0]
    assert "X9 a b vss rppd l=10u w=0.5u" in text
    assert "C1 a b 2e-15" in text
    assert "C2 a vss 1e-17" in text
    assert "C0a a vss 5e-17" in text and "C0b b vss 5e-17" in text
    assert "C0 a b" not in text


def test_no_threshold_keeps_every_coupling():
    text, _, _ = merge_fingers.merge((CASES / "merge_fingers.spice").read_text(), threshold=0)
    assert "C0 a b 5e-17" in text


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / "merge_fingers_garbled.spice").read_text())
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g b vdd sg13_lv_pmos w=1u l=0.5u\n")
    with pytest.raises(ValueError):
        merge_fingers.merge(".subckt c a b g vdd\nX0 a g b vdd sg13_lv_pmos w=1x l=0.5u\n.ends\n")


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "no netlist" in done.stderr
    assert not (tmp_path / "out.spice").exists()


def test_analysis_time_read_from_log():
    assert analysis_seconds((CASES / "ngspice_rusage.log").read_text()) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        analysis_seconds("Total elapsed time (seconds) = 2.781\n")


def test_device_counts():
    text = (CASES / "merge_fingers.spice").read_text()
    assert count_devices(text) == (7, 5)
    assert elements(text) == 8
    with pytest.raises(ValueError):
        count_devices("* nothing\nC0 a b 1f\n")


def test_resistor_body_folded_into_ground(merged):
    text = merged[0]
    assert "Rfloat0" not in text and "body" not in text
    folded = [line.split() for line in text.splitlines() if line.startswith("C4")]
    assert [(set(words[1:3]), words[3]) for words in folded] == [({"a", "vss"}, "4e-16")]
    assert "C3" not in text
