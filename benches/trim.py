import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]

import kit  # noqa: E402
import loops  # noqa: E402
from measure import (MeasureError, attenuation_db, crossings, cutoff, gain_db, hd3_dbc, held,  # noqa: E402
                     integrated_noise, read_wrdata, sample, settle_time, worst_error_pct)
from measure.noise import device_noise, flicker_share, shares  # noqa: E402

CLOCK = 32e6
RAMP = 1e-6
RESET = 1e-6
# done rises 306 clock edges after rst_n rises, at about 10.56 us
STOP = 10.75e-6
WINDOWS = 5
WINDOW_CLOCKS = 16

NOISE_LOW = 10e3
NOISE_HIGH = 1e6
NOISE_POINTS = 50
STOPBAND = 4e6

# 2 MHz mode: noise band, stopband, and a 300 mVpp differential tone at 400 kHz, whose last two cycles
# start after the filter has settled from the operating point
WIDE_CUTOFF = 2e6
NARROW_CUTOFF = 1e6
WIDE_NOISE_HIGH = 2e6
# ngspice's own total drifts 2% from the integral of the density over 50 points a decade where the density
# peaks near a 2 MHz cut-off, so the 2 MHz run takes twice as many
WIDE_NOISE_POINTS = 100
WIDE_STOPBAND = 8e6
TONE = 400e3
TONE_AMPLITUDE = 75e-3
TONE_CYCLES = 2
TONE_STOP = 7.5e-6

# bw toggle, run by hand (argument toggle): bw is switched twice from each mode's operating point with no input
# signal, and every node must settle within 1 mV
TOGGLE_EDGES = (3e-6, 13e-6)
TOGGLE_STOP = 23e-6
TOGGLE_BAND = 1e-3
TOGGLE_PAIRS = {"node1": ("xfilter.v1p", "xfilter.v1n"), "node2": ("xfilter.v2p", "xfilter.v2n"),
                "out": ("outp", "outn")}
# each opened plate and the node that its switch joins it to
TOGGLE_PLATES = {"o1b": "xfilter.v1n", "o1d": "xfilter.v1p", "o2b": "xfilter.v2n", "o2d": "xfilter.v2p",
                 "o3b": "outn", "o3d": "outp"}
TOGGLE_NODES = ["xfilter.v1p", "xfilter.v1n", "xfilter.v2p", "xfilter.v2n", "outp", "outn", "vcm", "wide_n",
                "mode_bw"] + [f"xfilter.{plate}" for plate in TOGGLE_PLATES]

# filter nodes must sit this close to vcm at the operating point, or the filter has latched
COMMON_MODE_TOLERANCE = 0.1

# calibration sources at the datasheet's limit: the reference pins at the largest source resistance,
# the threshold pins lower by the largest mismatch of the two pairs' means
SOURCE_LIMIT = 2e3
SOURCE_MISMATCH = 200.0

CELLS = ["xga", "xgb", "xgc", "xgd", "xge", "xgq"]
NOISE_GROUPS = ("followers", "m2", "x_sinks", "level_shift", "mirror_trim", "pmos_cascodes", "nmos_cascodes",
                "output_sinks", "cmfb", "resistor", "local_bias", "clamp_damping", "bias_block", "rest")

BITS = ["code4", "code3", "code2", "code1", "code0"]
CALIBRATION_NODES = BITS + ["done", "rst_n", "vcm", "thp", "thn", "xcal.int_rst", "xcal.intp", "xcal.intn"]
STIMULUS = ROOT / "benches" / "stimulus.spice"
STANDARD_CELLS = kit.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"trim: {name} is not set; run this bench through signoff")
    return value


def level(folder, name):
    """Path of circuit/NAME.spice for an .include, with $ROOT filled in where the file uses it."""
    source = ROOT / "circuit" / f"{name}.spice"
    text = source.read_text()
    if "$ROOT" not in text:
        return source
    # runs in parallel threads include the same copy
    copy = folder / f"{name}.spice"
    kit.replace_file(copy, text.replace("$ROOT", str(ROOT)))
    return copy


def includes(paths):
    return "".join(f".include {path}\n" for path in paths)


