#!/usr/bin/env python3
"""LU.b and the wide-metal spacing rules of IHP SG13G2, measured on a flattened GDS."""

import argparse
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_MAP = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# LU.b
TIE_REACH = 20.0
DISK_SIDES = 256

# wide-metal classes: kit rule, wider than, run above, space (um)
METAL1 = (("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6))
METALN = (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
TOPMETAL2 = (("TM2.bR", 5.0, 50.0, 5.0),)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "ind": "IND.drawing",
    **{metal: f"{metal}.drawing" for metal in METALS},
}


class CheckError(Exception):
    pass


@dataclass
class Result:
    rule: str
    count: int
    worst: str


def read_layer_map(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"cannot read the layer map {path}: {error}") from None
    found = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (entry.findtext("source") or "").strip())
        if name and match and name not in found:
            found[name] = (int(match.group(1)), int(match.group(2)))
    missing = [name for name in NAMES.values() if name not in found]
    if missing:
        raise CheckError(f"the layer map {path} has no {', '.join(missing)}")
    return {key: found[name] for key, name in NAMES.items()}


def read_layout(path, top_name, layers):
    if not Path(path).is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise CheckError(f"{path} has top cells {tops or 'none'}; name one with --top")
        top_name = tops[0]
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"{path} has no cell {top_name}")

    regions = {}
    for key, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[key] = region.merged()
    return top_name, layout.dbu, regions


def disk(radius):
    # vertices one grid step inside the circle, so the polygon never reaches beyond the radius
    inner = max(radius - 1, 1)
    return db.Polygon([
        db.Point(round(inner * math.cos(2 * math.pi * k / DISK_SIDES)),
                 round(inner * math.sin(2 * math.pi * k / DISK_SIDES)))
        for k in range(DISK_SIDES)
    ])


def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def latchup(regions, dbu):
    activ = regions["activ"]
    if activ.is_empty():
        raise CheckError("no Activ in the layout")

    # derivations of the kit's deck: nactiv, ptap, nact_fet
    outside_well = regions["nwell"] + regions["pwell_block"]
    n_area = (activ - regions["psd"] - regions["nsd_block"] - outside_well).merged()
    if n_area.is_empty():
        return Result("LU.b", 0, "no N+ area outside a well")
    ties = ((activ & regions["psd"]) - outside_well).merged()
    if ties.is_empty():
        raise CheckError("N+ area outside a well but no substrate tie")

    reach = round(TIE_REACH / dbu)
    beyond = (n_area - ties.minkowski_sum(disk(reach))).merged()

    # farthest part of any N+ area, by bisection on the reach
    extent = (n_area + ties).bbox()
    low, high = 0, extent.width() + extent.height()
    farthest = n_area
    while high - low > 2:
        middle = (low + high) // 2
        left = n_area - ties.minkowski_sum(disk(middle))
        if left.is_empty():
            high = middle
        else:
            low, farthest = middle, left
    where = place(next(farthest.each()).bbox(), dbu)
    text = f"N+ {high * dbu:.2f} um from a substrate tie at {where}, limit {TIE_REACH:g} um"
    return Result("LU.b", beyond.count(), ("worst " if beyond.count() else "farthest ") + text)


def spacing_pairs(metal, exempt, wider, run, space, dbu):
    half = round(wider / dbu / 2)
    wide = (metal - exempt).sized(-half).sized(half) & metal
    narrow = metal - wide
    limit = round(space / dbu)
    projection = round(run / dbu) + 1

    # A shielded check of the layer against its own wide part, the form of the kit's deck, never
    # measures two wide lines against each other, because each wide line's own edges shield it.
    # Wide lines are checked among themselves, and the rest of the layer against them.
    among = wide.space_check(limit, min_projection=projection)
    beside = narrow.separation_check(wide, limit, min_projection=projection,
                                     zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    return list(among.each()) + list(beside.each())


def wide_metal(regions, dbu):
    drawn = [metal for metal in METALS if not regions[metal].is_empty()]
    if not drawn:
        raise CheckError("no metal on Metal1 to Metal5 or TopMetal2")

    count, worst = 0, None
    for metal in drawn:
        if metal == "Metal1":
            classes = METAL1
        elif metal == "TopMetal2":
            classes = TOPMETAL2
        else:
            classes = tuple((f"M{metal[-1]}.{suffix}", *values) for suffix, *values in METALN)
        exempt = regions["ind"] if metal == "TopMetal2" else db.Region()

        gaps = db.Region()
        for rule, wider, run, space in classes:
            for pair in spacing_pairs(regions[metal], exempt, wider, run, space, dbu):
                gaps.insert(pair.polygon(0))
                shortfall = space - pair.distance() * dbu
                if worst is None or shortfall > worst[0]:
                    worst = (shortfall, rule, metal, pair.distance() * dbu, space, pair.bbox())
        # one gap can break both classes of its layer and be found from either side
        count += gaps.merged().count()

    if worst is None:
        return Result("wide-metal spacing", 0, f"checked on {', '.join(drawn)}")
    _, rule, metal, distance, space, box = worst
    return Result("wide-metal spacing", count,
                  f"worst {rule} on {metal} space {distance:.3f} um at {place(box, dbu)}, limit {space:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--layers", type=Path, default=LAYER_MAP, help="KLayout layer properties of the kit")
    args = parser.parse_args(argv)

    try:
        layers = read_layer_map(args.layers)
        top, dbu, regions = read_layout(args.gds, args.top, layers)
    except CheckError as error:
        print(f"layout rules: not checked, {error}")
        return 2

    total, unchecked = 0, []
    for rule, check in (("LU.b", latchup), ("wide-metal spacing", wide_metal)):
        try:
            result = check(regions, dbu)
        except CheckError as error:
            print(f"{rule}: not checked, {error}")
            unchecked.append(rule)
            continue
        plural = "" if result.count == 1 else "s"
        print(f"{result.rule}: {result.count} violation{plural}, {result.worst}")
        total += result.count

    if unchecked:
        print(f"layout rules of {top}: NOT CHECKED ({', '.join(unchecked)}), {total} violations elsewhere")
        return 2
    if total:
        print(f"layout rules of {top}: FAIL, {total} violations")
        return 1
    print(f"layout rules of {top}: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
