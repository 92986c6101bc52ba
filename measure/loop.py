import numpy as np

from .checks import MeasureError, ascending, finite


def phase_margin(f, loop):
    """(phase margin in degrees, unity-gain frequency in Hz) of a negative-feedback return ratio T(f).

    T must be positive real and above 1 at the lowest frequency. The margin is 180 degrees plus the
    unwrapped phase of T where |T| first falls through 1, both read by interpolation in log f.
    """
    f = ascending(f, "frequency")
    if f[0] <= 0:
        raise MeasureError(f"frequency must be positive, starts at {f[0]:g} Hz")
    loop = finite(loop, "return ratio", dtype=np.complex128)
    if loop.size != f.size:
        raise MeasureError(f"return ratio has {loop.size} points against {f.size} frequencies")

    magnitude = np.abs(loop)
    if loop[0].real <= 0:
        raise MeasureError(f"return ratio at {f[0]:g} Hz is {loop[0]:.3g}, not positive real "
                           f"(a positive-feedback loop or a probe of the wrong sign)")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| at {f[0]:g} Hz is {magnitude[0]:.3g}, not above 1")

    below = np.flatnonzero(magnitude < 1)
    if not below.size:
        raise MeasureError(f"|T| never falls to 1 up to {f[-1]:g} Hz (least {magnitude.min():.3g})")
    after = int(below[0])
    before = after - 1

    phase = np.unwrap(np.angle(loop))
    logf = np.log(f[[before, after]])
    logm = np.log(magnitude[[before, after]])
    share = logm[0] / (logm[0] - logm[1])
    unity = float(np.exp(logf[0] + share * (logf[1] - logf[0])))
    at_unity = phase[before] + share * (phase[after] - phase[before])
    return float(180 + np.degrees(at_unity)), unity


def least(margins):
    """(name, margin) of the smallest margin in {loop name: margin}."""
    if not margins:
        raise MeasureError("no loop margins given")
    values = {}
    for name, margin in margins.items():
        try:
            values[name] = float(margin)
        except (TypeError, ValueError):
            raise MeasureError(f"loop {name}: margin {margin!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise MeasureError(f"loop {name}: margin is {margin!r}")
    name = min(values, key=values.get)
    return name, values[name]