def modes(wide):
    """Mode pins and their drivers, powered, with bw high for 2 MHz."""
    if not wide:
        return loops.MODES
    first, rest = loops.MODES.split("\n", 1)
    return f"{first} bw_level={{vdd}}\n{rest}"


def calibration_deck(header, netlist, folder, name="calibration", reference=1e3, threshold=1e3, scale=1.0):
    cells = [header, netlist, ROOT / "cells" / "bias.spice", ROOT / "cells" / "strongarm.spice", STANDARD_CELLS,
             level(folder, "drivers"), level(folder, "replica"), level(folder, "calibration"), STIMULUS]
    saved = " ".join(f"v({node})" for node in CALIBRATION_NODES)
    shifted = f" threshold_scale={scale:.6g}" if scale != 1 else ""
    return f"""MODILP trim bench: power-up calibration on transistors, {reference:g} and {threshold:g} Ohm sources
{includes(cells)}
{loops.MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
* ib1 to ib6 feed the filter, which this run leaves out

xcal vdd 0 refp refn thp thn vcm vcmr ib7 ib8 clk rst_n sleep sleep_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n done calibration

xsupply vdd iref supply_ramp ramp={RAMP:.6g}
xpins refp refn thp thn calibration_pins reference_resistance={reference:.6g} threshold_resistance={threshold:.6g}{shifted}
xlogic clk rst_n done logic_pins reset={RESET:.6g}

* loads of the filter that this run leaves out
* each code line: 600 um of wire and the trim gates of six cells, about 8 fF a cell
cwc4 code4 0 150f
cwc4n code4_n 0 150f
cwc3 code3 0 150f
cwc3n code3_n 0 150f
cwc2 code2 0 150f
cwc2n code2_n 0 150f
cwc1 code1 0 150f
cwc1n code1_n 0 150f
cwc0 code0 0 150f
cwc0n code0_n 0 150f
* vcm: its wire and the six cells' CMFB input gates
cwvcm vcm 0 1p
cwvcmr vcmr 0 30f

.control
save {saved}
tran 2n {STOP:.6g} 0 10n
rusage all
wrdata {name}.txt {saved}
.endc
.end
"""


FILTER_NODES = ["xfilter.v1p", "xfilter.v1n", "xfilter.v2p", "xfilter.v2n", "outp", "outn"]


def filter_circuit(header, netlist, folder, code, vcm, mode_lines, source):
    """The filter at a held code with its bias, mode drivers, source and load, for the filter decks."""
    cells = [header, netlist, ROOT / "cells" / "bias.spice", STANDARD_CELLS, level(folder, "drivers"), level(folder, "filter"),
             STIMULUS]
    drivers = []
    for bit in range(4, -1, -1):
        drive = "{vdd}" if code >> bit & 1 else "0"
        drivers += [f"vd{bit} d{bit} 0 {drive}",
                    f"xc{bit}a code{bit}_n d{bit} vdd 0 sg13g2_inv_4",
                    f"xc{bit}b code{bit} code{bit}_n vdd 0 sg13g2_inv_4",
                    f"cwc{bit} code{bit} 0 100f",
                    f"cwc{bit}n code{bit}_n 0 100f"]
    nodeset = " ".join(f"v({node})={vcm:.4f}" for node in FILTER_NODES)
    drivers = "\n".join(drivers)
    return f"""{includes(cells)}
{mode_lines}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias

xfilter vdd 0 inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n wide wide_n sleep sleep_n filter

xsupply vdd iref supply

* settled code through kit inverter pairs, with the code-line wires
{drivers}
cwvcm vcm 0 100f

xsource inp inn vcm signal_source {source}
xload outp outn output_load

.nodeset {nodeset}
"""


def noise_start(high, per_decade):
    """Start of the .noise sweep at or just below NOISE_LOW, so that the decade grid lands on `high`, where
    ngspice would otherwise stop a point short of it."""
    points = math.ceil(per_decade * math.log10(high / NOISE_LOW) - 1e-9)
    return high / 10 ** (points / per_decade)


