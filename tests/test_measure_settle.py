import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, settle_time  # noqa: E402

TAU = 100e-9
STEP = 0.6
TOLERANCE = 1e-3
T = np.arange(0, 4e-6, 1e-9)


def rise(tau=TAU, delay=0.0, step=STEP):
    return np.where(T < delay, 0.0, step * (1 - np.exp(-(T - delay) / tau)))


def test_exponential():
    expected = TAU * np.log(STEP / TOLERANCE)
    time, name = settle_time(T, {"out": rise()}, TOLERANCE)
    assert name == "out"
    assert time == pytest.approx(expected, rel=0.01)


def test_start_and_final():
    expected = TAU * np.log(STEP / TOLERANCE)
    time, _ = settle_time(T, {"out": 0.2 + rise(delay=300e-9)}, TOLERANCE, start=300e-9, final={"out": 0.8})
    assert time == pytest.approx(expected, rel=0.01)


def test_two_waves_both_orders():
    fast, slow = rise(tau=TAU), rise(tau=2 * TAU, step=-STEP)
    expected = 2 * TAU * np.log(STEP / TOLERANCE)
    for waves in ({"fast": fast, "slow": slow}, {"slow": slow, "fast": fast}):
        time, name = settle_time(T, waves, TOLERANCE)
        assert name == "slow"
        assert time == pytest.approx(expected, rel=0.01)


def test_late_excursion():
    # a 5 mV pulse from 2.00 to 2.05 us with 10 ns edges leaves the band until 2.048 us
    bump = np.interp(T, [2.0e-6, 2.01e-6, 2.04e-6, 2.05e-6], [0, 5e-3, 5e-3, 0], left=0, right=0)
    time, _ = settle_time(T, {"out": rise() + bump}, TOLERANCE)
    assert time == pytest.approx(2.048e-6, abs=1e-9)


def test_ramp():
    with pytest.raises(MeasureError, match="still moving"):
        settle_time(T, {"out": 0.3 * T / T[-1]}, TOLERANCE)


def test_wrong_final():
    with pytest.raises(MeasureError, match="outside the band"):
        settle_time(T, {"out": rise()}, TOLERANCE, final={"out": 0.5})


def test_start_after_record():
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(T, {"out": rise()}, TOLERANCE, start=5e-6)


def test_bad_waves():
    wave = rise()
    wave[10] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        settle_time(T, {"out": wave}, TOLERANCE)
    with pytest.raises(MeasureError, match="points against"):
        settle_time(T, {"out": rise()[:-5]}, TOLERANCE)
    with pytest.raises(MeasureError, match="no waves"):
        settle_time(T, {}, TOLERANCE)
