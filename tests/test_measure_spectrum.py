import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, amplitude, gain_db, harmonics, hd3_dbc  # noqa: E402

F0 = 1e6


def uniform(cycles=10, step=1e-9):
    return np.arange(0, cycles / F0 + step / 2, step)


def ngspice_like(cycles=10, seed=7):
    """Steps that wander between 0.1 and 2 ns, with bursts of 10 ps steps as at source breakpoints."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.1e-9, 2e-9, int(cycles / F0 / 1e-9))
    steps[rng.integers(0, steps.size, 40)] = 10e-12
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= cycles / F0]


def tone(t, peak, phase=0.0, third=None, offset=0.0):
    v = offset + peak * np.cos(2 * np.pi * F0 * t + phase)
    if third is not None:
        v += peak * 10 ** (third / 20) * np.cos(6 * np.pi * F0 * t + 0.7)
    return v


def db(ratio):
    return 20 * np.log10(ratio)


@pytest.mark.parametrize("times", [uniform, ngspice_like])
def test_pure_tone(times):
    t = times()
    assert db(amplitude(t, tone(t, 0.37), F0) / 0.37) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("level", [-40, -60])
@pytest.mark.parametrize("times", [uniform, ngspice_like])
def test_third_harmonic(level, times):
    t = times()
    assert hd3_dbc(t, tone(t, 0.25, third=level), F0) == pytest.approx(level, abs=0.1)


def test_harmonic_order():
    t = uniform()
    v = tone(t, 1.0) + 0.1 * np.sin(4 * np.pi * F0 * t) + 0.02 * np.cos(10 * np.pi * F0 * t)
    assert np.allclose(harmonics(t, v, F0), [1.0, 0.1, 0.0, 0.0, 0.02], atol=1e-6)


def test_phase_shift():
    t = ngspice_like()
    assert amplitude(t, tone(t, 0.5, phase=1.1), F0) == pytest.approx(0.5, rel=1e-3)
    assert gain_db(t, tone(t, 0.4), tone(t, 0.2, phase=-np.pi / 3), F0) == pytest.approx(-6.02, abs=0.01)


def test_half_gain():
    t = ngspice_like()
    vin = tone(t, 0.3, third=-50)
    assert gain_db(t, vin, 0.5 * vin, F0) == pytest.approx(-6.0206, abs=0.01)
    assert gain_db(t, 0.5 * vin, vin, F0) == pytest.approx(6.0206, abs=0.01)


def test_dc_offset():
    t = ngspice_like()
    v = tone(t, 0.2, third=-40)
    assert amplitude(t, v + 0.6, F0) == pytest.approx(amplitude(t, v, F0), rel=1e-6)
    assert hd3_dbc(t, v + 0.6, F0) == pytest.approx(hd3_dbc(t, v, F0), abs=1e-3)
    assert gain_db(t, v + 0.6, v / 2 + 0.3, F0) == pytest.approx(-6.0206, abs=0.01)


def test_start_up_ignored():
    t = uniform(cycles=12)
    v = tone(t, 0.2) * (1 - np.exp(-t / 0.3e-6))
    assert amplitude(t, v, F0, cycles=4) == pytest.approx(0.2, rel=1e-4)
    assert amplitude(t, v, F0) < 0.2 * 0.99


def test_short_record():
    t = uniform(cycles=1.9)
    with pytest.raises(MeasureError, match="at least 2"):
        amplitude(t, tone(t, 0.2), F0)
    t = uniform(cycles=5)
    with pytest.raises(MeasureError, match="holds 5"):
        amplitude(t, tone(t, 0.2), F0, cycles=6)


def test_nan():
    t = uniform()
    v = tone(t, 0.2)
    v[500] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        amplitude(t, v, F0)
    with pytest.raises(MeasureError, match="non-finite"):
        gain_db(t, tone(t, 0.2), v, F0)


def test_tone_missing():
    t = uniform()
    with pytest.raises(MeasureError, match="no tone"):
        amplitude(t, np.cos(4 * np.pi * F0 * t), F0)
    with pytest.raises(MeasureError, match="no tone"):
        gain_db(t, tone(t, 0.2), np.zeros_like(t), F0)


def test_coarse_steps():
    t = uniform(step=50e-9)
    with pytest.raises(MeasureError, match="too coarse"):
        hd3_dbc(t, tone(t, 0.2, third=-40), F0)


def test_mismatched_lengths():
    t = uniform()
    with pytest.raises(MeasureError, match="points against"):
        amplitude(t, tone(t, 0.2)[:-1], F0)