def filter_deck(header, netlist, folder, code, vcm, name="filter", noise=True, wide=False):
    nodes = FILTER_NODES
    high, per_decade = (WIDE_NOISE_HIGH, WIDE_NOISE_POINTS) if wide else (NOISE_HIGH, NOISE_POINTS)
    operating = "\n".join(f"let op_{node.split('.')[-1]} = v({node})" for node in nodes + ["vcm"])
    printed = " ".join(f"op_{node.split('.')[-1]}" for node in nodes + ["vcm"])
    saved = " ".join(f"v({node})" for node in nodes + ["vcm", "xsource.inp_s", "xsource.inn_s"])
    noise_control = f"""* .noise keeps only what the save list names, so the list goes
delete all
noise v(outp, outn) v.xsource.vin dec {per_decade} {noise_start(high, per_decade):.12g} {high:.6g} 1
setplot noise1
wrdata {name}_noise.txt inoise_spectrum
setplot noise2
print all
"""
    mode = ", bw high" if wide else ""
    return f"""MODILP trim bench: filter response{" and noise" if noise else ""} at code {code}{mode}
{filter_circuit(header, netlist, folder, code, vcm, modes(wide), "ac_magnitude=1")}
.control
* KLU gives wrong .noise results
option sparse
save {saved}
op
{operating}
print {printed}
ac dec 100 1k 20Meg
let h = (v(outp) - v(outn)) / (v(xsource.inp_s) - v(xsource.inn_s))
wrdata {name}_ac.txt h
{noise_control if noise else ""}rusage all
.endc
.end
"""


def tone_deck(header, netlist, folder, code, vcm, name="tone_2mhz", wide=True):
    source = f"amplitude={TONE_AMPLITUDE:.6g} frequency={TONE:.6g}"
    return f"""MODILP trim bench: {TONE / 1e3:g} kHz tone at code {code}{", bw high" if wide else ""}
{filter_circuit(header, netlist, folder, code, vcm, modes(wide), source)}
.control
save v(inp) v(inn) v(outp) v(outn)
tran 5n {TONE_STOP:.6g} 0 10n
rusage all
wrdata {name}.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
"""


def toggle_deck(header, netlist, folder, code, vcm, wide_first, name="toggle"):
    """bw switched twice with the code held and no input signal, from the operating point of 2 MHz mode with
    wide_first, else of 1 MHz mode."""
    first, second = ("{vdd}", "0") if wide_first else ("0", "{vdd}")
    rise, fall = TOGGLE_EDGES
    mode_lines = f"""vpd pd_s 0 0
rpd pd_s mode_pd 1k
cppd mode_pd 0 1p
vbw bw_s 0 pwl(0 {first} {rise:.6g} {first} {rise + 2e-9:.6g} {second} {fall:.6g} {second} {fall + 2e-9:.6g} {first})
rbw bw_s mode_bw 1k
cpbw mode_bw 0 1p
xmodes vdd 0 mode_pd mode_bw sleep sleep_n wide wide_n mode_drivers
"""
    saved = " ".join(f"v({node})" for node in TOGGLE_NODES)
    return f"""MODILP trim bench: bw switched twice at code {code}, from {"2" if wide_first else "1"} MHz mode
{filter_circuit(header, netlist, folder, code, vcm, mode_lines, "")}
.control
save {saved}
tran 1n {TOGGLE_STOP:.6g} 0 5n
rusage all
wrdata {name}.txt {saved}
.endc
.end
"""


