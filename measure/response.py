import numpy as np

from .checks import MeasureError, ascending, finite, positive

HALF_POWER_DB = 10 * np.log10(2)

# the first point of a sweep stands for the passband when it lies this far below the cut-off
PASSBAND_DECADES = 1.5


def _sweep(f, response, what):
    f = ascending(f, "frequency")
    if f[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {f[0]:g} Hz")
    response = finite(response, what, dtype=np.complex128)
    if response.size != f.size:
        raise MeasureError(f"{what} has {response.size} points against {f.size} frequencies")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError(f"{what} is zero at {f[np.flatnonzero(magnitude == 0)[0]]:g} Hz")
    return f, 20 * np.log10(magnitude)


def _at(f, gain, frequency):
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    return float(np.interp(np.log(frequency), np.log(f), gain))


def cutoff(f, response):
    """Frequency where |response| first falls 3.01 dB below its value at the lowest frequency.

    The crossing is interpolated in dB against log f. The lowest frequency must lie at least
    1.5 decades under the crossing, so that it stands for the passband.
    """
    f, gain = _sweep(f, response, "response")
    level = gain[0] - HALF_POWER_DB
    below = np.flatnonzero(gain < level)
    if not below.size:
        raise MeasureError(f"response never falls {HALF_POWER_DB:.2f} dB below its passband up to {f[-1]:g} Hz "
                           f"(least {gain.min() - gain[0]:.2f} dB)")
    after = int(below[0])
    before = after - 1
    share = (gain[before] - level) / (gain[before] - gain[after])
    crossing = float(np.exp(np.log(f[before]) + share * np.log(f[after] / f[before])))
    if crossing < f[0] * 10 ** PASSBAND_DECADES:
        raise MeasureError(f"cut-off {crossing:g} Hz is within {PASSBAND_DECADES:g} decades of the sweep's "
                           f"start at {f[0]:g} Hz, so the start is no passband")
    return crossing


def attenuation_db(f, response, frequency):
    """Passband gain (at the lowest frequency) less the gain at `frequency`, in dB; positive when attenuated."""
    f, gain = _sweep(f, response, "response")
    frequency = positive(frequency, "frequency")
    if frequency < f[0] * 10 ** PASSBAND_DECADES:
        raise MeasureError(f"{frequency:g} Hz is within {PASSBAND_DECADES:g} decades of the sweep's start "
                           f"at {f[0]:g} Hz, so the start is no passband")
    return gain[0] - _at(f, gain, frequency)


def integrated_noise(f, density, low, high):
    """rms of a noise density (unit per root Hz) from `low` to `high`.

    The power density is taken as a power law between points, which is exact for white and 1/f
    noise and needs no fine grid.
    """
    f = ascending(f, "frequency")
    if f[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {f[0]:g} Hz")
    density = finite(density, "noise density")
    if density.size != f.size:
        raise MeasureError(f"noise density has {density.size} points against {f.size} frequencies")
    if np.any(density <= 0):
        raise MeasureError(f"noise density is not positive at {f[np.flatnonzero(density <= 0)[0]]:g} Hz")
    low, high = positive(low, "low"), positive(high, "high")
    if low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    # ngspice's sweep ends can miss the decade by rounding
    slack = 1e-9
    if f[0] > low * (1 + slack) or f[-1] < high * (1 - slack):
        raise MeasureError(f"sweep {f[0]:g} to {f[-1]:g} Hz does not cover {low:g} to {high:g} Hz")

    logf, logs = np.log(f), np.log(density ** 2)
    inside = (f > low) & (f < high)
    grid = np.r_[low, f[inside], high]
    power = np.exp(np.interp(np.log(grid), logf, logs))

    f1, f2 = grid[:-1], grid[1:]
    s1, s2 = power[:-1], power[1:]
    slope = np.log(s2 / s1) / np.log(f2 / f1)
    ratio = f2 / f1
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, s1 * f1 * np.log(ratio), s1 * f1 * (ratio ** safe - 1) / safe)
    return float(np.sqrt(np.sum(pieces)))


def worst_error_pct(pairs):
    """Largest |value / target - 1| in percent over (value, target) pairs, and the index of that pair."""
    pairs = list(pairs)
    if not pairs:
        raise MeasureError("no values to compare with their targets")
    errors = []
    for index, pair in enumerate(pairs):
        try:
            value, target = pair
        except (TypeError, ValueError):
            raise MeasureError(f"pair {index}: {pair!r} is not a (value, target) pair") from None
        value, target = positive(value, f"value {index}"), positive(target, f"target {index}")
        errors.append(abs(value / target - 1) * 100)
    worst = int(np.argmax(errors))
    return errors[worst], worst
