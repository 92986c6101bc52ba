import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, attenuation_db, crossings, cutoff, integrated_noise, sample, worst_error_pct  # noqa: E402

F = np.logspace(3, 7, 4 * 50 + 1)


def butterworth(f, fc=1e6, gain=1.0):
    s = 1j * f / fc
    return gain / ((s + 1) * (s * s + s + 1))


def test_butterworth_cutoff():
    assert cutoff(F, butterworth(F)) / 1e6 == pytest.approx(1.000, abs=0.001)
    assert cutoff(F, butterworth(F, 1.05e6)) / 1e6 == pytest.approx(1.050, abs=0.001)


def test_cutoff_ignores_passband_gain():
    assert cutoff(F, butterworth(F, gain=0.5)) / 1e6 == pytest.approx(1.000, abs=0.001)
    assert cutoff(F, butterworth(F, gain=-2.0)) / 1e6 == pytest.approx(1.000, abs=0.001)


def test_single_pole_cutoff():
    assert cutoff(F, 1 / (1 + 1j * F / 2e5)) == pytest.approx(2e5, rel=0.001)


def test_butterworth_attenuation():
    # 10 log10(1 + 4^6)
    assert attenuation_db(F, butterworth(F), 4e6) == pytest.approx(36.12, abs=0.02)
    assert attenuation_db(F, butterworth(F, gain=3.0), 4e6) == pytest.approx(36.12, abs=0.02)
    assert attenuation_db(F, butterworth(F, 1.05e6), 4e6) == pytest.approx(34.86, abs=0.02)


def test_attenuation_sign():
    # a rising response gives a negative attenuation, not its magnitude
    assert attenuation_db(F, 1 + 1j * F / 1e6, 4e6) == pytest.approx(-12.30, abs=0.02)


def test_response_never_falls():
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(F[F < 5e5], butterworth(F)[F < 5e5])


def test_sweep_starts_too_high():
    high = F[F > 1e5]
    with pytest.raises(MeasureError, match="no passband"):
        cutoff(high, butterworth(high))
    with pytest.raises(MeasureError, match="no passband"):
        attenuation_db(high, butterworth(high), 2e6)


def test_attenuation_outside_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        attenuation_db(F[F < 3e6], butterworth(F)[F < 3e6], 4e6)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "unsorted"])
def test_garbled_response(garble):
    f, h = F.copy(), butterworth(F)
    if garble == "nan":
        h[40] = np.nan
    elif garble == "short":
        h = h[:-1]
    elif garble == "zero":
        h[100] = 0
    else:
        f[[10, 11]] = f[[11, 10]]
    with pytest.raises(MeasureError):
        cutoff(f, h)
    with pytest.raises(MeasureError):
        attenuation_db(f, h, 4e6)


NOISE_F = np.logspace(4, 6, 2 * 20 + 1)


def test_white_noise():
    density = np.full(NOISE_F.shape, 100e-9)
    assert integrated_noise(NOISE_F, density, 1e4, 1e6) == pytest.approx(100e-9 * np.sqrt(990e3), rel=1e-6)


def test_flicker_noise():
    # 1 uV/rtHz at 10 kHz falling as 1/f in power: rms = 1e-6 * sqrt(1e4 * ln 100)
    density = 1e-6 * np.sqrt(1e4 / NOISE_F)
    assert integrated_noise(NOISE_F, density, 1e4, 1e6) == pytest.approx(1e-6 * np.sqrt(1e4 * np.log(100)), rel=1e-6)


def test_noise_band_inside_sweep():
    f = np.logspace(3, 7, 41)
    density = 50e-9 * np.sqrt(1 + f / 1e5)
    exact = 50e-9 * np.sqrt((1e6 - 1e4) + (1e6**2 - 1e4**2) / 2e5)
    assert integrated_noise(f, density, 1e4, 1e6) == pytest.approx(exact, rel=0.01)


def test_noise_band_not_covered():
    density = np.full(NOISE_F.shape, 100e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(NOISE_F[1:], density[1:], 1e4, 1e6)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(NOISE_F[:-1], density[:-1], 1e4, 1e6)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "empty band"])
def test_garbled_noise(garble):
    density = np.full(NOISE_F.shape, 100e-9)
    low, high = 1e4, 1e6
    if garble == "nan":
        density[5] = np.nan
    elif garble == "negative":
        density[5] = -1e-9
    elif garble == "short":
        density = density[:-1]
    else:
        low, high = high, low
    with pytest.raises(MeasureError):
        integrated_noise(NOISE_F, density, low, high)


T = np.linspace(0, 100e-9, 1001)


def ramp(start, end, when, edge=0.5e-9):
    return np.interp(T, [0, when, when + edge, T[-1]], [start, start, end, end])


def test_crossings_and_sample():
    wave = ramp(0, 1, 20e-9, 10e-9) - ramp(0, 1, 70e-9, 10e-9)
    assert crossings(T, wave, 0.5, 1) == pytest.approx([25e-9], abs=1e-13)
    assert crossings(T, wave, 0.5, -1) == pytest.approx([75e-9], abs=1e-13)
    assert sample(T, wave, [25e-9, 50e-9]) == pytest.approx([0.5, 1.0])
    with pytest.raises(MeasureError, match="outside the record"):
        sample(T, wave, [150e-9])
    with pytest.raises(MeasureError, match="direction"):
        crossings(T, wave, 0.5, 0)


def test_worst_error_both_orders():
    assert worst_error_pct([(1.9, 2.0), (1.02, 1.0)]) == (pytest.approx(5.0), 0)
    assert worst_error_pct([(1.02, 1.0), (1.9, 2.0)]) == (pytest.approx(5.0), 1)
    # above and below the target count alike
    assert worst_error_pct([(2.2, 2.0), (0.95, 1.0)]) == (pytest.approx(10.0), 0)
    assert worst_error_pct([(0.95, 1.0), (2.05, 2.0)])[0] == pytest.approx(5.0)


def test_worst_error_against_own_target():
    # a value read against the other pair's target would give 49% or 100%
    assert worst_error_pct([(1.98e6, 2e6), (1.01e6, 1e6)])[0] == pytest.approx(1.0)


@pytest.mark.parametrize("pairs, message", [
    ([], "no values"),
    ([(1.0,)], "not a \\(value, target\\) pair"),
    ([(1.0, 0.0)], "target 0: must be a positive"),
    ([(float("nan"), 1.0)], "value 0: must be a positive"),
    ([(1.0, 1.0), ("garbled", 1.0)], "value 1: 'garbled' is not a number"),
])
def test_worst_error_bad_input(pairs, message):
    with pytest.raises(MeasureError, match=message):
        worst_error_pct(pairs)