def toggled(t, waves, vdd, wide_first):
    """Figures of a bw toggle run: at each change, the peak differential and common-mode excursion of every
    node and the time for all of them to settle, and where the opened plates sit before the first change."""
    found = {}
    rise, fall = TOGGLE_EDGES
    vcm = waves["v(vcm)"]
    changes = [("first_to_1mhz", rise, fall), ("second_to_2mhz", fall, t[-1])]
    if not wide_first:
        changes = [("first_to_2mhz", rise, fall), ("second_to_1mhz", fall, t[-1])]
    for change, start, stop in changes:
        # from the last time point at or before the change, so that the record holds its start
        inside = t <= stop
        inside[:max(int(np.searchsorted(t, start, side="right")) - 1, 0)] = False
        settling = {}
        for node, (plus, minus) in TOGGLE_PAIRS.items():
            differential = waves[f"v({plus})"] - waves[f"v({minus})"]
            common = (waves[f"v({plus})"] + waves[f"v({minus})"]) / 2 - vcm
            found[f"{change}_{node}_differential_mv"] = float(np.max(np.abs(differential[inside]))) * 1e3
            found[f"{change}_{node}_common_mv"] = float(np.max(np.abs(common[inside] - common[inside][-1]))) * 1e3
            settling[f"{node} differential"] = differential[inside]
            settling[f"{node} common mode"] = common[inside]
        gate = waves["v(wide_n)"][inside][-1]
        if abs(gate - (0 if change.endswith("2mhz") else vdd)) > 0.05 * vdd:
            raise MeasureError(f"wide_n ends at {gate:.3f} V after the {change.replace('_', ' ')} change")
        seconds, slowest = settle_time(t[inside], settling, TOGGLE_BAND, start)
        found[f"{change}_settle_us"] = seconds * 1e6
        found[f"{change}_slowest"] = slowest
    before = t < rise
    for plate, node in TOGGLE_PLATES.items():
        gap = (waves[f"v(xfilter.{plate})"] - waves[f"v({node})"])[before]
        found[f"plate_{plate}_below_node_mv"] = -float(np.mean(gap)) * 1e3
    return found


def toggle(folder, header, netlist, vdd, code, vcm):
    found = {}
    for wide_first, name in ((False, "toggle_from_1mhz"), (True, "toggle_from_2mhz")):
        kit.ngspice(toggle_deck(header, netlist, folder, code, vcm, wide_first, name), folder, name, minutes=10)
        t, waves = read_wrdata(folder / f"{name}.txt", [f"v({node})" for node in TOGGLE_NODES])
        start = name.split("_", 1)[1]
        found.update({f"{start}_{key}": value for key, value in toggled(t, waves, vdd, wide_first).items()})
    return found


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def rppd_instances():
    """Instance names of the rppd resistors in the transconductor netlist."""
    names = []
    for line in Path(setting("SIGNOFF_NETLIST")).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and any(token.lower() == "rppd" for token in tokens):
            names.append(tokens[0].lower())
    return names


def calibrate(folder, header, netlist, vdd, name="calibration", reference_resistance=1e3, threshold_resistance=1e3,
              scale=1.0):
    deck = calibration_deck(header, netlist, folder, name, reference_resistance, threshold_resistance, scale)
    kit.ngspice(deck, folder, name, minutes=20)
    t, waves = read_wrdata(folder / f"{name}.txt", [f"v({node})" for node in CALIBRATION_NODES])

    # the lines follow the supply up its ramp, so they are read from its end
    powered = t >= RAMP
    code, _, _ = held(t[powered], [waves[f"v({bit})"][powered] for bit in BITS], waves["v(done)"][powered], vdd,
                      strict=True)

    start = crossings(t, waves["v(rst_n)"], vdd / 2, 1)
    end = crossings(t, waves["v(done)"], vdd / 2, 1)
    if start.size != 1:
        raise MeasureError(f"rst_n rises {start.size} times, expected once")
    falls = crossings(t, waves["v(xcal.int_rst)"], vdd / 2, -1)
    falls = falls[(falls > start[0]) & (falls < end[0])]
    if falls.size != WINDOWS:
        raise MeasureError(f"int_rst falls {falls.size} times during the search, expected {WINDOWS}")
    differential = waves["v(xcal.intp)"] - waves["v(xcal.intn)"]
    window_starts = sample(t, differential, falls) * 1e3

    # the strobe rises 16 clocks after int_rst falls, through the same bridges and drivers
    ends = falls + WINDOW_CLOCKS / CLOCK
    window_ends = sample(t, differential, ends) * 1e3
    threshold = sample(t, waves["v(thp)"] - waves["v(thn)"], ends) * 1e3

    vcm = float(waves["v(vcm)"][-1])
    return code, window_starts, window_ends, threshold, vcm


def cell_devices():
    """{instance: (model, nets)} of the transconductor in $SIGNOFF_NETLIST, instance names in lower case."""
    lines = loops.logical_lines(Path(setting("SIGNOFF_NETLIST")).read_text())
    first, last = loops.subckt_span(lines, "gm_cell")
    devices = {}
    for line in lines[first + 1:last]:
        if line.startswith("."):
            continue
        part = loops.element(line)
        devices[part.tokens[0]] = (part.model, [part.node(index) for index in range(len(part.nodes))])
    return devices


