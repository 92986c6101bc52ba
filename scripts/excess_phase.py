#!/usr/bin/env python3
"""Share of the cells' excess phase in the filter's cut-off above gm/(2 pi C), at one corner and code."""

import argparse
import resource
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import kit

sys.path[:0] = [str(kit.ROOT), str(kit.ROOT / "benches")]
import loops  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError, cutoff, read_wrdata  # noqa: E402

RUNS = kit.ROOT / "build" / "excess_phase"
EXTRACTED = kit.ROOT / "build" / "extracted" / "gm_cell_merged.spice"
FILTER = kit.ROOT / "circuit" / "filter.spice"
CONFIGURATION = kit.ROOT / "signoff" / "modilp.toml"

LOW = 10e3
HIGH = 10e6
POINTS_PER_DECADE = 100
SWEEP = f"dec {POINTS_PER_DECADE} {LOW:g} {HIGH:g}"
# the model is compared with the filter testbench up to the stopband frequency of the specification
COMPARED_UP_TO = 4e6

# differential nodes of the filter: Ga's input, nodes 1 and 2, the output
NODES = {"in": ("inp", "inn"), "n1": ("v1p", "v1n"), "n2": ("v2p", "v2n"), "out": ("outp", "outn")}
OUTPUT = list(NODES).index("out")

CELL_VECTORS = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vip)", "i(vin)"]


# filter netlist

def filter_body(text=None):
    lines = loops.logical_lines(FILTER.read_text() if text is None else text)
    first, last = loops.subckt_span(lines, "filter")
    return [loops.element(line) for line in lines[first + 1:last] if not line.startswith(".")]


def node_of(net):
    """(node index, +1 or -1) of a net of the filter's differential nodes."""
    for index, (positive, negative) in enumerate(NODES.values()):
        if net == positive:
            return index, 1
        if net == negative:
            return index, -1
    raise loops.NetlistError(f"net {net} is no side of a differential node of the filter")


def pair(first, second):
    (index, sign), (other, other_sign) = node_of(first), node_of(second)
    if index != other or sign != -other_sign:
        raise loops.NetlistError(f"nets {first} and {second} are not the two sides of one node")
    return index, sign


def ladder(cell_ports, text=None):
    """[(input node, sign), (output node, sign)] of every gm_cell instance of the filter.

    A sign of -1 means that the instance's positive pin sits on the node's negative side.
    """
    cells = []
    for part in filter_body(text):
        if part.model != "gm_cell":
            continue
        if len(part.nodes) != len(cell_ports):
            raise loops.NetlistError(f"{part.tokens[0]} has {len(part.nodes)} nodes, gm_cell has {len(cell_ports)}")
        net = {port: part.node(index) for index, port in enumerate(cell_ports)}
        cells.append((pair(net["inp"], net["inn"]), pair(net["outp"], net["outn"])))
    if not cells:
        raise loops.NetlistError("the filter has no gm_cell instance")
    return cells


# the mode gates in the powered 1 MHz mode: the bw switches closed, the power-down pulls open
MODE_LEVELS = {"wide_n": "mode_high", "sleep_n": "mode_high", "wide": "0", "sleep": "0"}


