import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import kit  # noqa: E402
from measure import (MeasureError, attenuation_db, crossings, cutoff, held, integrated_noise,  # noqa: E402
                     read_wrdata, sample)

CLOCK = 32e6
RAMP = 1e-6
RESET = 1e-6
# done rises 302 clocks after the first clock edge that follows rst_n
STOP = 10.5e-6
WINDOWS = 5
WINDOW_CLOCKS = 16

NOISE_LOW = 10e3
NOISE_HIGH = 1e6
STOPBAND = 4e6

# filter nodes must sit this close to vcm at the operating point, or the filter has latched
COMMON_MODE_TOLERANCE = 0.1

BITS = ["code4", "code3", "code2", "code1", "code0"]
CALIBRATION_NODES = BITS + ["done", "rst_n", "vcm", "thp", "thn", "xcal.int_rst", "xcal.intp", "xcal.intn"]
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
    copy = folder / f"{name}.spice"
    copy.write_text(text.replace("$ROOT", str(ROOT)))
    return copy


def includes(paths):
    return "".join(f".include {path}\n" for path in paths)


def calibration_deck(header, netlist, folder):
    cells = [header, netlist, ROOT / "cells" / "bias.spice", ROOT / "cells" / "strongarm.spice", STANDARD_CELLS,
             level(folder, "drivers"), level(folder, "replica"), level(folder, "calibration")]
    saved = " ".join(f"v({node})" for node in CALIBRATION_NODES)
    return f"""MODILP trim bench: power-up calibration on transistors
{includes(cells)}
xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr bias
* ib1 to ib6 feed the filter, which this run leaves out

xcal vdd 0 refp refn thp thn vcm vcmr ib7 ib8 clk rst_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n done calibration

* supply and reference current
vsup vsup 0 pwl(0 0 {RAMP} {{vdd}})
rsup vsup vdd 0.2
iiref vdd iref pwl(0 0 {RAMP} 10u)
cpiref iref 0 2p

* floating reference and threshold, 1 kOhm and 20 pF a pin
vref refp_s refn_s 125m
rrefp refp_s refp 1k
rrefn refn_s refn 1k
cprefp refp 0 20p
cprefn refn 0 20p
vth thp_s thn_s 396.6m
rthp thp_s thp 1k
rthn thn_s thn 1k
cpthp thp 0 20p
cpthn thn 0 20p

* clock from 50 Ohm with 1 ns edges
* no pin capacitor: clk enters the logic's input bridge directly, as in the calibration block
vclk clk_s 0 pulse(0 {{vdd}} 0 1n 1n {0.5 / CLOCK - 1e-9:.6g} {1 / CLOCK:.6g})
rclk clk_s clk 50

* reset
vrst rst_s 0 pwl(0 0 {RESET} 0 {RESET + 1e-9:.6g} {{vdd}})
rrst rst_s rst_n 1k
cprst rst_n 0 1p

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
cldone done 0 0.5p

.control
save {saved}
tran 2n {STOP:.6g} 0 10n
rusage all
wrdata calibration.txt {saved}
.endc
.end
"""


def filter_deck(header, netlist, folder, code, vcm):
    cells = [header, netlist, ROOT / "cells" / "bias.spice", STANDARD_CELLS, level(folder, "filter")]
    drivers = []
    for bit in range(4, -1, -1):
        drive = "{vdd}" if code >> bit & 1 else "0"
        drivers += [f"vd{bit} d{bit} 0 {drive}",
                    f"xc{bit}a code{bit}_n d{bit} vdd 0 sg13g2_inv_4",
                    f"xc{bit}b code{bit} code{bit}_n vdd 0 sg13g2_inv_4",
                    f"cwc{bit} code{bit} 0 100f",
                    f"cwc{bit}n code{bit}_n 0 100f"]
    nodes = ["xfilter.v1p", "xfilter.v1n", "xfilter.v2p", "xfilter.v2n", "outp", "outn"]
    nodeset = " ".join(f"v({node})={vcm:.4f}" for node in nodes)
    operating = "\n".join(f"let op_{node.split('.')[-1]} = v({node})" for node in nodes + ["vcm"])
    printed = " ".join(f"op_{node.split('.')[-1]}" for node in nodes + ["vcm"])
    saved = " ".join(f"v({node})" for node in nodes + ["vcm", "inp_s", "inn_s"])
    drivers = "\n".join(drivers)
    return f"""MODILP trim bench: filter response and noise at code {code}
{includes(cells)}
xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr bias

xfilter vdd 0 inp inn outp outn vcm ib1 ib2 ib3 ib4 ib5 ib6
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n filter

vsup vdd 0 {{vdd}}
iiref vdd iref 10u
cpiref iref 0 2p

* settled code through kit inverter pairs, with the code-line wires
{drivers}
cwvcm vcm 0 100f

* differential source around vcm, 1 kOhm a side
* the source resistors are noiseless so that the noise figure is the filter's own
ecm cm_s 0 vcm 0 1
vin inp_s inn_s dc 0 ac 1
einn inn_s cm_s inp_s inn_s -0.5
rinp inp_s inp 1k noisy=0
rinn inn_s inn 1k noisy=0
cpinp inp 0 1p
cpinn inn 0 1p

* next stage
clop outp 0 0.5p
clon outn 0 0.5p

.nodeset {nodeset}

.control
* KLU gives wrong .noise results
option sparse
save {saved}
op
{operating}
print {printed}
ac dec 100 1k 20Meg
let h = (v(outp) - v(outn)) / (v(inp_s) - v(inn_s))
wrdata filter_ac.txt h
* .noise keeps only what the save list names, so the list goes
delete all
noise v(outp, outn) vin dec 50 {NOISE_LOW:.6g} {NOISE_HIGH:.6g} 1
setplot noise1
wrdata filter_noise.txt inoise_spectrum
setplot noise2
print all
rusage all
.endc
.end
"""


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