def noise_group(model, nets):
    """Device group of one transconductor device, from the nets it touches.

    The nets are the schematic's, which an extracted netlist keeps while it renumbers the devices.
    A MOS device is placed by its gate and its channel (drain and source in either order), any
    other device by its first two terminals.
    """
    mos = "nmos" in model or "pmos" in model
    if mos and len(nets) < 4:
        raise MeasureError(f"{model} device with {len(nets)} terminals")
    gate = nets[1] if mos else None
    ends = {nets[0], nets[2]} if mos else set(nets[:2])
    nmos, pmos = mos and "nmos" in model, mos and "pmos" in model
    two_terminal = not mos

    if gate in ("inp", "inn"):
        return "followers"
    if two_terminal and ends == {"sp", "sn"}:
        return "resistor"
    if pmos and ends & {"sp", "sn"}:
        return "m2"
    if (pmos and "vdd" in ends and ends & {"gp", "gn"}) or (two_terminal and ends & {"gp", "gn"}
                                                             and ends & {"xp", "xn"}):
        return "level_shift"
    if nmos and ends & {"xp", "xn", "xp_c", "xn_c"} and "vdd" not in ends:
        return "x_sinks"
    if (ends | {gate}) & {"lp", "ln", "xdp", "xdn"}:
        return "clamp_damping"
    if (pmos and "vdd" in ends and ends & {"dp", "dn_p"}) or any(re.fullmatch(r"d[0-4][pn]", net) for net in ends):
        return "mirror_trim"
    if pmos and ends & {"outp", "outn"}:
        return "pmos_cascodes"
    if nmos and ends & {"outp", "outn"}:
        return "nmos_cascodes"
    if (nmos and ends & {"sp_n", "sn_n"}) or any(re.fullmatch(r"s[0-4]", net) for net in ends):
        return "output_sinks"
    if ends & {"ct", "la", "cmo", "cz", "cms"}:
        return "cmfb"
    if ends & {"ibias", "vbn", "nbc", "npc", "pb", "qp", "vbpc", "nqc"}:
        return "local_bias"
    return "rest"


def grouping(devices):
    """group_of(device) for the noise listing: a filter cell's devices by their nets, the bias block, the rest."""
    def group_of(device):
        parts = device.split(".")
        if parts[0] == "xfilter" and len(parts) > 2 and parts[1] in CELLS:
            if parts[2] not in devices:
                raise MeasureError(f"noise listing names {device}, whose {parts[2]} is no device of the "
                                   f"transconductor netlist")
            return noise_group(*devices[parts[2]])
        if parts[0] == "xbias":
            return "bias_block"
        return "rest"
    return group_of


