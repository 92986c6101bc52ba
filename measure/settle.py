import numpy as np

from .checks import MeasureError, ascending, finite, positive

TAIL = 0.02


def _entry(t, error, tolerance):
    """Time at which |error| last comes within tolerance, with error[-1] inside."""
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if not outside.size:
        return t[0]
    last = int(outside[-1])
    edge = np.copysign(tolerance, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return t[last] + share * (t[last + 1] - t[last])


def settle_time(t, waves, tolerance, start=0.0, final=None):
    """(time after start, name) at which the last of `waves` enters its band of +/- tolerance
    around its final value and stays there to the end of the record.

    The final value is the time average over the last 2% of the record unless `final` gives it.
    """
    t = ascending(t, "time")
    tolerance = positive(tolerance, "tolerance")
    start = float(start)
    if not waves:
        raise MeasureError("no waves given")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record ({t[0]:g} s to {t[-1]:g} s)")
    final = dict(final or {})
    unknown = set(final) - set(waves)
    if unknown:
        raise MeasureError(f"final values given for unknown waves {sorted(unknown)}")

    tail = t >= t[-1] - TAIL * (t[-1] - t[0])
    if np.count_nonzero(tail) < 2:
        raise MeasureError(f"only {np.count_nonzero(tail)} point(s) in the last {TAIL:.0%} of the record")
    after = t > start

    times = {}
    for name, wave in waves.items():
        wave = finite(wave, name)
        if wave.size != t.size:
            raise MeasureError(f"{name}: {wave.size} points against {t.size} time points")
        swing = np.ptp(wave[tail])
        if swing > tolerance:
            raise MeasureError(f"{name}: still moving by {swing:.3g} over the last {TAIL:.0%} of the record, "
                               f"more than the tolerance {tolerance:.3g}")
        value = float(final[name]) if name in final else np.trapezoid(wave[tail], t[tail]) / np.ptp(t[tail])
        if not np.isfinite(value):
            raise MeasureError(f"{name}: final value is {value!r}")
        if abs(wave[-1] - value) > tolerance:
            raise MeasureError(f"{name}: ends at {wave[-1]:.6g}, outside the band {value:.6g} +/- {tolerance:.3g}")

        # the value at start joins the samples after it
        times_after = np.concatenate(([start], t[after]))
        error = np.concatenate(([np.interp(start, t, wave)], wave[after])) - value
        times[name] = _entry(times_after, error, tolerance) - start

    name = max(times, key=times.get)
    return float(times[name]), name
