import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.wake import held_levels, settled_mean, tone_fit, tone_recovery  # noqa: E402

F = 200e3
A = 0.14
T = np.arange(0, 20e-6, 2e-9)
HOLD = (2e-6, 6e-6)
FALL = 8e-6
# the band of 0.5 dB, as a share of the amplitude
BAND = 1 - 10 ** (-0.5 / 20)


def tone(t=T, amplitude=A, phase=0.3, offset=0.01):
    return offset + amplitude * np.sin(2 * np.pi * F * t + phase)


def after_fall(wave, replaced):
    return np.where(T < FALL, wave, replaced)


def test_fit_known_tone():
    offset, cosine, sine = tone_fit(T, tone(), F, HOLD)
    assert offset == pytest.approx(0.01, abs=1e-6)
    assert np.hypot(cosine, sine) == pytest.approx(A, rel=1e-4)
    # sin(x + 0.3) = sin 0.3 cos x + cos 0.3 sin x
    assert cosine == pytest.approx(A * np.sin(0.3), rel=1e-4)
    assert sine == pytest.approx(A * np.cos(0.3), rel=1e-4)


def test_fit_needs_a_tone():
    with pytest.raises(MeasureError, match="no tone"):
        tone_fit(T, 1e-3 * np.random.default_rng(1).standard_normal(T.size), F, HOLD)


def test_fit_window_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        tone_fit(T, tone(), F, (18e-6, 22e-6))


def test_offset_decay_recovers_at_known_time():
    # an offset of a whole amplitude decaying with 0.4 us enters the band at 0.4 us ln(1/band)
    tau = 0.4e-6
    wave = after_fall(tone(), tone() + A * np.exp(-(T - FALL) / tau))
    time, amplitude = tone_recovery(T, wave, F, HOLD, FALL, 0.5)
    assert amplitude == pytest.approx(A, rel=1e-4)
    assert time == pytest.approx(tau * np.log(1 / BAND), rel=0.01)


def test_offset_decay_of_either_sign():
    tau = 0.4e-6
    rising, falling = (after_fall(tone(), tone() + sign * A * np.exp(-(T - FALL) / tau)) for sign in (1, -1))
    assert tone_recovery(T, rising, F, HOLD, FALL, 0.5)[0] == pytest.approx(
        tone_recovery(T, falling, F, HOLD, FALL, 0.5)[0], rel=0.01)


def test_gain_step_recovers_at_known_time():
    # 0.8 of the gain until the first crest of the tone from 0.3 cycles after the fall, then the held gain
    crest = (np.ceil((FALL * F + 0.3) - 0.3 / (2 * np.pi)) + 0.25 - 0.3 / (2 * np.pi)) / F
    wave = np.where(T < FALL, tone(), np.where(T < crest, 0.8 * tone(offset=0) + 0.01, tone()))
    time, _ = tone_recovery(T, wave, F, HOLD, FALL, 0.5)
    assert time == pytest.approx(crest - FALL, abs=5e-9)


def test_band_is_half_a_decibel():
    inside = after_fall(tone(), 10 ** (-0.45 / 20) * tone(offset=0) + 0.01)
    assert tone_recovery(T, inside, F, HOLD, FALL, 0.5)[0] == pytest.approx(0, abs=5e-9)
    outside = after_fall(tone(), 10 ** (-0.6 / 20) * tone(offset=0) + 0.01)
    with pytest.raises(MeasureError):
        tone_recovery(T, outside, F, HOLD, FALL, 0.5)


def test_phase_must_come_back():
    shifted = after_fall(tone(), tone(phase=0.3 + np.radians(10)))
    with pytest.raises(MeasureError):
        tone_recovery(T, shifted, F, HOLD, FALL, 0.5)


def test_recovery_at_the_end_of_the_record_fails():
    late = after_fall(tone(), np.where(T < T[-1] - 2e-6, 0.0, tone()))
    with pytest.raises(MeasureError, match="too soon"):
        tone_recovery(T, late, F, HOLD, FALL, 0.5)


def test_missing_samples_fail():
    wave = tone()
    wave[5000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        tone_recovery(T, wave, F, HOLD, FALL, 0.5)
    with pytest.raises(MeasureError, match="points against"):
        tone_recovery(T, tone()[:-10], F, HOLD, FALL, 0.5)


def test_held_levels():
    levels = held_levels(T, {"a": 0.4 + 0.05 * np.sin(2 * np.pi * F * T), "b": np.full(T.size, 0.6)}, (2e-6, 7e-6))
    assert levels["a"] == pytest.approx(0.4, abs=1e-5)
    assert levels["b"] == pytest.approx(0.6)


def test_settled_current():
    # 5 uA decaying with 0.2 us onto 0.3 uA
    current = 0.3e-6 + 5e-6 * np.exp(-T / 0.2e-6)
    assert settled_mean(T, current, (3e-6, 4e-6), 20e-9, 0.05) == pytest.approx(0.3e-6, rel=1e-3)


def test_unsettled_current_fails():
    current = 0.3e-6 + 5e-6 * np.exp(-T / 0.2e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settled_mean(T, current, (0.5e-6, 1.5e-6), 20e-9, 0.05)


def test_slow_ramp_fails_in_either_direction():
    for sign in (1, -1):
        current = 1e-6 + sign * 0.2e-6 * T / 1e-6
        with pytest.raises(MeasureError, match="not settled"):
            settled_mean(T, current, (3e-6, 4e-6), 20e-9, 0.05)


def test_average_window_outside_record():
    with pytest.raises(MeasureError, match="outside the record"):
        settled_mean(T, np.ones(T.size), (19e-6, 21e-6), 20e-9)
