import numpy as np
from scipy.interpolate import CubicSpline

from .checks import MeasureError, ascending, finite, positive

POINTS_PER_CYCLE = 128
LEAST_CYCLES = 2

# raw samples per cycle of the highest harmonic asked, at the widest time step in the window
LEAST_SAMPLES = 8

# the fundamental must carry at least this share of the record's AC rms to count as present
PRESENT = 0.01

# spurs under this level are interpolation noise, not a measurement
FLOOR_DBC = -160.0


def _record(t, waves, f0, count, cycles):
    t = ascending(t, "time", least=4)
    checked = []
    for name, v in waves.items():
        v = finite(v, name)
        if v.size != t.size:
            raise MeasureError(f"{name}: {v.size} points against {t.size} time points")
        checked.append(v)
    f0 = positive(f0, "f0")
    if count != int(count) or count < 1:
        raise MeasureError(f"harmonic count must be a whole number from 1, got {count!r}")
    count = int(count)

    available = int(np.floor((t[-1] - t[0]) * f0 + 1e-6))
    if cycles is None:
        cycles = available
    elif cycles != int(cycles):
        raise MeasureError(f"cycles must be a whole number, got {cycles!r}")
    cycles = int(cycles)
    if cycles < LEAST_CYCLES:
        raise MeasureError(f"record spans {(t[-1] - t[0]) * f0:.3g} cycles of {f0:g} Hz, "
                           f"need at least {LEAST_CYCLES}")
    if cycles > available:
        raise MeasureError(f"asked for {cycles} cycles of {f0:g} Hz, the record holds {available}")

    span = cycles / f0
    begin = max(t[-1] - span, t[0])
    first = max(int(np.searchsorted(t, begin)) - 2, 0)
    widest = np.max(np.diff(t[first:]))
    if widest > 1 / (LEAST_SAMPLES * count * f0):
        raise MeasureError(f"time step up to {widest:.3g} s in the last {cycles} cycles, too coarse for "
                           f"harmonic {count} of {f0:g} Hz (limit the step to {1 / (LEAST_SAMPLES * count * f0):.3g} s)")

    points = cycles * POINTS_PER_CYCLE * count
    grid = t[-1] - span + span * np.arange(points) / points
    resampled = [CubicSpline(t[first:], v[first:])(grid) for v in checked]
    return resampled, grid[0], cycles


def _phasors(samples, start, f0, count, cycles, name):
    """Peak phasors of harmonics 1..count, phase referred to t = 0 for a cosine."""
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    orders = np.arange(1, count + 1)
    phasors = spectrum[orders * cycles] * np.exp(-2j * np.pi * orders * f0 * start)

    ac_rms = np.std(samples)
    if ac_rms == 0 or abs(phasors[0]) / np.sqrt(2) < PRESENT * ac_rms:
        share = abs(phasors[0]) / np.sqrt(2) / ac_rms if ac_rms else 0.0
        raise MeasureError(f"{name}: no tone at {f0:g} Hz (fundamental holds {share:.2g} of the AC rms)")
    return phasors


def phasors(t, v, f0, count=5, cycles=None):
    """Complex peak phasors of harmonics 1..count of v over the last whole cycles of f0."""
    (samples,), start, cycles = _record(t, {"wave": v}, f0, count, cycles)
    return _phasors(samples, start, f0, count, cycles, "wave")


def harmonics(t, v, f0, count=5, cycles=None):
    """Peak amplitudes of harmonics 1..count (index 0 is the fundamental)."""
    return np.abs(phasors(t, v, f0, count, cycles))


def amplitude(t, v, f0, cycles=None):
    return float(harmonics(t, v, f0, 1, cycles)[0])


def hd3_dbc(t, v, f0, cycles=None):
    first, _, third = harmonics(t, v, f0, 3, cycles)
    level = 20 * np.log10(third / first) if third > 0 else -np.inf
    if level < FLOOR_DBC:
        raise MeasureError(f"third harmonic of {f0:g} Hz is below {FLOOR_DBC:g} dBc, under the numerical floor")
    return float(level)


def gain_db(t, vin, vout, f0, cycles=None):
    (inside, outside), start, cycles = _record(t, {"vin": vin, "vout": vout}, f0, 1, cycles)
    source = _phasors(inside, start, f0, 1, cycles, "vin")[0]
    output = _phasors(outside, start, f0, 1, cycles, "vout")[0]
    return float(20 * np.log10(abs(output) / abs(source)))