def respond(folder, header, netlist, code, vcm, name="filter", noise=True, wide=False):
    """Figures of the filter at one code: fc, attenuation and the nodes' operating point, and with noise
    the noise figures. With wide, in 2 MHz mode, over its own stopband and noise band."""
    log = kit.ngspice(filter_deck(header, netlist, folder, code, vcm, name, noise, wide), folder, name, minutes=20)
    values = kit.printed(log)

    operating = {node: values.get(f"op_{node}") for node in ["v1p", "v1n", "v2p", "v2n", "outp", "outn", "vcm"]}
    missing = [node for node, value in operating.items() if value is None]
    if missing:
        raise MeasureError(f"operating point of {', '.join(missing)} not printed")
    for node, value in operating.items():
        if abs(value - operating["vcm"]) > COMMON_MODE_TOLERANCE:
            raise MeasureError(f"filter node {node} sits at {value:.3f} V against vcm {operating['vcm']:.3f} V "
                               f"at the operating point")

    f, response = read_wrdata(folder / f"{name}_ac.txt", "h", complex=True)
    response = response["h"]
    found = {"fc": cutoff(f, response), "attenuation": attenuation_db(f, response, WIDE_STOPBAND if wide else STOPBAND),
             "gain": 20 * np.log10(abs(response[0])), "operating": operating}
    if not noise:
        return found

    f, density = read_wrdata(folder / f"{name}_noise.txt", "inoise_spectrum")
    found["noise"] = integrated_noise(f, density["inoise_spectrum"], NOISE_LOW, WIDE_NOISE_HIGH if wide else NOISE_HIGH)
    if "inoise_total" not in values:
        raise MeasureError("ngspice printed no inoise_total")
    if abs(values["inoise_total"] / found["noise"] - 1) > 0.02:
        raise MeasureError(f"integrated input noise {found['noise'] * 1e6:.2f} uVrms disagrees with ngspice's "
                           f"{values['inoise_total'] * 1e6:.2f} uVrms")

    # every rppd of the six cells must show thermal noise, since a silent resistor model reads low
    thermal = {}
    for match in re.finditer(r"(?m)^onoise_total_n\.xfilter\.(x\w+)\.(x\w+)\.n\w+_body thermal noise\s*=\s*(\S+)", log):
        thermal[(match[1], match[2])] = float(match[3])
    resistors = rppd_instances()
    silent = [f"{cell}.{device}" for cell in CELLS for device in resistors if not thermal.get((cell, device), 0) > 0]
    if not resistors or silent:
        raise MeasureError(f"rppd resistors without thermal noise in .noise: {', '.join(silent) or 'none found'}")
    if "onoise_total" not in values:
        raise MeasureError("ngspice printed no onoise_total")
    found["rppd_share"] = sum(thermal[(cell, device)] ** 2 for cell in CELLS for device in resistors) \
        / values["onoise_total"] ** 2

    # output noise power by device group
    total, powers = device_noise(log)
    found["shares"] = shares(powers, total, grouping(cell_devices()), NOISE_GROUPS)
    found["flicker_pct"] = flicker_share(log)
    return found


def tone(folder, header, netlist, code, vcm, name="tone_2mhz"):
    """(HD3 in dBc, gain in dB) of the 400 kHz tone in 2 MHz mode, over its last two cycles."""
    kit.ngspice(tone_deck(header, netlist, folder, code, vcm, name), folder, name, minutes=20)
    vectors = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    t, waves = read_wrdata(folder / f"{name}.txt", vectors)
    # half a cycle more than the record needs, so that a time point falls before its start
    window = t >= t[-1] - (TONE_CYCLES + 0.5) / TONE
    vin = (waves["v(inp)"] - waves["v(inn)"])[window]
    vout = (waves["v(outp)"] - waves["v(outn)"])[window]
    return hd3_dbc(t[window], vout, TONE, TONE_CYCLES), gain_db(t[window], vin, vout, TONE, TONE_CYCLES)


def sources(folder, header, netlist, vdd, reference, threshold, scale):
    """(code, cut-off, first window's integral over the threshold) of one calibration with the given source
    resistances and the threshold scaled. The first window runs at code 16 in every calibration, so the
    ratio of two runs' last figures is the shift of the decision point between their sources."""
    name = f"sources_{reference:g}_{threshold:g}_{scale:g}"
    code, starts, ends, levels, vcm = calibrate(folder, header, netlist, vdd, f"calibration_{name}", reference,
                                                threshold, scale)
    fc = respond(folder, header, netlist, code, vcm, f"filter_{name}", noise=False)["fc"]
    return code, fc, (ends[0] - starts[0]) / levels[0]