def passives(text=None):
    """(all passive elements, the integrating capacitors) of the filter as top-level lines.

    The integrating capacitors are the groups of elements, joined through nets of their own (a
    switched device's plate), that reach both sides of one node and nothing else. Their copy has
    its nets renamed NET_u, so that both can sit in one deck. The mode switches stay in, with their
    gates at the levels of the 1 MHz mode with power on.
    """
    nets = {net for sides in NODES.values() for net in sides}
    parts = [part for part in filter_body(text) if part.model != "gm_cell"]
    ends = [[part.node(index) for index in range(len(part.nodes))] for part in parts]
    inner = {net for nodes in ends for net in nodes} - nets - {"vss"} - set(MODE_LEVELS)
    for net in inner:
        if sum(nodes.count(net) for nodes in ends) < 2:
            raise loops.NetlistError(f"{net} reaches one element only, outside the filter's nodes")

    # groups of elements joined through their own nets
    group = list(range(len(parts)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for net in inner:
        members = [index for index, nodes in enumerate(ends) if net in nodes]
        for index in members[1:]:
            group[root(index)] = root(members[0])

    levels = {"vss": "0", **MODE_LEVELS}
    every, units = [], []
    for index, part in enumerate(parts):
        tokens = list(part.tokens)
        for position, net in zip(part.nodes, ends[index]):
            tokens[position] = levels.get(net, net)
        every.append(" ".join(tokens))
    for leader in sorted({root(index) for index in range(len(parts))}):
        members = [index for index in range(len(parts)) if root(index) == leader]
        reached = {net for index in members for net in ends[index]} & nets
        # a grounded capacitor holds the common mode; a switch's bulk at vss does not count
        grounded = any("vss" in ends[index] and not parts[index].is_mos for index in members)
        if grounded or len(reached) != 2 or len({node_of(net)[0] for net in reached}) != 1:
            continue
        for index in members:
            tokens = list(parts[index].tokens)
            for position, net in zip(parts[index].nodes, ends[index]):
                tokens[position] = levels[net] if net in levels else f"{net}_u"
            tokens[0] = f"{tokens[0][0]}u{tokens[0][1:]}"
            units.append(" ".join(tokens))
    if not units:
        raise loops.NetlistError("the filter has no capacitor between the sides of a node")
    return every, units


# decks

def header_text(c):
    options = tomllib.loads(CONFIGURATION.read_text())["spice"]["options"]
    return kit.header(c) + f".options {options}\n"


def cell_deck(c, header, netlist, code, level):
    code_nets = {f"c{bit}{end}": f"code{bit}{end}" for bit in range(5) for end in ("", "_n")}
    nets = {"vss": "0", "ibias": "ib1", **code_nets}
    dut = loops.instance("xdut", netlist, "gm_cell", nets)
    drivers = loops.instance("xdrv", loops.DRIVERS, "sar_drivers", {"vss": "0"})
    loads = "\n".join(f"cw{line} {line} 0 100f" for line in code_nets.values())
    spare = "\n".join(f"vib{k} ib{k} 0 0.5" for k in range(2, 9))
    saved = " ".join(CELL_VECTORS + ["v(vcm)"])
    return f"""* gm_cell two-port at code {code}, {c.name}
.include {header}
.include {netlist}
.include {kit.ROOT / "cells" / "bias.spice"}
.include {loops.STDCELLS}
.include {loops.DRIVERS}
.include {loops.STIMULUS}

xsupply vdd iref supply
{loops.MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
{spare}
cwvcm vcm 0 100f

{dut}

* inputs at the level of the filter's nodes, driven differentially
vinc inc 0 {level:.9g}
vip inp inc dc 0 ac 0
vin inn inc dc 0 ac 0 180
* outputs open at DC, so that the cell's own CMFB sets their level as in the filter
iout outn outp dc 0 ac 0

{drivers}
{loops.logic_levels(c.vdd, code, True)}
cldone done 0 0.5p
{loads}

.control
save {saved}
op
let op_vcm = v(vcm)
let op_outp = v(outp)
let op_outn = v(outn)
print op_vcm op_outp op_outn
alter @vip[acmag]=0.5
alter @vin[acmag]=0.5
ac {SWEEP}
wrdata cell_input.txt {" ".join(CELL_VECTORS)}
destroy all
alter @vip[acmag]=0
alter @vin[acmag]=0
alter @iout[acmag]=1
ac {SWEEP}
wrdata cell_output.txt {" ".join(CELL_VECTORS)}
.endc
.end
"""


def passive_vectors(suffix=""):
    names = []
    for name in NODES:
        names += [f"i(vp_{name}{suffix})", f"i(vn_{name}{suffix})"]
    return names


def passive_deck(c, header, vcm):
    every, units = passives()
    drives = []
    for name, (positive, negative) in NODES.items():
        for suffix in ("", "_u"):
            drives += [f"vp_{name}{suffix} {positive}{suffix} vcm dc 0 ac 0",
                       f"vn_{name}{suffix} {negative}{suffix} vcm dc 0 ac 0 180"]
    saved = " ".join(passive_vectors() + passive_vectors("_u"))
    control = [f"save {saved}"]
    for name in NODES:
        sources = [f"vp_{name}", f"vn_{name}", f"vp_{name}_u", f"vn_{name}_u"]
        control += [f"alter @{source}[acmag]=0.5" for source in sources]
        control += [f"ac {SWEEP}", f"wrdata passive_{name}.txt {saved}", "destroy all"]
        control += [f"alter @{source}[acmag]=0" for source in sources]
    control += ["alter @v.xsource.vin[acmag]=1", f"ac {SWEEP}", f"wrdata passive_source.txt {saved}"]
    control = "\n".join(control)
    newline = "\n"
    return f"""* filter capacitors with the testbench source and load, {c.name}
.include {header}
.include {loops.STIMULUS}

vvcm vcm 0 {vcm:.6g}
vmode mode_high 0 {c.vdd:.6g}
xsource inp inn vcm signal_source
xload outp outn output_load

* every passive element of the filter
{newline.join(every)}

* the integrating capacitors alone
{newline.join(units)}

* each node held at vcm by a differential pair of sources
{newline.join(drives)}

.control
{control}
.endc
.end
"""


# measurement

def two_port(folder):
    """(f, {"y11": ..., "y12": ..., "y21": ..., "y22": ...}) of the cell from its two .ac runs.

    Port currents are taken into the positive pin, (i(p) - i(n)) / 2, against the differential voltage.
    The first run drives the input with 1 V and leaves the output open, the second injects 1 A into
    the output with the input shorted.
    """
    f, driven = read_wrdata(Path(folder) / "cell_input.txt", CELL_VECTORS, complex=True)
    f_output, injected = read_wrdata(Path(folder) / "cell_output.txt", CELL_VECTORS, complex=True)
    if f.size != f_output.size or np.any(f != f_output):
        raise MeasureError("the cell's two runs swept different frequencies")

    voltage = np.empty((f.size, 2, 2), dtype=complex)
    current = np.empty((f.size, 2, 2), dtype=complex)
    for column, (run, output_current) in enumerate(((driven, 0.0), (injected, 1.0))):
        voltage[:, 0, column] = run["v(inp)"] - run["v(inn)"]
        voltage[:, 1, column] = run["v(outp)"] - run["v(outn)"]
        current[:, 0, column] = (run["i(vin)"] - run["i(vip)"]) / 2
        current[:, 1, column] = output_current
    if np.max(np.abs(voltage[:, 0, 0] - 1)) > 1e-6 or np.max(np.abs(voltage[:, 0, 1])) > 1e-9:
        raise MeasureError("the input was not held at 1 V and 0 V in the two runs")
    y = current @ np.linalg.inv(voltage)
    found = {"y11": y[:, 0, 0], "y12": y[:, 0, 1], "y21": y[:, 1, 0], "y22": y[:, 1, 1]}

    # the cell does not invert, so current leaves its positive output for a positive input
    if -found["y21"][0].real <= 0:
        raise MeasureError(f"gm at {f[0]:g} Hz is {-found['y21'][0].real:.3g} S, not positive")
    if capacitance(f, found["y11"]) <= 0 or capacitance(f, found["y22"]) <= 0:
        raise MeasureError("input or output admittance is not capacitive at 1 MHz")
    return f, found


def passive_network(folder):
    """(f, Y, J, Y of the integrating capacitors alone) of the filter's passive network.

    Y[f, k, j] is the current into node k's positive side for 1 V differential on node j, every
    other node held at vcm. J[f, k] is the current that the source drives into node k for 1 V
    from the source with every node held. The current into the network is (i(vn) - i(vp)) / 2
    of node k's holding sources.
    """
    names = passive_vectors() + passive_vectors("_u")
    runs = {}
    for name in list(NODES) + ["source"]:
        runs[name] = read_wrdata(Path(folder) / f"passive_{name}.txt", names, complex=True)
    f = runs["source"][0]
    if any(sweep.size != f.size or np.any(sweep != f) for sweep, _ in runs.values()):
        raise MeasureError("the passive network's runs swept different frequencies")

    def into(run, node, suffix=""):
        return (run[f"i(vn_{node}{suffix})"] - run[f"i(vp_{node}{suffix})"]) / 2

    passive = np.stack([np.stack([into(runs[driven][1], node) for driven in NODES], axis=-1) for node in NODES],
                       axis=1)
    injection = -np.stack([into(runs["source"][1], node) for node in NODES], axis=-1)
    units = np.stack([into(runs[node][1], node, "_u") for node in NODES], axis=-1)
    return f, passive, injection, units


def response(cells, admittances, passive, injection, output=OUTPUT):
    """Differential transfer from the source to `output` of the ladder, at every frequency."""
    matrix = np.array(passive, dtype=complex)
    size = matrix.shape[0]
    y = {name: np.broadcast_to(np.asarray(value, dtype=complex), (size,)) for name, value in admittances.items()}
    for (a, sign_a), (b, sign_b) in cells:
        matrix[:, a, a] += y["y11"]
        matrix[:, a, b] += sign_a * sign_b * y["y12"]
        matrix[:, b, a] += sign_a * sign_b * y["y21"]
        matrix[:, b, b] += y["y22"]
    voltages = np.linalg.solve(matrix, np.asarray(injection, dtype=complex)[..., None])[..., 0]
    return voltages[:, output]


def stages(y):
    """The cell's admittances for the model's cases, from the measured ones to an ideal transconductance."""
    fixed = {**y, "y21": y["y21"][0].real}
    conductance = {**fixed, **{name: y[name][0].real for name in ("y11", "y12", "y22")}}
    ideal = {**fixed, "y11": 0.0, "y12": 0.0, "y22": 0.0}
    return {"measured": y, "fixed_gm": fixed, "conductance": conductance, "ideal": ideal}


def capacitance(f, admittance, at=1e6):
    return float(np.interp(np.log(at), np.log(f), np.asarray(admittance).imag / (2 * np.pi * f)))


def shares(fc):
    """Percent shares of the cut-off's distance from gm/(2 pi C), each the ratio of two neighbouring cases."""
    return {
        "excess_phase": 100 * (fc["measured"] / fc["fixed_gm"] - 1),
        "cell_capacitance": 100 * (fc["fixed_gm"] / fc["conductance"] - 1),
        "conductance": 100 * (fc["conductance"] / fc["ideal"] - 1),
        "node_capacitors": 100 * (fc["ideal"] / fc["gm_over_c"] - 1),
        "model": 100 * (fc["bench"] / fc["measured"] - 1),
        "gap": 100 * (fc["bench"] / fc["gm_over_c"] - 1),
    }


def first_order_shift(phase):
    """fc / f0 - 1 of the ladder's Butterworth response when every gm lags by `phase` radians.

    A lag turns each integrator's s into s exp(j phase), so |B|^2 at f0 falls by 2 Re(B' conj(B)) phase
    = 10 phase, while |B|^2 = 1 + w^6 rises by 6 per unit of w there. The -3 dB point moves by
    10/6 of the phase.
    """
    return 5 / 3 * phase


# run

def run(corner, netlist, code, folder):
    c = kit.corner(corner)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(c))
    begun = time.time()

    if code is None:
        code, *_, vcm = trim.calibrate(folder, header, netlist, c.vdd)
    else:
        vcm, _ = loops.bias_point(header, folder)

    # the filter testbench's response, and the level its nodes sit at
    found = trim.respond(folder, header, netlist, code, vcm, "filter", noise=False)
    level = float(np.mean([found["operating"][net] for name, sides in NODES.items() if name != "in" for net in sides]))

    log = kit.ngspice(cell_deck(c, header, netlist, code, level), folder, "cell", minutes=3)
    operating = kit.printed(log)
    missing = [name for name in ("op_vcm", "op_outp", "op_outn") if name not in operating]
    if missing:
        raise MeasureError(f"cell operating point lacks {', '.join(missing)}")
    output_level = (operating["op_outp"] + operating["op_outn"]) / 2
    if abs(output_level - level) > trim.COMMON_MODE_TOLERANCE:
        raise MeasureError(f"the cell's outputs sit at {output_level:.3f} V against the filter's {level:.3f} V")
    f, y = two_port(folder)

    kit.ngspice(passive_deck(c, header, level), folder, "passive", minutes=2)
    f_passive, passive, injection, units = passive_network(folder)
    if f_passive.size != f.size or np.any(f_passive != f):
        raise MeasureError("the passive network and the cell swept different frequencies")

    cells = ladder(loops.ports(netlist, "gm_cell"))
    fc = {case: cutoff(f, response(cells, admittances, passive, injection))
          for case, admittances in stages(y).items()}
    gm = -y["y21"][0].real
    unit = np.mean([capacitance(f, units[:, index]) for index in range(len(NODES)) if index])
    fc["gm_over_c"] = gm / (2 * np.pi * unit)

    fc["bench"] = found["fc"]
    f_bench, bench = read_wrdata(folder / "filter_ac.txt", "h", complex=True)
    model = response(cells, y, passive, injection)
    compared = f <= COMPARED_UP_TO
    bench_db = np.interp(np.log(f[compared]), np.log(f_bench), 20 * np.log10(np.abs(bench["h"])))
    deviation = np.max(np.abs(20 * np.log10(np.abs(model[compared])) - bench_db))

    lag = -np.angle(-y["y21"])
    lag_at_fc = float(np.interp(np.log(fc["measured"]), np.log(f), lag))
    return {
        "corner": c.name, "code": code, "vcm": operating["op_vcm"], "level": level, "output_level": output_level, "gm": gm,
        "lag_1mhz": float(np.interp(np.log(1e6), np.log(f), lag)), "lag_fc": lag_at_fc,
        "gm_1mhz": float(np.interp(np.log(1e6), np.log(f), np.abs(y["y21"]))),
        "input_c": capacitance(f, y["y11"]), "output_c": capacitance(f, y["y22"]), "output_g": y["y22"][0].real,
        "unit_c": unit, "node_c": [capacitance(f, passive[:, index, index]) for index in range(len(NODES))],
        "fc": fc, "shares": shares(fc), "first_order": 100 * first_order_shift(lag_at_fc),
        "deviation_db": deviation, "seconds": time.time() - begun,
    }


def figures(result, netlist):
    fc, share = result["fc"], result["shares"]
    lines = [
        f"corner = {result['corner']}",
        f"netlist = {netlist}",
        f"code = {result['code']}",
        f"vcm_v = {result['vcm']:.4f}",
        f"node_level_v = {result['level']:.4f}",
        f"cell_output_level_v = {result['output_level']:.4f}",
        f"gm0_us = {result['gm'] * 1e6:.2f}",
        f"gm_1mhz_over_gm0 = {result['gm_1mhz'] / result['gm']:.5f}",
        f"gm_lag_1mhz_deg = {np.degrees(result['lag_1mhz']):.3f}",
        f"gm_lag_fc_deg = {np.degrees(result['lag_fc']):.3f}",
        f"cell_input_c_pf = {result['input_c'] * 1e12:.3f}",
        f"cell_output_c_pf = {result['output_c'] * 1e12:.3f}",
        f"cell_output_g_us = {result['output_g'] * 1e6:.3f}",
        f"unit_c_pf = {result['unit_c'] * 1e12:.3f}",
    ]
    lines += [f"node_c_{name}_pf = {value * 1e12:.3f}" for name, value in zip(NODES, result["node_c"])]
    lines += [
        f"fc_bench_mhz = {fc['bench'] / 1e6:.4f}",
        f"fc_model_mhz = {fc['measured'] / 1e6:.4f}",
        f"fc_fixed_gm_mhz = {fc['fixed_gm'] / 1e6:.4f}",
        f"fc_conductance_only_mhz = {fc['conductance'] / 1e6:.4f}",
        f"fc_ideal_cells_mhz = {fc['ideal'] / 1e6:.4f}",
        f"fc_gm_over_c_mhz = {fc['gm_over_c'] / 1e6:.4f}",
        f"model_deviation_db = {result['deviation_db']:.4f}",
    ]
    lines += [f"share_{name}_pct = {value:.3f}" for name, value in share.items()]
    lines.append(f"excess_phase_first_order_pct = {result['first_order']:.3f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=list(kit.CORNERS))
    parser.add_argument("--code", type=int, choices=range(32), metavar="N",
                        help="trim code; without it the trim testbench's calibration finds it first")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="gm_cell netlist (default: the extracted cell)")
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        print(f"excess_phase: no netlist {netlist}", file=sys.stderr)
        return 1

    try:
        result = run(args.corner, netlist, args.code, RUNS / args.corner)
    except (RuntimeError, MeasureError, OSError, loops.NetlistError) as error:
        print(f"excess_phase: {error}", file=sys.stderr)
        return 1

    try:
        shown = netlist.relative_to(kit.ROOT)
    except ValueError:
        shown = netlist
    print("\n".join(figures(result, shown)))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"excess_phase: {result['seconds']:.1f} s wall, ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
