import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, decode, done_events, held  # noqa: E402

VDD = 1.2
PERIOD = 31.25e-9
EDGE = 0.5e-9
T = np.arange(0, 400e-9, 0.05e-9)

# successive codes of the search, one per period from the first edge
TO_13 = [16, 8, 12, 14, 13]
TO_18 = [16, 24, 20, 18, 19, 18]


def line(levels, changes, edge=EDGE):
    """A wave that starts at levels[0] and ramps to levels[k] over `edge` from changes[k - 1]."""
    times, values = [0.0], [levels[0]]
    for time, before, after in zip(changes, levels, levels[1:]):
        times += [time, time + edge]
        values += [before, after]
    return np.interp(T, times, values)


def bits(codes, changes=None):
    changes = changes if changes is not None else [PERIOD * (k + 1) for k in range(len(codes) - 1)]
    return [line([VDD * (code >> bit & 1) for code in codes], changes) for bit in range(4, -1, -1)]


def done(*changes):
    levels = [VDD * (k % 2) for k in range(len(changes) + 1)]
    return line(levels, list(changes))


def last_edge(codes):
    return PERIOD * (len(codes) - 1)


@pytest.mark.parametrize("codes", [TO_13, TO_18])
def test_clean_search(codes):
    waves = bits(codes)
    middles = [PERIOD * (k + 0.5) for k in range(len(codes))]
    assert list(decode(T, waves, VDD)[np.searchsorted(T, middles)]) == codes

    # done rises on the same clock edge as the last bit, 0.2 ns ahead of it
    code, code_held, t_done = held(T, waves, done(last_edge(codes) - 0.2e-9), VDD)
    assert (code, code_held) == (codes[-1], 1)
    assert t_done == pytest.approx(last_edge(codes) - 0.2e-9 + EDGE / 2, abs=1e-12)


def test_bit_order():
    waves = bits(TO_13)
    swapped = [waves[4]] + waves[1:4] + [waves[0]]
    assert decode(T, swapped, VDD)[-1] == 0b11100
    assert decode(T, waves[::-1], VDD)[-1] == 0b10110
    assert held(T, swapped, done(last_edge(TO_13)), VDD)[0] == 28


@pytest.mark.parametrize("late", [10e-9, 175e-9])
def test_change_after_done(late):
    rise = last_edge(TO_13)
    changes = [PERIOD * (k + 1) for k in range(len(TO_13) - 1)] + [rise + late]
    assert held(T, bits(TO_13 + [12], changes), done(rise), VDD)[:2] == (12, 0)


def test_record_ends_at_done():
    with pytest.raises(MeasureError, match="too soon"):
        held(T, bits(TO_13), done(T[-1] - 2e-9), VDD)


def test_done_falls():
    rise = last_edge(TO_13)
    assert held(T, bits(TO_13), done(rise, rise + 100e-9), VDD)[:2] == (13, 0)
    code, code_held, t_done = held(T, bits(TO_13), done(rise, rise + 100e-9, rise + 200e-9), VDD)
    assert (code, code_held) == (13, 0)
    assert t_done == pytest.approx(rise + EDGE / 2, abs=1e-12)


def test_done_never_rises():
    code, code_held, t_done = held(T, bits(TO_13), done(), VDD)
    assert (code, code_held) == (13, 0)
    assert np.isnan(t_done)


def test_mid_rail():
    waves = bits(TO_13)
    for stuck, fails in ((4e-9, False), (6e-9, True)):
        waves[2] = np.where((T > 200e-9) & (T < 200e-9 + stuck), 0.5 * VDD, waves[2])
        if fails:
            with pytest.raises(MeasureError, match="code2.*mid-rail"):
                decode(T, waves, VDD)
        else:
            decode(T, waves, VDD)
    with pytest.raises(MeasureError, match="done.*mid-rail"):
        held(T, bits(TO_13), 0.5 * VDD * np.ones_like(T), VDD)


def test_bad_input():
    waves = bits(TO_13)
    with pytest.raises(MeasureError, match="five|need 5"):
        decode(T, waves[:4], VDD)
    with pytest.raises(MeasureError, match="mapping"):
        decode(T, dict(zip("abcde", waves)), VDD)
    waves[1] = waves[1].copy()
    waves[1][40] = np.nan
    with pytest.raises(MeasureError, match="code3.*non-finite"):
        decode(T, waves, VDD)


