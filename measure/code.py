from collections.abc import Mapping

import numpy as np

from .checks import MeasureError, ascending, finite, positive

BITS = ("code4", "code3", "code2", "code1", "code0")
LOW = 0.3
HIGH = 0.7


def _crossing(t, wave, index, level):
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + share * (t[index + 1] - t[index])


def _check_rail(t, wave, vdd, settle, name):
    """Fail where the wave stays between LOW and HIGH of vdd for longer than settle."""
    low, high = LOW * vdd, HIGH * vdd
    middle = (wave > low) & (wave < high)
    if not middle.any():
        return
    steps = np.diff(middle.astype(int))
    firsts = np.flatnonzero(steps == 1) + 1
    lasts = np.flatnonzero(steps == -1)
    if middle[0]:
        firsts = np.r_[0, firsts]
    if middle[-1]:
        lasts = np.r_[lasts, t.size - 1]

    for first, last in zip(firsts, lasts):
        if first == 0:
            enter = t[0]
        else:
            enter = _crossing(t, wave, first - 1, low if wave[first - 1] <= low else high)
        if last == t.size - 1:
            leave = t[-1]
        else:
            leave = _crossing(t, wave, last, low if wave[last + 1] <= low else high)
        if leave - enter > settle:
            raise MeasureError(f"{name}: between {LOW:g} and {HIGH:g} of vdd from {enter:.4g} s to {leave:.4g} s, "
                               f"longer than {settle:.3g} s (a line stuck mid-rail)")


def _wave(t, wave, vdd, settle, name):
    wave = finite(wave, name)
    if wave.size != t.size:
        raise MeasureError(f"{name}: {wave.size} points against {t.size} time points")
    _check_rail(t, wave, vdd, settle, name)
    return wave


def decode(t, bits, vdd, settle=5e-9):
    """Integer codes over time from the five bit waves, msb first (code4 to code0)."""
    t = ascending(t, "time")
    vdd = positive(vdd, "vdd")
    settle = positive(settle, "settle")
    if isinstance(bits, Mapping):
        raise MeasureError("bits must be a sequence of five waves, msb first, not a mapping")
    bits = list(bits)
    if len(bits) != len(BITS):
        raise MeasureError(f"need {len(BITS)} bit waves ({', '.join(BITS)}), got {len(bits)}")

    codes = np.zeros(t.size, dtype=int)
    for name, wave in zip(BITS, bits):
        codes = 2 * codes + (_wave(t, wave, vdd, settle, name) > vdd / 2)
    return codes


def held(t, bits, done, vdd, settle=5e-9):
    """(final code, code_held, t_done) of a search that ends by raising done.

    code_held is 1 when done rises exactly once, stays high to the end, and the code stays
    at its final value from settle after the rise. t_done is the first rise, or nan without one.
    """
    codes = decode(t, bits, vdd, settle)
    t = ascending(t, "time")
    vdd = positive(vdd, "vdd")
    done = _wave(t, done, vdd, settle, "done")
    final = int(codes[-1])

    high = done > vdd / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    if not rises.size:
        return final, 0, float("nan")
    t_done = float(_crossing(t, done, int(rises[0]), vdd / 2))

    if t[-1] < t_done + 2 * settle:
        raise MeasureError(f"record ends {t[-1] - t_done:.3g} s after done rises, "
                           f"too soon to tell whether the code holds")

    # the last bit is written on the clock edge that raises done, so it may cross a little after done
    steady = t >= t_done + settle
    code_held = rises.size == 1 and high[rises[0] + 1:].all() and np.all(codes[steady] == final)
    return final, int(code_held), t_done