def main():
    folder, header, netlist, vdd = loops.command_run("trim")
    if sys.argv[1:2] == ["sources"]:
        try:
            reference, threshold, scale = (float(value) for value in sys.argv[2:])
        except ValueError as error:
            print(f"trim: sources needs two resistances and a threshold scale ({error})", file=sys.stderr)
            return 1
        try:
            code, fc, ratio = sources(folder, header, netlist, vdd, reference, threshold, scale)
        except (RuntimeError, MeasureError, OSError, ValueError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        print(f"code = {code}\nfc_mhz = {fc / 1e6:.4f}\nfirst_window_over_threshold = {ratio:.6f}")
        return 0
    if sys.argv[1:2] == ["toggle"]:
        try:
            code, vcm = int(sys.argv[2]), float(sys.argv[3])
        except (IndexError, ValueError) as error:
            print(f"trim: toggle needs a code and vcm ({error})", file=sys.stderr)
            return 1
        try:
            found = toggle(folder, header, netlist, vdd, code, vcm)
        except (RuntimeError, MeasureError, OSError, ValueError) as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        print("\n".join(f"{name} = {value:.4g}" if not isinstance(value, str) else f"{name}: {value}"
                        for name, value in found.items()))
        return 0

    figures = []
    try:
        # the runs of each step are independent, so they share the corner's cores, one thread a run
        with ThreadPoolExecutor(max_workers=4) as pool:
            # the reference pins' sources above the threshold pins' sources move the cut-off up, as does
            # the charge that Gr's gates draw through them, so this order is the worst one
            at_limit = pool.submit(calibrate, folder, header, netlist, vdd, "calibration_limit", SOURCE_LIMIT,
                                   SOURCE_LIMIT - SOURCE_MISMATCH)
            code, window_starts, window_ends, threshold, vcm = calibrate(folder, header, netlist, vdd)
            limit, *_ = at_limit.result()
            calibration_seconds = child_seconds()

            # 2 MHz mode at the calibrated code. The calibration deck leaves the filter out, and bw reaches
            # the filter only, so a calibration with bw high would run the same circuit to the same code.
            runs = {"narrow": pool.submit(respond, folder, header, netlist, code, vcm),
                    "wide": pool.submit(respond, folder, header, netlist, code, vcm, "filter_2mhz", wide=True),
                    "tone": pool.submit(tone, folder, header, netlist, code, vcm)}
            if limit != code:
                runs["limit"] = pool.submit(respond, folder, header, netlist, limit, vcm, "filter_limit", noise=False)
            results = {name: run.result() for name, run in runs.items()}

        figures.append(f"code = {code}")
        figures += [f"window_start_mv_b{bit} = {value:.4f}" for bit, value in zip(range(4, -1, -1), window_starts)]
        figures += [f"window_end_over_threshold_mv_b{bit} = {value - level:.2f}"
                    for bit, value, level in zip(range(4, -1, -1), window_ends, threshold)]

        found = narrow = results["narrow"]
        figures.append(f"passband_gain_db = {found['gain']:.3f}")
        figures.append(f"fc_mhz = {found['fc'] / 1e6:.4f}")
        figures.append(f"atten_4mhz_db = {found['attenuation']:.2f}")
        # a .noise estimate on transistors at the settled code, since ngspice has no periodic noise analysis
        figures.append(f"noise_uvrms = {found['noise'] * 1e6:.2f}")
        figures.append(f"rppd_noise_pct = {found['rppd_share'] * 100:.1f}")
        figures.append(f"noise_flicker_pct = {found['flicker_pct']:.1f}")
        figures += [f"noise_share_{group}_pct = {share:.2f}" for group, share in found["shares"].items()]

        figures.append(f"code_source_limit = {limit}")
        found = results.get("limit", narrow)
        figures.append(f"fc_source_limit_mhz = {found['fc'] / 1e6:.4f}")

        figures.append(f"code_2mhz = {code}")
        wide = results["wide"]
        figures.append(f"fc_2mhz_mhz = {wide['fc'] / 1e6:.4f}")
        figures.append(f"atten_8mhz_db = {wide['attenuation']:.2f}")
        figures.append(f"noise_2mhz_uvrms = {wide['noise'] * 1e6:.2f}")
        hd3, gain = results["tone"]
        figures.append(f"hd3_2mhz_dbc = {hd3:.2f}")
        figures.append(f"tone_gain_2mhz_db = {gain:.3f}")

        # bw switched with the code held from a calibration in the other mode, which is the same code
        changed = [(wide["fc"], WIDE_CUTOFF), (narrow["fc"], NARROW_CUTOFF)]
        error, _ = worst_error_pct(changed)
        figures.append(f"fc_to_2mhz_mhz = {changed[0][0] / 1e6:.4f}")
        figures.append(f"fc_to_1mhz_mhz = {changed[1][0] / 1e6:.4f}")
        figures.append(f"mode_change_pct = {error:.2f}")
    except (RuntimeError, MeasureError, OSError, loops.NetlistError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print("\n".join(figures))
    print(f"cpu seconds: calibration {calibration_seconds:.1f}, all {child_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
