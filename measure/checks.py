import numpy as np


class MeasureError(ValueError):
    pass


def finite(values, what, dtype=float):
    """A 1-D array of `values` that holds no NaN or infinity."""
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not a numeric array ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected a 1-D array, got shape {array.shape}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{what}: {bad.size} non-finite value(s), first at index {bad[0]}")
    return array


def ascending(x, what, least=2):
    """`x` as a finite, strictly increasing 1-D array of at least `least` points."""
    x = finite(x, what)
    if x.size < least:
        raise MeasureError(f"{what}: {x.size} point(s), need at least {least}")
    steps = np.diff(x)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{what}: not strictly increasing at index {index + 1} ({x[index]!r} then {x[index + 1]!r})")
    return x


def positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what}: {value!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{what}: must be a positive finite number, got {value!r}")
    return value