def calibrate(folder, header, netlist, vdd):
    kit.ngspice(calibration_deck(header, netlist, folder), folder, "calibration", minutes=3)
    t, waves = read_wrdata(folder / "calibration.txt", [f"v({node})" for node in CALIBRATION_NODES])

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


def respond(folder, header, netlist, code, vcm):
    log = kit.ngspice(filter_deck(header, netlist, folder, code, vcm), folder, "filter", minutes=3)
    values = kit.printed(log)

    operating = {name: values.get(f"op_{name}") for name in ["v1p", "v1n", "v2p", "v2n", "outp", "outn", "vcm"]}
    missing = [name for name, value in operating.items() if value is None]
    if missing:
        raise MeasureError(f"operating point of {', '.join(missing)} not printed")
    for name, value in operating.items():
        if abs(value - operating["vcm"]) > COMMON_MODE_TOLERANCE:
            raise MeasureError(f"filter node {name} sits at {value:.3f} V against vcm {operating['vcm']:.3f} V "
                               f"at the operating point")

    f, response = read_wrdata(folder / "filter_ac.txt", "h", complex=True)
    response = response["h"]
    fc = cutoff(f, response)
    attenuation = attenuation_db(f, response, STOPBAND)

    f, density = read_wrdata(folder / "filter_noise.txt", "inoise_spectrum")
    noise = integrated_noise(f, density["inoise_spectrum"], NOISE_LOW, NOISE_HIGH)
    if "inoise_total" not in values:
        raise MeasureError("ngspice printed no inoise_total")
    if abs(values["inoise_total"] / noise - 1) > 0.02:
        raise MeasureError(f"integrated input noise {noise * 1e6:.2f} uVrms disagrees with ngspice's "
                           f"{values['inoise_total'] * 1e6:.2f} uVrms")

    # every rppd of the six cells must show thermal noise, since a silent resistor model reads low
    thermal = {}
    for match in re.finditer(r"(?m)^onoise_total_n\.xfilter\.(x\w+)\.(x\w+)\.n\w+_body thermal noise\s*=\s*(\S+)", log):
        thermal[(match[1], match[2])] = float(match[3])
    resistors = rppd_instances()
    cells = ["xga", "xgb", "xgc", "xgd", "xge", "xgq"]
    silent = [f"{cell}.{name}" for cell in cells for name in resistors if not thermal.get((cell, name), 0) > 0]
    if not resistors or silent:
        raise MeasureError(f"rppd resistors without thermal noise in .noise: {', '.join(silent) or 'none found'}")
    if "onoise_total" not in values:
        raise MeasureError("ngspice printed no onoise_total")
    share = sum(thermal[(cell, name)] ** 2 for cell in cells for name in resistors) / values["onoise_total"] ** 2

    gain = 20 * np.log10(abs(response[0]))
    return fc, attenuation, noise, share, gain


def main():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        code, window_starts, window_ends, threshold, vcm = calibrate(folder, header, netlist, vdd)
        calibration_seconds = child_seconds()
        print(f"code = {code}")
        for bit, value in zip(range(4, -1, -1), window_starts):
            print(f"window_start_mv_b{bit} = {value:.4f}")
        for bit, value, level in zip(range(4, -1, -1), window_ends, threshold):
            print(f"window_end_over_threshold_mv_b{bit} = {value - level:.2f}")

        fc, attenuation, noise, share, gain = respond(folder, header, netlist, code, vcm)
    except (RuntimeError, MeasureError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"passband_gain_db = {gain:.3f}")
    print(f"fc_mhz = {fc / 1e6:.4f}")
    print(f"atten_4mhz_db = {attenuation:.2f}")
    # a .noise estimate on transistors at the settled code, since ngspice has no periodic noise analysis
    print(f"noise_uvrms = {noise * 1e6:.2f}")
    print(f"rppd_noise_pct = {share * 100:.1f}")
    print(f"cpu seconds: calibration {calibration_seconds:.1f}, filter {child_seconds() - calibration_seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
