from pathlib import Path

import numpy as np

from .checks import MeasureError, ascending, finite


def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read_wrdata(path, names, complex=False, increasing=True):
    """Read an ngspice wrdata file written for the vectors `names`, in that order.

    Every vector takes an x column and one y column (two, real and imaginary, when `complex`).
    A header line from `set wr_vecnames` is optional and, when present, must list `names`.
    Pass increasing=False for a sweep that may run downwards (a DC sweep).
    Returns (x, {name: values}).
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"{path}: need distinct vector names, got {names!r}")
    per_vector = 3 if complex else 2
    width = per_vector * len(names)

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such wrdata file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # optional vector names
    number, tokens = lines[0]
    if _numbers(tokens) is None:
        listed = [token.lower() for index, token in enumerate(tokens) if index % per_vector == 1]
        if len(tokens) != width or listed != [name.lower() for name in names]:
            raise MeasureError(f"{path}:{number}: header lists {tokens}, expected the vectors {names} "
                               f"with {per_vector} columns each")
        lines = lines[1:]

    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, expected {width} "
                               f"for {len(names)} {'complex' if complex else 'real'} vector(s)")
        values = _numbers(tokens)
        if values is None:
            raise MeasureError(f"{path}:{number}: unparsed line {' '.join(tokens)!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s), need at least 2")
    table = np.array(rows)
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}: {len(bad)} non-finite value(s), first in data row {row + 1} column {column + 1}")

    columns = table[:, 0::per_vector]
    if np.any(columns != columns[:, :1]):
        row = int(np.flatnonzero(np.any(columns != columns[:, :1], axis=1))[0])
        raise MeasureError(f"{path}: x columns differ in data row {row + 1}")
    what = f"{path} x column"
    x = ascending(columns[:, 0], what) if increasing else columns[:, 0]

    waves = {}
    for index, name in enumerate(names):
        first = per_vector * index + 1
        waves[name] = table[:, first] + 1j * table[:, first + 1] if complex else table[:, first].copy()
    return x, waves


def crossings(t, wave, level, direction):
    """Times where wave passes `level`, rising (direction +1) or falling (-1), by linear interpolation."""
    t = ascending(t, "time")
    wave = finite(wave, "wave")
    if wave.size != t.size:
        raise MeasureError(f"wave has {wave.size} points against {t.size} time points")
    if direction not in (1, -1):
        raise MeasureError(f"direction must be +1 or -1, got {direction!r}")
    above = wave > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return t[index] + share * (t[index + 1] - t[index])


def sample(t, wave, times):
    """Values of wave at `times`, linearly interpolated; every time must lie inside the record."""
    t = ascending(t, "time")
    wave = finite(wave, "wave")
    if wave.size != t.size:
        raise MeasureError(f"wave has {wave.size} points against {t.size} time points")
    times = finite(np.atleast_1d(times), "times")
    if np.any((times < t[0]) | (times > t[-1])):
        raise MeasureError(f"sample time outside the record, {t[0]:g} to {t[-1]:g} s")
    return np.interp(times, t, wave)
