"""Saturation margin of the signal path of one gm_cell, with the tone's extremes on its inputs and outputs."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]

import kit  # noqa: E402
import loops  # noqa: E402
from measure import MeasureError, least  # noqa: E402

CODES = (0, 31)
# 300 mVpp differential, 75 mV a side, on the inputs and on the outputs, in every sign pairing
SWING = 0.075
CASES = [(inputs, outputs) for inputs in (1, -1) for outputs in (1, -1)]

# nets of the signal path: X, S, the mirror drains, the trim branches' drains, the outputs and the output
# sinks' drains, each side
TRIM_DRAINS = {f"d{bit}{side}" for bit in range(5) for side in "pn"}
SIGNAL_NETS = {"xp", "xn", "xp_c", "xn_c", "sp", "sn", "dp", "dn_p", "outp", "outn", "sp_n", "sn_n"} | TRIM_DRAINS
SWITCH_GATE = re.compile(r"c[0-4](_n)?")
CLAMP_GATES = {"lp", "ln"}
# a device carrying less than this is an off trim branch, whose saturation voltage means nothing
OFF_CURRENT = 50e-9

GROUPS = [
    ("followers", lambda d, g, s: g in ("inp", "inn")),
    ("m2", lambda d, g, s: {d, s} & {"sp", "sn"} and "vdd" in (d, s)),
    ("mirror", lambda d, g, s: {d, s} & ({"dp", "dn_p"} | TRIM_DRAINS) and "vdd" in (d, s)),
    ("pmos_cascodes", lambda d, g, s: {d, s} & {"dp", "dn_p"} and {d, s} & {"outp", "outn"}),
    ("nmos_cascodes", lambda d, g, s: {d, s} & {"sp_n", "sn_n"} and {d, s} & {"outp", "outn"}),
    ("output_sinks", lambda d, g, s: {d, s} & {"sp_n", "sn_n"} and "vss" in (d, s)),
    ("x_sinks", lambda d, g, s: {d, s} & {"xp", "xn", "xp_c", "xn_c"}),
]


def signal_devices(text):
    """[(instance, model, group)] of the MOS devices of the signal path in subckt gm_cell of `text`.

    Devices are found by their nets, so renumbered and drain-source swapped devices of an extraction
    are found alike. Trim switches and pull-ups, the clamp of X and the layout's dummies are left out.
    """
    lines = loops.logical_lines(text)
    first, last = loops.subckt_span(lines, "gm_cell")
    found = []
    for line in lines[first + 1:last]:
        part = loops.element(line)
        if not part.is_mos:
            continue
        drain, gate, source = (part.node(index) for index in range(3))
        if not {drain, source} & SIGNAL_NETS or SWITCH_GATE.fullmatch(gate) or gate in CLAMP_GATES:
            continue
        # layout dummies, whose drain and source are one net
        if drain == source:
            continue
        group = next((name for name, test in GROUPS if test(drain, gate, source)), None)
        if group is None:
            raise MeasureError(f"{part.tokens[0]} ({drain} {gate} {source}) touches the signal path but fits no group")
        found.append((part.tokens[0], part.model, group))
    missing = {name for name, _ in GROUPS} - {group for _, _, group in found}
    if missing:
        raise MeasureError(f"no device found for {', '.join(sorted(missing))}")
    return found


def probe(instance, model):
    return f"@n.xdut.{instance}.n{model}".lower()


def margins(values, devices):
    """{instance: volts above saturation} from probed [vds], [vdss] and [ids] of each device.

    Devices carrying less than OFF_CURRENT are left out. Every device must have all three values.
    """
    found = {}
    for instance, model, _ in devices:
        name = probe(instance, model)
        try:
            vds, vdss, ids = (float(values[f"{name}[{item}]"]) for item in ("vds", "vdss", "ids"))
        except KeyError as error:
            raise MeasureError(f"{instance}: {error} not printed") from None
        except (TypeError, ValueError):
            raise MeasureError(f"{instance}: a value is not a number") from None
        if abs(ids) >= OFF_CURRENT:
            found[instance] = abs(vds) - abs(vdss)
    if not found:
        raise MeasureError("every signal-path device is off")
    return found


def deck(header, netlist, vdd, devices):
    probes = " ".join(f"{probe(instance, model)}[{item}]" for instance, model, _ in devices
                      for item in ("vds", "vdss", "ids"))
    control = []
    for code in CODES:
        for bit in range(5):
            on = code >> bit & 1
            control += [f"alter vc{bit} dc={vdd if on else 0}", f"alter vc{bit}n dc={0 if on else vdd}"]
        for number, (inputs, outputs) in enumerate(CASES):
            control += [f"alter vid dc={2 * inputs * SWING}", f"alter vod dc={2 * outputs * SWING}", "op",
                        f"print {probes} > code{code}_case{number}.txt", "destroy all"]
    codes = "\n".join(f"vc{bit} c{bit} 0 0\nvc{bit}n c{bit}_n 0 {vdd}" for bit in range(5))
    spare = "\n".join(f"vib{k} ib{k} 0 0.5" for k in range(2, 9))
    controls = "\n".join(control)
    return f"""* gm_cell at the tone's extremes
.include {header}
.include {netlist}
.include {ROOT / "cells" / "bias.spice"}
.include {loops.STDCELLS}
.include {loops.DRIVERS}
.include {loops.STIMULUS}

xsupply vdd iref supply
{loops.MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
{spare}

xdut vdd 0 inp inn outp outn ib1 vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell
{codes}

* inputs through 1 kOhm a side; the outputs' difference is held as the filter node's swing would be,
* while their common mode is left to the cell's own CMFB, which sets the sink currents as in the filter
vid vid 0 0
einp inp_s 0 vol='v(vcm) + v(vid) / 2'
einn inn_s 0 vol='v(vcm) - v(vid) / 2'
rinp inp_s inp 1k
rinn inn_s inn 1k
vod outp outn 0

.control
{controls}
.endc
.end
"""


def read_values(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(@\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            values[match[1].lower()] = match[2]
    return values


def main():
    folder, header, netlist, vdd = loops.command_run("saturation")
    try:
        devices = signal_devices(netlist.read_text())
        kit.ngspice(deck(header, netlist, vdd, devices), folder, "saturation", minutes=20)
        group = {instance: name for instance, _, name in devices}
        worst = {}
        for code in CODES:
            for number, (inputs, outputs) in enumerate(CASES):
                found = margins(read_values(folder / f"code{code}_case{number}.txt"), devices)
                instance, value = least(found)
                worst[f"{instance} at code {code}, inputs {inputs:+d}, outputs {outputs:+d}"] = value
                for name in set(group.values()):
                    members = {key: found[key] for key in found if group[key] == name}
                    if members:
                        key = f"{name}_code{code}"
                        worst[key] = min(worst.get(key, float("inf")), least(members)[1])
        for name in sorted(set(group.values())):
            print(f"margin_{name}_mv = {min(worst[f'{name}_code{code}'] for code in CODES) * 1e3:.1f}")
        where, value = least({key: value for key, value in worst.items() if " at code " in key})
    except (loops.NetlistError, MeasureError, RuntimeError, OSError) as error:
        print(f"saturation: error: {error}", file=sys.stderr)
        return 1
    print(f"saturation: least margin in {where}")
    print(f"margin_mv = {value * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
