import re

import numpy as np

from .checks import MeasureError

TOTAL = "onoise_total"
# the share of every group must add up to the whole output noise power within this many percent
TOLERANCE_PCT = 1.0


def _owner(name, printed):
    """The device line that a noise-source line belongs to: the shortest printed name that the last
    segment of `name` extends at an underscore or a space, or `name` itself."""
    head, dot, tail = name.rpartition(".")
    for index, character in enumerate(tail):
        if character in "_ " and head + dot + tail[:index] in printed:
            return head + dot + tail[:index]
    return name


def device_noise(log):
    """(total, {device: power}) from the integrated output noise that ngspice's 'print all' lists.

    total is onoise_total in V rms. A device is named by its instance path without the leading type
    letter (xfilter.xga.xm1p.nsg13_lv_pmos), and its power in V^2 is the sum of the squares of its
    noise sources. The line that ngspice prints for the device itself is used only for a device
    without sources, because with the kit's compiled models it reads 8% to 55% above the sum of
    its sources, while the sources add up to onoise_total.
    """
    entries = []
    for number, line in enumerate(log.splitlines(), 1):
        if not line.startswith(TOTAL):
            continue
        name, equals, value = line.rpartition("=")
        name = name.strip()
        try:
            value = float(value)
        except ValueError:
            value = float("nan")
        if not equals or not name or not np.isfinite(value) or value < 0:
            raise MeasureError(f"line {number} of the noise listing is not 'name = rms volts': {line!r}")
        entries.append((name, value))

    totals = [value for name, value in entries if name == TOTAL]
    if len(totals) != 1:
        raise MeasureError(f"{TOTAL} printed {len(totals)} times, expected once")
    entries = [(name, value) for name, value in entries if name != TOTAL]
    if not entries:
        raise MeasureError(f"no device lines under {TOTAL}")

    printed = {name for name, _ in entries}
    sources, own = {}, {}
    for name, value in entries:
        owner = _owner(name, printed)
        if owner == name:
            own[name] = value
        else:
            sources[owner] = sources.get(owner, 0.0) + value ** 2

    powers = {}
    for name, value in own.items():
        device = re.sub(r"^[a-z]\.", "", name[len(TOTAL) + 1:])
        if not device:
            raise MeasureError(f"noise line {name!r} names no device")
        powers[device] = powers.get(device, 0.0) + sources.get(name, value ** 2)
    return totals[0], powers


def shares(powers, total, group_of, groups):
    """{group: percent of the output noise power} over `groups`, each device placed by group_of(device).

    Fails when a device falls outside `groups` or when the shares do not add up to 100% within
    TOLERANCE_PCT, so a device that the listing lost or counted twice shows.
    """
    if not total > 0:
        raise MeasureError(f"output noise {total!r} V rms is not positive")
    found = dict.fromkeys(groups, 0.0)
    for device, power in powers.items():
        group = group_of(device)
        if group not in found:
            raise MeasureError(f"device {device} falls in {group!r}, which is none of the groups")
        found[group] += power
    percent = {group: 100 * power / total ** 2 for group, power in found.items()}
    added = sum(percent.values())
    if abs(added - 100) > TOLERANCE_PCT:
        raise MeasureError(f"the noise shares add up to {added:.2f}% of the output noise power, "
                           f"not 100% within {TOLERANCE_PCT:g}%")
    return percent


def flicker_share(log):
    """Percent of the integrated output noise power that the devices' 1/f sources (names ending in
    _flicker) make, from the same 'print all' listing as device_noise."""
    total, _ = device_noise(log)
    if not total > 0:
        raise MeasureError(f"output noise {total!r} V rms is not positive")
    flicker = [float(value) for name, _, value in
               (line.rpartition("=") for line in log.splitlines() if line.startswith(TOTAL + "_"))
               if name.strip().endswith("_flicker")]
    if not flicker:
        raise MeasureError("the noise listing has no 1/f (_flicker) source")
    percent = 100 * sum(value ** 2 for value in flicker) / total ** 2
    if percent > 100 + TOLERANCE_PCT:
        raise MeasureError(f"the 1/f sources add up to {percent:.2f}% of the output noise power")
    return percent
