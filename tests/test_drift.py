import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from drift import drift_rows, table  # noqa: E402
from measure import MeasureError  # noqa: E402

# tt: code 14 at 27 C, 13 at -40 C, 15 at 105 C; the cut-off falls 1% a code step and 2% from -40 to 105 C
CODES = {("tt", -40): 13, ("tt", 27): 14, ("tt", 105): 15}


def cutoff(temperature, code):
    return 1e6 * (1 + 0.01 * (code - 14)) * (1 - 0.02 * (temperature + 40) / 145)


CUTOFFS = {("tt", t, code): cutoff(t, code) for t in (-40, 27, 105) for code in (13, 14, 15)}


def test_drift_from_the_calibration_temperature():
    rows = {calibration: runs for _, calibration, _, runs in drift_rows(CODES, CUTOFFS)}
    assert rows[27][27][1] == pytest.approx(0)
    assert rows[27][105][1] == pytest.approx(100 * (cutoff(105, 14) / cutoff(27, 14) - 1))
    assert rows[27][105][1] < 0 < rows[27][-40][1]
    assert rows[-40][105][1] == pytest.approx(-2.0)
    assert rows[-40][105][0] == pytest.approx(cutoff(105, 13))


def test_rows_in_order_of_process_and_temperature():
    reversed_codes = dict(reversed(list(CODES.items())))
    assert [row[:3] for row in drift_rows(reversed_codes, CUTOFFS)] == [("tt", -40, 13), ("tt", 27, 14),
                                                                          ("tt", 105, 15)]


def test_missing_run_fails():
    partial = {key: value for key, value in CUTOFFS.items() if key != ("tt", 105, 13)}
    with pytest.raises(MeasureError, match="no cut-off"):
        drift_rows(CODES, partial)


def test_garbled_cutoff_fails():
    with pytest.raises(MeasureError, match="not positive"):
        drift_rows(CODES, {**CUTOFFS, ("tt", 27, 14): float("nan")})


def test_table_prints_every_cell():
    text = table(drift_rows(CODES, CUTOFFS))
    assert "| tt | -40 C | 13 | 0.9900 (+0.00) | 0.9809 (-0.92) | 0.9702 (-2.00) |" in text
    assert text.count("\n") == 4
