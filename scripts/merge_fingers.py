#!/usr/bin/env python3
"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Fingers merge when their gate, bulk, model and length agree and their drain and source nets are the
same pair, in either order. The merged device takes the summed width, finger count and junction
areas and perimeters. Every capacitor is kept. A coupling capacitor below the threshold (0.1 fF
unless given) is referred to the ground net instead, at its full value on each of its two nets:
hundreds of such couplings fill the circuit matrix and double the time of a transient while they
hold under 1% of the capacitance. Resistors and every other line are kept as they are.
"""

import argparse
import re
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    plain = [word for word in words if "=" not in word]
    if plain[-1] not in MOS_MODELS:
        return None
    if len(plain) != 6:
        raise ValueError(f"a MOS instance needs four nets: {line}")
    params = {}
    for word in words[len(plain):]:
        if "=" not in word:
            raise ValueError(f"a net after the parameters: {line}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
        number(params[key])
    return plain[0], plain[1:5], plain[5], params


def ground_small(line, threshold, ground):
    """A coupling capacitor under the threshold as two capacitors to ground; other lines as given."""
    words = line.split()
    if not words or words[0][0].lower() != "c":
        return [line]
    if len(words) < 4:
        raise ValueError(f"a capacitor needs two nets and a value: {line}")
    value = number(words[3])
    if ground in (words[1], words[2]) or words[1] == words[2] or value >= threshold:
        return [line]
    return [f"{words[0]}a {words[1]} {ground} {words[3]}", f"{words[0]}b {words[2]} {ground} {words[3]}"]


def merge(text, threshold=1e-16, ground="vss"):
    lines = [part for line in logical_lines(text) for part in ground_small(line, threshold, ground)]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("the netlist holds no .subckt")

    groups = {}
    order = []
    for index, line in enumerate(lines):
        mos = parse_mos(line)
        if mos is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = mos
        key = (min(drain, source), max(drain, source), gate, bulk, model, round(number(params["l"]) * 1e12))
        if key not in groups:
            groups[key] = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                           "params": dict(params), "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            order.append(("mos", key))
        group = groups[key]
        swapped = drain != group["nets"][0]
        for field in SUMMED:
            source_field = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if swapped else field
            if source_field in params:
                group["sums"][field] += number(params[source_field])
        group["fingers"] += int(number(params.get("ng", "1")))

    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for field in SUMMED:
            if field in params:
                params[field] = f"{group['sums'][field]:.6g}"
        params["ng"] = str(group["fingers"])
        words = [group["name"], *group["nets"], group["model"]] + [f"{key}={value}" for key, value in params.items()]
        out.append(" ".join(words))
    return "\n".join(out) + "\n", sum(g["fingers"] for g in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground-below", type=float, default=1e-16,
                        help="couplings under this many farads go to the ground net (0 keeps all)")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args()

    source = Path(args.source)
    if not source.is_file():
        raise SystemExit(f"merge_fingers.py: no netlist at {source}")
    try:
        text, fingers, devices = merge(source.read_text(), args.ground_below, args.ground)
    except ValueError as error:
        raise SystemExit(f"merge_fingers.py: {source}: {error}") from None
    Path(args.target).write_text(text)
    print(f"merge_fingers.py: {args.target}: {fingers} fingers in {devices} devices")


if __name__ == "__main__":
    main()
