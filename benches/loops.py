"""Loop-gain benches of gm_cell, in the filter and the replica or alone, by double injection."""

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import kit  # noqa: E402
from measure import MeasureError, least, phase_margin, read_wrdata  # noqa: E402

DRIVERS = ROOT / "circuit" / "drivers.spice"
STIMULUS = ROOT / "benches" / "stimulus.spice"
# their inner nodes are set by ideal sources, and KLU refuses a .nodeset on a node without a conductance
STIMULUS_INSTANCES = ("xsupply", "xsource", "xpins", "xload")
STDCELLS = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CODES = (0, 31)
SWEEP = "dec 20 1k 10g"
NORMAL_MV = 50.0
SETTLE_STEP = 10e-9
SETTLE_TIME = 6e-6
STATIC_SUPPLY = "xsupply vdd iref supply\n"
RAMPED_SUPPLY = "xsupply vdd iref supply_ramp\n"
# mode pins low (powered, 1 MHz) through the kit drivers of the mode pins
MODES = ("xmodepins mode_pd mode_bw mode_pins\n"
         "xmodes vdd 0 mode_pd mode_bw sleep sleep_n wide wide_n mode_drivers\n")

CELLS = {
    "ga": "xfilter.xga", "gb": "xfilter.xgb", "gc": "xfilter.xgc",
    "gd": "xfilter.xgd", "ge": "xfilter.xge", "gq": "xfilter.xgq",
    "gr": "xreplica.xgr",
}
FILTER_NODES = ("xfilter.v1p", "xfilter.v1n", "xfilter.v2p", "xfilter.v2n", "outp", "outn")
REPLICA_NODES = ("intp", "intn")
FILTER_LEVELS = {**dict.fromkeys(FILTER_NODES, "vcm"), **dict.fromkeys(REPLICA_NODES, "vcmr")}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CODE_NET = re.compile(r"c[0-4](_n)?$")
# nets that follow the trim code: code lines and driver inputs, trim branch drains (d4p) and sink switch nodes (s4)
CODE_NODE = re.compile(r"(d_)?code[0-4](_n)?|d[0-4][pn]|s[0-4]")


class NetlistError(RuntimeError):
    pass


# netlist rewriting