def test_band_is_ten_percent_of_vdd():
    # a line 20% of vdd off its rail is stuck, as is one at 80%; 5% off is at the rail
    for level, fails in ((0.05, False), (0.2, True), (0.8, True), (0.95, False)):
        waves = bits(TO_13)
        waves[1] = np.where((T > 100e-9) & (T < 120e-9), level * VDD, waves[1])
        if fails:
            with pytest.raises(MeasureError, match=r"code3 is not at a rail from 9.99\de-08 s to 1.2e-07 s"):
                decode(T, waves, VDD)
        else:
            decode(T, waves, VDD)


# the strict reading that the trim bench uses, on its own record
SHORT = np.linspace(0, 100e-9, 1001)


def ramp(start, end, when, edge=0.5e-9):
    return np.interp(SHORT, [0, when, when + edge, SHORT[-1]], [start, start, end, end])


def code_waves(before, after, when=60e-9):
    return [ramp(VDD * (before >> bit & 1), VDD * (after >> bit & 1), when) for bit in range(4, -1, -1)]


@pytest.mark.parametrize("code", [13, 18, 1, 30])
def test_strict_code(code):
    found = held(SHORT, code_waves(16, code), ramp(0, VDD, 60e-9), VDD, strict=True)
    assert found == (code, 1, pytest.approx(60.25e-9, abs=1e-13))


def test_strict_bit_order():
    waves = code_waves(16, 0b00011)
    assert held(SHORT, waves[::-1], ramp(0, VDD, 60e-9), VDD, strict=True)[0] == 0b11000


def test_strict_done_never_rises():
    with pytest.raises(MeasureError, match="never rises"):
        held(SHORT, code_waves(16, 13), np.zeros(SHORT.size), VDD, strict=True)


def test_strict_done_falls_again():
    done = ramp(0, VDD, 60e-9) - ramp(0, VDD, 80e-9)
    with pytest.raises(MeasureError, match="does not hold"):
        held(SHORT, code_waves(16, 13), done, VDD, strict=True)
    assert held(SHORT, code_waves(16, 13), done, VDD)[:2] == (13, 0)


def test_strict_bit_off_rail():
    waves = code_waves(16, 13)
    waves[2] = ramp(0, 0.25 * VDD, 60e-9)
    with pytest.raises(MeasureError, match="code2 is not at a rail"):
        held(SHORT, waves, ramp(0, VDD, 60e-9), VDD, strict=True)
    with pytest.raises(MeasureError, match="code2 is not at a rail"):
        held(SHORT, waves, ramp(0, VDD, 60e-9), VDD)


def test_strict_bit_moves_after_done():
    waves = code_waves(16, 13)
    waves[4] = ramp(VDD, 0, 90e-9)
    message = r"code0 is not at a rail steadily after done: it changes at 9.03e-08 s, 3e-08 s after done"
    with pytest.raises(MeasureError, match=message):
        held(SHORT, waves, ramp(0, VDD, 60e-9), VDD, strict=True)
    assert held(SHORT, waves, ramp(0, VDD, 60e-9), VDD)[:2] == (12, 0)


def test_strict_too_few_bits():
    with pytest.raises(MeasureError, match="five bit waves"):
        held(SHORT, code_waves(16, 13)[:4], ramp(0, VDD, 60e-9), VDD, strict=True)


def test_done_events_reads_each_rise_with_its_code():
    # search to 13, done at 200 ns, reset at 250 ns back to 16, second search to 18 with done at 350 ns
    changes = [31.25e-9, 62.5e-9, 93.75e-9, 125e-9, 250e-9, 281.25e-9, 300e-9, 312.5e-9, 330e-9]
    codes = [16, 8, 12, 14, 13, 16, 24, 20, 18, 18]
    events, falls = done_events(T, bits(codes, changes), done(200e-9, 250e-9, 350e-9), VDD)
    assert [round(rise * 1e9, 1) for rise, _ in events] == [200.2, 350.2]
    assert [code for _, code in events] == [13, 18]
    assert [round(fall * 1e9, 1) for fall in falls] == [250.2]


def test_done_events_without_a_rise_and_with_a_late_rise():
    events, falls = done_events(T, bits(TO_13), np.zeros(T.size), VDD)
    assert events == [] and falls == []
    with pytest.raises(MeasureError, match="within"):
        done_events(T, bits(TO_13), done(T[-1] - 2e-9), VDD)


def test_done_events_refuses_a_stuck_or_short_wave():
    with pytest.raises(MeasureError, match="not at a rail"):
        done_events(T, bits(TO_13), np.full(T.size, VDD / 2), VDD)
    with pytest.raises(MeasureError, match="points"):
        done_events(T, bits(TO_13), done(200e-9)[:-3], VDD)
