import numpy as np

from .checks import MeasureError, ascending, finite, positive
from .settle import settle_time

# uniform samples a cycle for the fit of the held tone
POINTS_PER_CYCLE = 256

# the fit needs this share of a cycle, and a fitted tone this share of the record's rms
LEAST_CYCLES = 0.25
PRESENT = 0.5


def _window(t, window, what):
    first, last = (float(value) for value in window)
    if not t[0] <= first < last <= t[-1]:
        raise MeasureError(f"{what} window {first:g} s to {last:g} s lies outside the record "
                           f"({t[0]:g} s to {t[-1]:g} s) or is empty")
    return first, last


def _checked(t, wave, name):
    wave = finite(wave, name)
    if wave.size != t.size:
        raise MeasureError(f"{name}: {wave.size} points against {t.size} time points")
    return wave


def tone_fit(t, wave, frequency, window):
    """(offset, cosine, sine) peak terms of the tone at `frequency` in `wave` over `window`,
    by least squares on a uniform grid, phase referred to t = 0."""
    t = ascending(t, "time")
    wave = _checked(t, wave, "wave")
    frequency = positive(frequency, "frequency")
    first, last = _window(t, window, "fit")
    cycles = (last - first) * frequency
    if cycles < LEAST_CYCLES:
        raise MeasureError(f"fit window holds {cycles:.3g} cycles of {frequency:g} Hz, "
                           f"need at least {LEAST_CYCLES}")
    inside = np.count_nonzero((t >= first) & (t <= last))
    if inside < 8:
        raise MeasureError(f"only {inside} time point(s) in the fit window")

    grid = np.linspace(first, last, max(int(np.ceil(cycles * POINTS_PER_CYCLE)), 64))
    samples = np.interp(grid, t, wave)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    terms, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    offset, cosine, sine = (float(term) for term in terms)

    fitted = basis @ terms
    rms = np.sqrt(np.mean((samples - np.mean(samples)) ** 2))
    if rms == 0 or np.hypot(cosine, sine) / np.sqrt(2) < PRESENT * rms:
        raise MeasureError(f"no tone at {frequency:g} Hz in the fit window: it carries under "
                           f"{PRESENT:.0%} of the window's rms")
    if np.sqrt(np.mean((samples - fitted) ** 2)) > PRESENT * rms:
        raise MeasureError("the fit window holds more than the tone and an offset")
    return offset, cosine, sine


def tone_recovery(t, wave, frequency, held_window, start, band_db):
    """(time from start, held amplitude) at which `wave` comes back to the tone held in
    `held_window` and stays there to the end of the record.

    The held tone is continued in time, and the wave must stay within 1 - 10^(-band_db/20) of its
    amplitude around it, which bounds its gain within band_db of the held gain and its phase
    within as much. The record must run on for half a cycle beyond the recovery, so that a crest
    of either sign shows a gain that is still wrong.
    """
    t = ascending(t, "time")
    wave = _checked(t, wave, "wave")
    band_db = positive(band_db, "band")
    offset, cosine, sine = tone_fit(t, wave, frequency, held_window)
    if float(start) < float(held_window[1]):
        raise MeasureError(f"recovery starts at {float(start):g} s, inside the held window")

    phase = 2 * np.pi * frequency * t
    error = wave - (offset + cosine * np.cos(phase) + sine * np.sin(phase))
    amplitude = float(np.hypot(cosine, sine))
    tolerance = (1 - 10 ** (-band_db / 20)) * amplitude
    time, _ = settle_time(t, {"tone": error}, tolerance, start, final={"tone": 0.0})
    if t[-1] - (float(start) + time) < 0.5 / frequency:
        raise MeasureError(f"the record ends {(t[-1] - float(start) - time) * 1e6:.3g} us after the tone "
                           f"recovers, too soon to tell that it stays")
    return time, amplitude


def _mean(t, wave, low, high):
    inside = (t > low) & (t < high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two time points from {low:g} s to {high:g} s")
    times = np.concatenate(([low], t[inside], [high]))
    values = np.concatenate(([np.interp(low, t, wave)], wave[inside], [np.interp(high, t, wave)]))
    return float(np.trapezoid(values, times) / (high - low))


def held_levels(t, waves, window):
    """Time average of each wave over `window`."""
    t = ascending(t, "time")
    first, last = _window(t, window, "hold")
    if not waves:
        raise MeasureError("no waves given")
    return {name: _mean(t, _checked(t, wave, name), first, last) for name, wave in waves.items()}


def settled_mean(t, wave, window, tolerance, relative=0.0):
    """Time average of `wave` over `window`, which must have settled: the averages of the two
    halves may differ by at most tolerance or `relative` of the whole average, the larger."""
    t = ascending(t, "time")
    wave = _checked(t, wave, "wave")
    tolerance = positive(tolerance, "tolerance")
    first, last = _window(t, window, "average")
    middle = (first + last) / 2
    whole, early, late = (_mean(t, wave, low, high) for low, high in ((first, last), (first, middle), (middle, last)))
    allowed = max(tolerance, float(relative) * abs(whole))
    if abs(late - early) > allowed:
        raise MeasureError(f"not settled: the halves of the window average {early:.4g} and {late:.4g}, "
                           f"{abs(late - early):.3g} apart against {allowed:.3g}")
    return whole
