import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, least, phase_margin  # noqa: E402

F = np.logspace(0, 9, 9 * 40 + 1)


def poles(gain, *corners):
    loop = np.full(F.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * F / corner
    return loop


def test_single_pole():
    margin, unity = phase_margin(F, poles(1e3, 1e3))
    assert margin == pytest.approx(90, abs=1)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_two_poles():
    gain, first, second = 1e4, 1e3, 1e7
    # |T| = 1 is a quadratic in f squared
    a, b = first**2, second**2
    square = np.roots([1 / (a * b), 1 / a + 1 / b, 1 - gain**2]).max()
    unity = np.sqrt(square)
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))

    margin, found = phase_margin(F, poles(gain, first, second))
    assert expected == pytest.approx(51.83, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(unity, rel=0.005)


def test_unstable_loop_keeps_sign():
    # three poles at 1 MHz with a gain of 27 cross unity where each pole gives 60.5 degrees
    margin, unity = phase_margin(F, poles(27, 1e6, 1e6, 1e6))
    assert unity == pytest.approx(1e6 * np.sqrt(27 ** (2 / 3) - 1), rel=0.005)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(8))), abs=0.2)
    assert margin < 0


def test_flipped_sign():
    with pytest.raises(MeasureError, match="not positive real"):
        phase_margin(F, -poles(1e3, 1e3))


def test_never_reaches_unity():
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(F[F < 1e5], poles(1e3, 1e3)[F < 1e5])


def test_below_unity_at_start():
    with pytest.raises(MeasureError, match="not above 1"):
        phase_margin(F, poles(0.8, 1e3))


def test_nan():
    loop = poles(1e3, 1e3)
    loop[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        phase_margin(F, loop)


def test_least_both_orders():
    assert least({"common": 47.0, "differential": 63.5}) == ("common", 47.0)
    assert least({"differential": 63.5, "common": 47.0}) == ("common", 47.0)
    assert least({"common": 63.5, "differential": 47.0}) == ("differential", 47.0)


def test_least_bad_input():
    with pytest.raises(MeasureError, match="no loop"):
        least({})
    with pytest.raises(MeasureError, match="common"):
        least({"common": float("nan"), "differential": 63.5})