def logical_lines(text):
    """Lines of a SPICE text in lower case (paths of .include and .lib kept), continuations joined,
    comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw)[0].rstrip()
        if not re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE):
            line = line.lower()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_span(lines, name):
    """(first, last) line index of subckt `name`, from .subckt to .ends."""
    for first, line in enumerate(lines):
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            for last in range(first + 1, len(lines)):
                if lines[last].split()[0] == ".ends":
                    return first, last
            raise NetlistError(f"subckt {name} has no .ends")
    raise NetlistError(f"no subckt {name} in the netlist")


@dataclass
class Element:
    tokens: list
    nodes: list     # indices into tokens
    model: str

    @property
    def kind(self):
        return self.tokens[0][0]

    def node(self, index):
        return self.tokens[self.nodes[index]]

    @property
    def is_mos(self):
        return self.model in MOS_MODELS or self.kind == "m"


def element(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [index for index, token in enumerate(tokens) if index and "=" not in token]
    kind = tokens[0][0]
    if kind == "x":
        nodes, model = positional[:-1], tokens[positional[-1]] if positional else ""
    elif kind == "m":
        nodes, model = positional[:4], tokens[positional[4]] if len(positional) > 4 else ""
    else:
        nodes, model = positional[:2], kind
    if kind == "x" and not nodes:
        raise NetlistError(f"instance without nodes: {line!r}")
    return Element(tokens, nodes, model)


def gate_load(part, index):
    """True where terminal `index` of `part` is a MOS gate."""
    return part.is_mos and index == 1


def gate_or_switch_load(part, index):
    """True for a MOS gate, or a drain or source of a MOS whose gate is a trim code line."""
    if not part.is_mos:
        return False
    return index == 1 or (index in (0, 2) and CODE_NET.match(part.node(1)) is not None)


def break_net(body, net, is_load):
    """Cut `net` between its driver and its loads and put a probe in the cut.

    The load terminals move to NET_load. A 0 V source from NET_load to NET (vloop_NET) and a 0 A
    source into NET (iloop_NET) form the probe, so the operating point does not move.
    Returns (new body, names of the elements moved).
    """
    load_net = f"{net}_load"
    parts = [element(line) for line in body]
    if not any(net == part.node(i) for part in parts for i in range(len(part.nodes))):
        raise NetlistError(f"net {net} is missing")
    if any(load_net == part.node(i) for part in parts for i in range(len(part.nodes))):
        raise NetlistError(f"net {load_net} exists already")

    moved, kept, lines = [], [], []
    for part in parts:
        on_net = [i for i in range(len(part.nodes)) if part.node(i) == net]
        for i in on_net:
            if is_load(part, i):
                part.tokens[part.nodes[i]] = load_net
                moved.append(part.tokens[0])
            else:
                kept.append(part.tokens[0])
        lines.append(" ".join(part.tokens))
    if not moved:
        raise NetlistError(f"net {net} has no load to cut away")
    if not kept:
        raise NetlistError(f"net {net} has nothing left to drive it")
    lines += [f"vloop_{net} {load_net} {net} dc 0 ac 0", f"iloop_{net} 0 {net} dc 0 ac 0"]
    return lines, sorted(set(moved))


def probed(text, name, cuts):
    """The netlist text with subckt `name` cut at each (net, is_load) of `cuts`."""
    lines = logical_lines(text)
    first, last = subckt_span(lines, name)
    body = lines[first + 1:last]
    for net, is_load in cuts:
        try:
            body, _ = break_net(body, net, is_load)
        except NetlistError as error:
            raise NetlistError(f"subckt {name}: {error}") from None
    return "\n".join(lines[:first + 1] + body + lines[last:]) + "\n"


# bench circuit

def ports(path, name):
    lines = logical_lines(Path(path).read_text())
    first, _ = subckt_span(lines, name)
    return [port for port in lines[first].split()[2:] if "=" not in port and port != "params:"]


def instance(label, path, name, nets):
    """Instance line of subckt `name` in `path`, each port on nets[port], or on a net of its own name."""
    return f"{label} " + " ".join(nets.get(port, port) for port in ports(path, name)) + f" {name}"


def logic_levels(vdd, code, done):
    """Static level of every input of the kit drivers: the code, replica in reset, strobe low, no chop."""
    levels = {f"d_code{bit}": vdd if code >> bit & 1 else 0 for bit in range(5)}
    levels.update({"d_int_rst": vdd, "d_strobe": 0, "d_chop": 0, "d_done": vdd if done else 0})
    sources = []
    for port in ports(DRIVERS, "sar_drivers"):
        if port.startswith("d_"):
            if port not in levels:
                raise NetlistError(f"sar_drivers input {port} has no level in the bench")
            sources.append(f"v{port} {port} 0 {levels[port]}")
    return "\n".join(sources)


def bench_circuit(vdd, code, replica, done=True):
    code_nets = {f"c{bit}{end}": f"code{bit}{end}" for bit in range(5) for end in ("", "_n")}
    code_lines = " ".join(code_nets[f"c{bit}{end}"] for bit in range(4, -1, -1) for end in ("", "_n"))
    replica_line = instance("xreplica", replica, "replica", {"vss": "0", "ib": "ib7", "ibuf": "ib8", **code_nets})
    drivers_line = instance("xdrv", DRIVERS, "sar_drivers", {"vss": "0"})
    loads = "\n".join(f"cw{line} {line} 0 100f" for line in code_lines.split())
    return f"""xsupply vdd iref supply
{MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
cwvcm vcm 0 100f
cwvcmr vcmr 0 30f

* filter, driven at vcm, with the next stage on its outputs
xfilter vdd 0 inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6 {code_lines} wide wide_n sleep sleep_n filter
xsource inp inn vcm signal_source
xload outp outn output_load

* replica held in reset, as between calibration windows, with the comparator as its load
{replica_line}
xcmp vdd 0 strobe intp intn thp thn cmp cmp_n sleep_n strongarm
xcmpa cmp_l cmp_n vdd 0 sg13g2_inv_1
cwst strobe 0 20f
xpins refp refn thp thn calibration_pins

* static logic levels through the kit drivers
{drivers_line}
{logic_levels(vdd, code, done)}
cldone done 0 0.5p
{loads}
"""


@dataclass(frozen=True)
class Setup:
    """A loop bench's circuit: the files it includes after the header, its text at a code, and the nodes
    that must sit at vcm or vcmr in the normal state."""
    includes: tuple
    circuit: object     # (vdd, code) -> SPICE text
    levels: dict        # {node: "vcm" or "vcmr"}
    nodeset: dict       # more starting values, {node: volts}
    checked: str        # what the normal state covers, for the log


def deck(title, header, setup, vdd, code, nodeset, control):
    nodesets = " ".join(f"v({node})={value:.6g}" for node, value in nodeset.items())
    includes = "".join(f".include {path}\n" for path in setup.includes)
    return f"""* {title}
.include {header}
.options klu
{includes}
{setup.circuit(vdd, code)}
{f".nodeset {nodesets}" if nodesets else ""}

.control
{control}
.endc
.end
"""


def filter_setup(cell, replica, vdd):
    """The filter and the replica in reset, with the bias block, the comparator and the kit drivers."""
    includes = (cell, ROOT / "cells" / "bias.spice", ROOT / "cells" / "strongarm.spice", STDCELLS,
                ROOT / "circuit" / "filter.spice", replica, DRIVERS, STIMULUS)
    return Setup(includes, lambda vdd, code: bench_circuit(vdd, code, replica), FILTER_LEVELS,
                 {"cmp": 0.0, "cmp_n": vdd}, "filter and replica nodes")


# loops and their probes

@dataclass(frozen=True)
class Loop:
    name: str
    probes: tuple   # (instance path, net) of each cut, injected together

    @staticmethod
    def source(probe, kind):
        path, net = probe
        return f"{kind}.{path}.{kind}loop_{net}" if path else f"{kind}loop_{net}"

    @staticmethod
    def node(probe, load=False):
        path, net = probe
        name = f"{net}_load" if load else net
        return f"{path}.{name}" if path else name


def ssf_loops():
    return [Loop(f"{cell}_{side}", ((path, f"g{side}"),)) for cell, path in CELLS.items() for side in "pn"]


def cmfb_loops():
    return [
        Loop("v1", (("xfilter.xga", "cmo"), ("xfilter.xgb", "cmo"))),
        Loop("v2", (("xfilter.xgc", "cmo"), ("xfilter.xgd", "cmo"))),
        Loop("out", (("xfilter.xge", "cmo"), ("xfilter.xgq", "cmo"))),
        Loop("replica", (("xreplica.xgr", "cmo"),)),
        Loop("threshold", (("xreplica", "cmth"),)),
    ]


def vectors(loop):
    names = []
    for probe in loop.probes:
        names += [f"v({loop.node(probe)})", f"v({loop.node(probe, load=True)})"]
    return names + [f"i({loop.source(probe, 'v')})" for probe in loop.probes]


def injection_control(loop, tag, sweep=SWEEP):
    """ngspice lines that inject by voltage, then by current, into every probe of `loop` at once."""
    saved = " ".join(vectors(loop))
    lines = []
    for kind, suffix in (("v", "vi"), ("i", "ii")):
        for probe in loop.probes:
            lines.append(f"alter @{loop.source(probe, kind)}[acmag]=1")
        lines += [f"ac {sweep}", f"wrdata {tag}_{suffix}.txt {saved}", "destroy all"]
        for probe in loop.probes:
            lines.append(f"alter @{loop.source(probe, kind)}[acmag]=0")
    return lines


# measurement

def double_injection(driver, load, forward, injected):
    """Return ratio of a cut loop from Middlebrook's two injections.

    driver, load: probe voltages on the driver and load sides with 1 V injected in series.
    forward: current from the cut into the load side with `injected` A pushed into the cut.
    For several probes injected together, pass the sums over the probes.
    """
    driver = np.asarray(driver, dtype=complex)
    load = np.asarray(load, dtype=complex)
    forward = np.asarray(forward, dtype=complex)
    if not (driver.shape == load.shape == forward.shape) or driver.ndim != 1 or not driver.size:
        raise MeasureError(f"injection records differ in shape: {driver.shape}, {load.shape}, {forward.shape}")
    for what, values in (("driver voltage", driver), ("load voltage", load), ("forward current", forward)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{what}: non-finite values")
        if np.any(values == 0):
            raise MeasureError(f"{what}: zero at {int(np.flatnonzero(values == 0)[0])}, the probe is not in the loop")
    voltage_ratio = -driver / load
    current_ratio = (injected - forward) / forward
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def margin(f, gain):
    """(phase margin in degrees, unity-gain frequency) of a return ratio.

    A return ratio that is negative real at the lowest frequency comes from a loop whose open part
    has a real pole in the right half-plane (a filter node whose own cell feeds its common mode
    back positively). Its phase starts at -180 degrees, so the margin is read on -T and taken
    180 degrees lower. A probe of the wrong sign on an ordinary loop therefore reads far below zero.
    """
    gain = np.asarray(gain, dtype=complex)
    if gain.size and np.isfinite(gain[0]) and gain[0].real < 0:
        found, unity = phase_margin(f, -gain)
        return found - 180, unity
    return phase_margin(f, gain)


def loop_gain(loop, tag, folder):
    """(f, T) of `loop` from the two wrdata files of `tag`."""
    names = vectors(loop)
    f_voltage, voltage = read_wrdata(Path(folder) / f"{tag}_vi.txt", names, complex=True)
    f_current, current = read_wrdata(Path(folder) / f"{tag}_ii.txt", names, complex=True)
    if f_voltage.size != f_current.size or np.any(f_voltage != f_current):
        raise MeasureError(f"{tag}: the two injections swept different frequencies")

    driver = load = forward = 0
    for probe in loop.probes:
        outer, inner = f"v({loop.node(probe)})", f"v({loop.node(probe, load=True)})"
        step = voltage[inner] - voltage[outer]
        if np.max(np.abs(step - 1)) > 1e-6:
            raise MeasureError(f"{tag}: voltage injection at {outer} is {np.abs(step).max():.3g} V, not 1 V")
        if np.max(np.abs(current[inner] - current[outer])) > 1e-9 * np.max(np.abs(current[outer])) + 1e-15:
            raise MeasureError(f"{tag}: voltage probe at {outer} not at zero during current injection")
        driver = driver + voltage[outer]
        load = load + voltage[inner]
        forward = forward - current[f"i({loop.source(probe, 'v')})"]
    return f_voltage, double_injection(driver, load, forward, len(loop.probes))


# running

def environment(bench="loop bench", names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                            "SIGNOFF_VDD")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run it through signoff")
    return {name: os.environ[name] for name in names}


def command_run(bench):
    """(run folder, header, netlist, vdd) that signoff hands a command bench; the folder is made."""
    env = environment(bench, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"))
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve(), \
        float(env["SIGNOFF_VDD"])


def op_values(path):
    """{node: volts} from an ngspice 'print all' file of an operating point."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*([-+\d.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    if not values:
        raise MeasureError(f"{path}: no node voltages")
    return values


def normal_state(values, what, levels=FILTER_LEVELS):
    """Raise unless every node of `levels` sits near its common mode, vcm or vcmr. Returns (vcm, vcmr)."""
    try:
        vcm, vcmr = values["vcm"], values["vcmr"]
        checked = [(node, values[node], values[target]) for node, target in levels.items()]
    except KeyError as error:
        raise MeasureError(f"{what}: node {error} missing from the operating point") from None
    off = [f"{node} {value:.3f} V against {target:.3f} V" for node, value, target in checked
           if abs(value - target) > NORMAL_MV * 1e-3]
    if off:
        raise MeasureError(f"{what}: not in the normal state ({'; '.join(off)})")
    return vcm, vcmr


def bias_point(header, folder):
    text = f"""* bias alone
.include {header}
.include {ROOT / "cells" / "bias.spice"}
.include {STDCELLS}
.include {DRIVERS}
.include {STIMULUS}
xsupply vdd iref supply
{MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
""" + "\n".join(f"vib{k} ib{k} 0 0.5" for k in range(1, 9)) + """
.control
op
print v(vcm) v(vcmr) > bias_op.txt
.endc
.end
"""
    kit.ngspice(text, folder, "bias", minutes=20)
    values = op_values(Path(folder) / "bias_op.txt")
    try:
        return values["v(vcm)"], values["v(vcmr)"]
    except KeyError as error:
        raise MeasureError(f"bias operating point lacks {error}") from None


def raw_final(path):
    """{node: volts} at the last time point of an ASCII rawfile, node voltages only."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise MeasureError(f"{path}: not an ASCII rawfile ({error})") from None
    names = [lines[first + k].split()[1:3] for k in range(count)]
    values = " ".join(lines[start:]).split()
    if points < 2 or len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} values for {points} points of {count} variables")
    last = values[-count:]
    found = {}
    for (name, kind), value in zip(names, last):
        if kind == "voltage":
            name = name.lower()
            found[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = float(value)
    return found


def settle(env, setup, folder):
    """Operating point at the first code from a transient of the supply ramp: {node: volts}.

    A plain .op of the whole bench finds the normal state only with some sizings, because the bias
    lines and the CMFB outputs start from nothing. The ramp is what the circuit meets at power-up, so
    the state it reaches is the one to measure, and it also shows that the bench starts up. Each
    other code starts its own .op from this point.
    """
    vdd = float(env["SIGNOFF_VDD"])
    control = ["set filetype=ascii", f"tran {SETTLE_STEP:g} {SETTLE_TIME:g} {SETTLE_TIME - 5 * SETTLE_STEP:g}",
               "write settle.raw"]
    text = deck("power-up", env["SIGNOFF_HEADER"], setup, vdd, CODES[0], {}, "\n".join(control))
    if text.count(STATIC_SUPPLY) != 1:
        raise NetlistError(f"the bench circuit has no single line '{STATIC_SUPPLY.strip()}'")
    kit.ngspice(text.replace(STATIC_SUPPLY, RAMPED_SUPPLY), folder, "settle", minutes=20)
    point = raw_final(Path(folder) / "settle.raw")
    normal_state(point, f"code {CODES[0]} after the supply ramp", setup.levels)
    return point


def plain_nodes(point, any_code=False):
    """The node voltages of `point` that a .nodeset can name, the stimulus instances' inner nodes left out.

    With any_code, the nodes that follow the trim code (code lines, their drivers, the trim branches' gate
    and switch nodes) are left out too, so that the point can start the operating point at another code.
    """
    found = {}
    for node, value in point.items():
        if not re.fullmatch(r"[a-z]\w*(\.\w+)*", node) or node.split(".")[0] in STIMULUS_INSTANCES:
            continue
        if any_code and (node.startswith("xdrv.") or CODE_NODE.fullmatch(node.split(".")[-1])):
            continue
        found[node] = value
    return found


def measure_loops(env, selection, setup, folder, point, code):
    """{loop name: (margin in degrees, unity-gain frequency)} at one code.

    The operating point at the code is found first from `point`, and every ac then starts from it, since
    ngspice solves the operating point again for each ac and would otherwise step its way there each time.
    """
    vdd = float(env["SIGNOFF_VDD"])
    kit.ngspice(deck(f"operating point at code {code}", env["SIGNOFF_HEADER"], setup, vdd, code,
                     plain_nodes(point, any_code=True),
                     f"op\nprint all > check_code{code}.txt"), folder, f"op_code{code}", minutes=20)
    found = op_values(Path(folder) / f"check_code{code}.txt")
    normal_state(found, f"operating point at code {code}", setup.levels)

    saved = sorted({name for loop in selection for name in vectors(loop)})
    control = ["save " + " ".join(saved)]
    for loop in selection:
        control += injection_control(loop, f"{loop.name}_code{code}")
    kit.ngspice(deck(f"loop gains at code {code}", env["SIGNOFF_HEADER"], setup, vdd, code, plain_nodes(found),
                     "\n".join(control)), folder, f"loops_code{code}", minutes=20)
    results = {}
    for loop in selection:
        f, gain = loop_gain(loop, f"{loop.name}_code{code}", folder)
        results[loop.name] = margin(f, gain)
    return results


def probed_cell(env, folder):
    """The transconductor of $SIGNOFF_NETLIST with its gate buses and CMFB output cut for probes."""
    cuts = [("gp", gate_or_switch_load), ("gn", gate_or_switch_load), ("cmo", gate_load)]
    cell = folder / "gm_cell_probed.spice"
    cell.write_text(probed(Path(env["SIGNOFF_NETLIST"]).read_text(), "gm_cell", cuts))
    return cell


def prepare(env, folder):
    replica = folder / "replica_probed.spice"
    replica.write_text(probed((ROOT / "circuit" / "replica.spice").read_text(), "replica", [("cmth", gate_load)]))
    return filter_setup(probed_cell(env, folder), replica, float(env["SIGNOFF_VDD"]))


def main(selection, bench, prepare=prepare):
    env = environment(bench)
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        setup = prepare(env, folder)
        point = settle(env, setup, folder)
        print(f"{bench}: code {CODES[0]} at {env['SIGNOFF_CORNER']} after the supply ramp, vcm {point['vcm']:.3f} V, "
              f"vcmr {point['vcmr']:.3f} V, {setup.checked} within {NORMAL_MV:.0f} mV")
        margins = {}
        # the codes are independent once the operating point is known, one thread a run
        with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
            measured = list(pool.map(lambda code: measure_loops(env, selection, setup, folder, point, code), CODES))
        for code, found in zip(CODES, measured):
            for name, (degrees, unity) in found.items():
                margins[f"{name}_code{code}"] = degrees
                print(f"pm_{name}_code{code} = {degrees:.2f}")
                print(f"fu_{name}_code{code}_mhz = {unity / 1e6:.3f}")
        name, worst = least(margins)
    except (NetlistError, MeasureError, RuntimeError) as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1
    print(f"{bench}: least margin in loop {name}")
    print(f"pm_deg = {worst:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{bench}: ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")
    return 0
