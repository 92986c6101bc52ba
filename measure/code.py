from collections.abc import Mapping

import numpy as np

from .checks import MeasureError, ascending, finite, positive
from .wave import crossings

BITS = ("code4", "code3", "code2", "code1", "code0")

# a logic line sits at a rail when it is within this share of vdd from it
RAIL = 0.1


def _check_rail(t, wave, vdd, settle, name):
    """Fail where the wave stays off both rails for longer than settle."""
    low, high = RAIL * vdd, (1 - RAIL) * vdd
    # the same comparisons as crossings(), so each entry and exit of the band has exactly one crossing
    middle = (wave > low) & ~(wave > high)
    if not middle.any():
        return
    edges = np.sort(np.concatenate([crossings(t, wave, level, direction)
                                    for level in (low, high) for direction in (1, -1)]))
    steps = np.diff(middle.astype(int))
    firsts = np.flatnonzero(steps == 1) + 1
    lasts = np.flatnonzero(steps == -1)
    if middle[0]:
        firsts = np.r_[0, firsts]
    if middle[-1]:
        lasts = np.r_[lasts, t.size - 1]

    for first, last in zip(firsts, lasts):
        enter = t[0] if first == 0 else edges[np.searchsorted(edges, t[first], side="right") - 1]
        leave = t[-1] if last == t.size - 1 else edges[np.searchsorted(edges, t[last], side="left")]
        if leave - enter > settle:
            raise MeasureError(f"{name} is not at a rail from {enter:.4g} s to {leave:.4g} s, longer than "
                               f"{settle:.3g} s (a line stuck mid-rail)")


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
        raise MeasureError(f"need five bit waves ({', '.join(BITS)}), got {len(bits)}")

    codes = np.zeros(t.size, dtype=int)
    for name, wave in zip(BITS, bits):
        codes = 2 * codes + (_wave(t, wave, vdd, settle, name) > vdd / 2)
    return codes


def held(t, bits, done, vdd, settle=5e-9, strict=False):
    """(final code, code_held, t_done) of a search that ends by raising done.

    code_held is 1 when done rises exactly once, stays high to the end, and the code stays
    at its final value from settle after the rise. t_done is the first rise, or nan without one.
    With strict, a code that is not held raises MeasureError, which says why.
    """
    codes = decode(t, bits, vdd, settle)
    t = ascending(t, "time")
    vdd = positive(vdd, "vdd")
    done = _wave(t, done, vdd, settle, "done")
    final = int(codes[-1])

    rises = crossings(t, done, vdd / 2, 1)
    if not rises.size:
        if strict:
            raise MeasureError("done never rises")
        return final, 0, float("nan")
    t_done = float(rises[0])

    if t[-1] < t_done + 2 * settle:
        raise MeasureError(f"record ends {t[-1] - t_done:.3g} s after done rises, "
                           f"too soon to tell whether the code holds")

    falls = crossings(t, done, vdd / 2, -1)
    falls = falls[falls > t_done]
    if falls.size and strict:
        raise MeasureError(f"done rises {rises.size} time(s) and falls {falls.size} time(s) after its first rise, "
                           f"so it does not hold")

    # the last bit is written on the clock edge that raises done, so it may cross a little after done
    steady = t >= t_done + settle
    late = codes[steady]
    moves = np.flatnonzero(np.diff(late) != 0) + 1
    if moves.size and strict:
        index = int(moves[0])
        changed = int(late[index] ^ late[index - 1]).bit_length() - 1
        when = float(t[steady][index])
        raise MeasureError(f"code{changed} is not at a rail steadily after done: it changes at {when:.4g} s, "
                           f"{when - t_done:.3g} s after done")
    return final, int(not falls.size and not moves.size), t_done


def done_events(t, bits, done, vdd, settle=5e-9):
    """([(t_rise, code)], [t_fall]) of done: each rise with the code decoded settle after it.

    A rise too close to the end of the record to read its code fails.
    """
    codes = decode(t, bits, vdd, settle)
    t = ascending(t, "time")
    done = _wave(t, done, positive(vdd, "vdd"), settle, "done")
    rises = crossings(t, done, vdd / 2, 1)
    falls = crossings(t, done, vdd / 2, -1)
    events = []
    for rise in rises:
        if rise + settle > t[-1]:
            raise MeasureError(f"done rises at {rise:.4g} s, within {settle:.3g} s of the end of the record")
        events.append((float(rise), int(codes[np.searchsorted(t, rise + settle)])))
    return events, [float(fall) for fall in falls]
