import numpy as np

from .checks import MeasureError, ascending, finite, positive


def odd_terms(v, current, gm, span):
    """(a3, a5) of current(v) = gm v + a3 v^3 + a5 v^5, with gm given, fitted over |v| <= span.

    Only the odd part (i(v) - i(-v)) / 2 is fitted, so an offset and even-order terms drop out.
    The sweep must be symmetric about zero over the span.
    """
    v = ascending(v, "input voltage", least=5)
    current = finite(current, "current")
    if current.size != v.size:
        raise MeasureError(f"current has {current.size} points against {v.size} voltages")
    gm = positive(gm, "gm")
    span = positive(span, "span")
    if v[0] > -span * (1 - 1e-9) or v[-1] < span * (1 - 1e-9):
        raise MeasureError(f"sweep {v[0]:g} to {v[-1]:g} V does not cover +/- {span:g} V")
    inside = np.abs(v) <= span * (1 + 1e-9)
    points = v[inside]
    if np.max(np.abs(points + points[::-1])) > 1e-9:
        raise MeasureError("sweep is not symmetric about zero")
    if points.size < 5:
        raise MeasureError(f"{points.size} points within +/- {span:g} V, too few for two terms")
    odd = (current[inside] - np.interp(-points, v, current)) / 2 - gm * points
    basis = np.stack([points ** 3, points ** 5], axis=1)
    a3, a5 = np.linalg.lstsq(basis, odd, rcond=None)[0]
    return float(a3), float(a5)


def pole(frequency, current):
    """Frequency of the one pole whose lag equals that of the output current `current` (complex) at `frequency`."""
    frequency = positive(frequency, "frequency")
    current = complex(current)
    if not np.isfinite(current) or current == 0:
        raise MeasureError(f"output current {current!r} has no phase")
    lag = -np.angle(current)
    if not 0 < lag < np.pi / 2:
        raise MeasureError(f"output current lags by {np.degrees(lag):.2f} deg at {frequency:g} Hz, which no single "
                           f"pole gives")
    return frequency / np.tan(lag)


def capacitance(frequency, admittance):
    """Capacitance of a complex admittance at `frequency`; it must be capacitive."""
    frequency = positive(frequency, "frequency")
    admittance = complex(admittance)
    if not np.isfinite(admittance):
        raise MeasureError(f"admittance {admittance!r} is not finite")
    value = admittance.imag / (2 * np.pi * frequency)
    if value <= 0:
        raise MeasureError(f"admittance {admittance:.3g} S is not capacitive at {frequency:g} Hz")
    return value


def white_and_flicker(f, density, low, high):
    """(white, flicker) of a noise density (V/rtHz): S(f) = white + flicker / f in V^2/Hz, fitted over low..high.

    The fit weighs every point by 1/S, so that the relative error is what counts at both ends.
    """
    f = ascending(f, "frequency", least=3)
    density = finite(density, "noise density")
    if density.size != f.size:
        raise MeasureError(f"noise density has {density.size} points against {f.size} frequencies")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    low, high = positive(low, "low"), positive(high, "high")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} points within {low:g} to {high:g} Hz, need 3")
    power = density[inside] ** 2
    basis = np.stack([np.ones(power.size), 1 / f[inside]], axis=1) / power[:, None]
    white, flicker = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)[0]
    # a flicker term below the fit's rounding is zero
    if white <= 0 or flicker < -1e-9 * white * high:
        raise MeasureError(f"noise density is no white plus flicker noise (white {white:.3g}, flicker {flicker:.3g})")
    return float(white), max(float(flicker), 0.0)


def steps(fc):
    """Cut-off steps between neighbouring codes in percent of the lower code's cut-off."""
    fc = finite(fc, "cut-off")
    if fc.size < 2:
        raise MeasureError("need the cut-off of at least two codes")
    if np.any(fc <= 0):
        raise MeasureError("cut-off is not positive")
    return 100 * np.diff(fc) / fc[:-1]


def step_extremes(fc):
    """Least and largest cut-off step with the lower code of each, and whether every step rises.

    Ties go to the lower code.
    """
    step = steps(fc)
    least, largest = int(np.argmin(step)), int(np.argmax(step))
    return {"least_pct": float(step[least]), "least_code": least,
            "largest_pct": float(step[largest]), "largest_code": largest,
            "rising": bool(np.all(step > 0))}


def dynamic_range_db(peak, noise):
    """rms of a sine of differential `peak` over the rms noise, in dB."""
    return 20 * np.log10(positive(peak, "peak") / np.sqrt(2) / positive(noise, "noise"))
