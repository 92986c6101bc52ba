import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts")]

import modes  # noqa: E402

SEARCH = modes.CASES["pd_in_search"]
RESET = modes.CASES["reset_in_pd"]


def test_restarted_search_passes_and_its_faults_are_named():
    assert modes.judge(SEARCH, [(15.6e-6, 14)], []) == []
    # a frozen search that resumes ends before the wait is over
    assert "sooner than the wait" in modes.judge(SEARCH, [(10.0e-6, 16)], [])[0]
    # a search that ran on through pd raised done before pd fell
    assert "not once after pd falls" in modes.judge(SEARCH, [(8.5e-6, 31)], [])[0]
    assert "not once after pd falls" in modes.judge(SEARCH, [], [])[0]


def test_reset_in_pd_needs_both_searches_and_the_same_code():
    assert modes.judge(RESET, [(10.56e-6, 14), (19.6e-6, 14)], [12.0e-6]) == []
    problems = modes.judge(RESET, [(10.56e-6, 14), (19.6e-6, 13)], [12.0e-6])
    assert problems == ["the searches ended at different codes [13, 14]"]
    problems = modes.judge(RESET, [(19.6e-6, 14), (10.56e-6, 13)], [12.0e-6])
    assert problems == ["the searches ended at different codes [13, 14]"]
    assert "did not fall" in modes.judge(RESET, [(10.56e-6, 14), (19.6e-6, 14)], [])[0]


def test_pins_hold_pd_high_from_power_up():
    text = modes.pins(modes.CASES["pd_from_power_up"], 1.2)
    assert "pwl(0 1.2 3e-06 1.2 3.001e-06 0)" in text
    text = modes.pins(RESET, 1.2)
    assert "1.2e-05 1.2 1.2001e-05 0 1.21e-05 0 1.2101e-05 1.2" in text


def test_long_sleep_deck_holds_pd(tmp_path, monkeypatch):
    monkeypatch.setattr(modes, "EXTRACTED", ROOT / "cells" / "gm_cell.spice")
    text = modes.sleep_deck(modes.kit.corner("tt"), tmp_path, sleep=40e-6)
    assert "logic_pins reset=1u clocks=672" in text
    assert "21.001u {vdd} 6.1e-05 {vdd} 6.1001e-05 0)" in text
    assert "tran 2n 6.7e-05 0 10n" in text
    assert "$ROOT" not in text


def test_long_sleep_deck_refuses_a_changed_top_bench(tmp_path, monkeypatch):
    changed = tmp_path / "top.sp"
    changed.write_text(modes.TOP.read_text().replace("tran 2n 47u 0 10n", "tran 2n 50u 0 10n"))
    monkeypatch.setattr(modes, "TOP", changed)
    monkeypatch.setattr(modes, "EXTRACTED", ROOT / "cells" / "gm_cell.spice")
    with pytest.raises(SystemExit, match="no longer holds"):
        modes.sleep_deck(modes.kit.corner("tt"), tmp_path)
