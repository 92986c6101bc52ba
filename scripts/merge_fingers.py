#!/usr/bin/env python3
"""Merges the parallel MOS fingers of an extracted netlist into one device each.

Fingers merge when their gate, bulk, model and length agree and their drain and source nets are the
same pair, in either order. The merged device takes the summed width, finger count and junction
areas and perimeters.

Magic gives each resistor's body a net of its own that only capacitors reach, tied to ground through
1e15 Ohm, and almost all of its capacitance goes to the substrate. Such a net is folded into the
ground net: its capacitors to other nets become capacitors to ground, and those to ground vanish
(the kit's resistor models carry their own body capacitance). A coupling capacitor below the
threshold (0.1 fF unless given) is referred to the ground net as well, at its full value on each of
its two nets. Both kinds fill the circuit matrix with off-diagonal terms that hold little of the
capacitance and triple the time of a transient. Every other capacitor, and every other line, is
kept as it is.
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


def floating_nets(lines):
    """Nets that no device reaches and that only a resistor of 1e12 Ohm or more ties to ground."""
    on_devices, tied = set(), set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0][0].lower()
        if head == "x":
            on_devices.update(word for word in words[1:-1] if "=" not in word)
        elif head == "r" and len(words) >= 4 and "0" in (words[1], words[2]) and number(words[3]) >= 1e12:
            tied.add(words[2] if words[1] == "0" else words[1])
    return tied - on_devices


def fold(lines, ground):
    """Lines with the floating nets folded into the ground net."""
    islands = floating_nets(lines)
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0][0].lower() not in "rc" or not islands.intersection(words[1:3]):
            out.append(line)
            continue
        if words[0][0].lower() == "r":
            continue
        nets = [ground if net in islands or net == "0" else net for net in words[1:3]]
        if nets[0] != nets[1]:
            out.append(" ".join([words[0], *nets, *words[3:]]))
    return out


def merge(text, threshold=1e-16, ground="vss"):
    folded = fold(logical_lines(text), ground)
    lines = [part for line in folded for part in ground_small(line, threshold, ground)]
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
