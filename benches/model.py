import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]

import kit  # noqa: E402
import loops  # noqa: E402
import trim  # noqa: E402
from cell_char import odd_fit, output_conductance, static_hd3  # noqa: E402
from measure import MeasureError, cutoff, integrated_noise, read_wrdata  # noqa: E402
from measure.model import capacitance, dynamic_range_db, odd_terms, pole, steps, white_and_flicker  # noqa: E402

MODEL = ROOT / "build" / "veriloga" / "gm_cell.osdi"
MODULE = "gm_cell_model"
FILTER = ROOT / "circuit" / "filter.spice"

CODES = range(32)
COMPARED_CODES = (0, 16, 31)
HD3_CODES = (0, 22, 31)

TONE = 0.150            # differential peak of the 300 mVpp tone
SWEEP_STEP = 0.005
GM_SPAN = 0.020
OUTPUT_SPAN = 0.010
AC_FREQUENCY = 1e6
# the model filter's sweep is the trim bench's, so both cut-offs are read alike
SWEEP = "dec 100 1k 20Meg"
NOISE_SWEEP = "dec 10 1k 10Meg"
NOISE_FIT = (1e3, 1e6)
NOISE_BAND = (trim.NOISE_LOW, trim.NOISE_HIGH)
# differential load while the cell's noise is simulated, noiseless
NOISE_LOAD = 200e3
# the model's common-mode conductance to vcm, a stand-in for the cell's CMFB at DC
COMMON_MODE_G = 100e-6

CODE_NETS = {f"c{bit}{end}": f"code{bit}{end}" for bit in range(5) for end in ("", "_n")}


# block simulations of the transistor cell

def cell_deck(header, netlist, vdd):
    dut = loops.instance("xdut", netlist, "gm_cell", {"vss": "0", "ibias": "ib1", **CODE_NETS})
    drivers = loops.instance("xdrv", loops.DRIVERS, "sar_drivers", {"vss": "0"})
    loads = "\n".join(f"cw{line} {line} 0 100f" for line in CODE_NETS.values())
    spare = "\n".join(f"vib{k} ib{k} 0 0.5" for k in range(2, 9))
    saved = "save i(vod) i(vip) i(vin) v(vcm)"
    control = [saved, "op", "let op_vcm = v(vcm)", "print op_vcm"]
    for code in CODES:
        control += [f"alter vd_code{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(5)]
        control += [
            f"dc vid {-TONE - SWEEP_STEP:g} {TONE + SWEEP_STEP:g} {SWEEP_STEP:g}",
            f"wrdata input_code{code}.txt i(vod)",
            "destroy all",
            f"dc vod {-OUTPUT_SPAN:g} {OUTPUT_SPAN:g} {OUTPUT_SPAN / 4:g}",
            f"wrdata output_code{code}.txt i(vod)",
            "destroy all",
            "alter @vid[acmag]=1",
            f"ac lin 3 {AC_FREQUENCY:g} {2 * AC_FREQUENCY:g}",
            f"wrdata ac_input_code{code}.txt i(vod) i(vip) i(vin)",
            "destroy all",
            "alter @vid[acmag]=0",
            "alter @vod[acmag]=1",
            f"ac lin 3 {AC_FREQUENCY:g} {2 * AC_FREQUENCY:g}",
            f"wrdata ac_output_code{code}.txt i(vod)",
            "destroy all",
            "alter @vod[acmag]=0",
            "alter @vid[acmag]=1",
            f"alter rod {NOISE_LOAD:g}",
            # .noise keeps only what a save list names, so the list goes for it
            "delete all",
            f"noise v(outp, outn) vid {NOISE_SWEEP}",
            "setplot previous",
            f"wrdata noise_code{code}.txt inoise_spectrum",
            "destroy all",
            "alter rod 1m",
            "alter @vid[acmag]=0",
            saved,
        ]
    control = "\n".join(control)
    return f"""* gm_cell block simulations for its model, every code
.include {header}
.include {netlist}
.include {ROOT / "cells" / "bias.spice"}
.include {loops.STDCELLS}
.include {loops.DRIVERS}
.include {loops.STIMULUS}
.options reltol=1e-5

xsupply vdd iref supply
{loops.MODES}xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
{spare}
cwvcm vcm 0 100f

{dut}

* inputs about vcm, driven differentially; vip and vin sense the input currents
einc inc 0 vcm 0 1
vid vid 0 dc 0 ac 0
eip inp_s inc vid 0 0.5
ein inn_s inc vid 0 -0.5
vip inp_s inp 0
vin inn_s inn 0

* outputs held differentially, their common mode left to the cell's CMFB; vod carries the current that
* leaves outp. rod is raised to a noiseless load for .noise.
rod outp od 1m noisy=0
vod od outn dc 0 ac 0

{drivers}
{loops.logic_levels(vdd, 0, True)}
cldone done 0 0.5p
{loads}

.control
{control}
.endc
.end
"""


def characterise(folder, header, netlist, vdd):
    """The model's parameters at every code, and vcm, from block simulations of one cell."""
    log = kit.ngspice(cell_deck(header, netlist, vdd), folder, "cell", minutes=20)
    printed = kit.printed(log)
    if "op_vcm" not in printed:
        raise MeasureError("the cell deck printed no vcm")

    parameters = {}
    for code in CODES:
        v, current = read_wrdata(folder / f"input_code{code}.txt", "i(vod)")
        current = current["i(vod)"]
        gm = odd_fit(v, current, GM_SPAN, 3)[0]
        a3, a5 = odd_terms(v, current, gm, TONE)
        vod, output = read_wrdata(folder / f"output_code{code}.txt", "i(vod)")
        f, driven = read_wrdata(folder / f"ac_input_code{code}.txt", ["i(vod)", "i(vip)", "i(vin)"], complex=True)
        _, held = read_wrdata(folder / f"ac_output_code{code}.txt", "i(vod)", complex=True)
        f_noise, noise = read_wrdata(folder / f"noise_code{code}.txt", "inoise_spectrum")
        if f.size != 3 or abs(f[0] / AC_FREQUENCY - 1) > 1e-9:
            raise MeasureError(f"code {code}: the .ac run did not start at {AC_FREQUENCY:g} Hz with three points")
        white, flicker = white_and_flicker(f_noise, noise["inoise_spectrum"], *NOISE_FIT)
        parameters[code] = {
            "gm": gm, "a3": a3, "a5": a5,
            "go": output_conductance(vod, output["i(vod)"]),
            # per side: the differential admittance of two capacitors in series is half of one
            "cin": 2 * capacitance(f[0], (driven["i(vip)"][0] - driven["i(vin)"][0]) / 2),
            "cout": 2 * capacitance(f[0], -held["i(vod)"][0]),
            "fp": pole(f[0], driven["i(vod)"][0]),
            "sw": white, "sf": flicker,
            "hd3": static_hd3(v, current, TONE),
        }
        if parameters[code]["go"] <= 0:
            raise MeasureError(f"code {code}: output conductance {parameters[code]['go']:.3g} S is not positive")
    return parameters, printed["op_vcm"]


# model

def model_cards(parameters):
    names = ("gm", "a3", "a5", "go", "cin", "cout", "fp", "sw", "sf")
    lines = [f".model gm_code{code} {MODULE} " + " ".join(f"{name}={row[name]:.9g}" for name in names)
             + f" gcm={COMMON_MODE_G:g}" for code, row in parameters.items()]
    return "\n".join(lines) + "\n"


def model_cells(ports):
    """One subcircuit a code with the transconductor's ports, around its model card.

    The cell's sense resistors stay, so that cms follows the output common mode, but noiseless,
    because the model's input noise already holds them.
    """
    missing = {"inp", "inn", "outp", "outn", "vcm", "cms"} - set(ports)
    if missing:
        raise loops.NetlistError(f"gm_cell has no port {', '.join(sorted(missing))}")
    text = []
    for code in CODES:
        text.append(f""".subckt gm_cell_code{code} {" ".join(ports)}
ncell inp inn outp outn vcm gm_code{code}
rsensep outp cms 2meg noisy=0
rsensen outn cms 2meg noisy=0
.ends gm_cell_code{code}
""")
    return "\n".join(text)


def model_filters():
    """The filter once a code, each copy built from that code's model cells and the kit's capacitors."""
    lines = loops.logical_lines(FILTER.read_text())
    first, last = loops.subckt_span(lines, "filter")
    body = lines[first:last + 1]
    copies = []
    for code in CODES:
        copy = []
        for line in body:
            tokens = line.split()
            if tokens[0].lower() == ".subckt":
                tokens[1] = f"filter_code{code}"
            elif tokens[0].lower() == ".ends":
                tokens = [".ends", f"filter_code{code}"]
            elif tokens[-1] == "gm_cell":
                tokens[-1] = f"gm_cell_code{code}"
            copy.append(" ".join(tokens))
        if not any(line.endswith(f" gm_cell_code{code}") for line in copy):
            raise loops.NetlistError("the filter has no gm_cell instance")
        copies.append("\n".join(copy))
    return "\n\n".join(copies) + "\n"


def model_deck(header, cards, ports, vdd, vcm, codes, control, extra="", source="ac_magnitude=1"):
    filter_ports = loops.ports(FILTER, "filter")
    lines = []
    for code in codes:
        nets = {"vss": "0", "inp": f"inp{code}", "inn": f"inn{code}", "outp": f"outp{code}", "outn": f"outn{code}"}
        nets.update({port: "0" for port in filter_ports if port.startswith("ib") or port in CODE_NETS})
        nets.update({"wide": "0", "wide_n": "vdd", "sleep": "0", "sleep_n": "vdd"})
        lines += [f"xsource{code} inp{code} inn{code} vcm signal_source {source}",
                  f"xfilter{code} " + " ".join(nets.get(port, port) for port in filter_ports) + f" filter_code{code}",
                  f"xload{code} outp{code} outn{code} output_load"]
    newline = "\n"
    return f"""* gm_cell model: the filter of model cells at codes {codes[0]} to {codes[-1]}
.include {header}
.include {loops.STIMULUS}
{cards}
{model_cells(ports)}
{model_filters()}
vdd vdd 0 {vdd:.6g}
vvcm vcm 0 {vcm:.6g}

{newline.join(lines)}
{extra}

.control
{control}
.endc
.end
"""


def response_control(codes):
    responses = [f"let h{code} = (v(outp{code}) - v(outn{code})) / (v(xsource{code}.inp_s) - v(xsource{code}.inn_s))"
                 for code in codes]
    return "\n".join([
        f"ac {SWEEP}",
        *responses,
        "wrdata model_ac.txt " + " ".join(f"h{code}" for code in codes),
    ])


def model_cutoffs(folder, codes):
    f, responses = read_wrdata(folder / "model_ac.txt", [f"h{code}" for code in codes], complex=True)
    return np.array([cutoff(f, responses[f"h{code}"]) for code in codes])


def sweep_control():
    """Static transfer of the model cell at the codes of the static check, then every filter's response."""
    static = " ".join(f"i(vstatic{code})" for code in HD3_CODES)
    return "\n".join([
        f"dc vsid {-TONE - SWEEP_STEP:g} {TONE + SWEEP_STEP:g} {SWEEP_STEP:g}",
        f"wrdata model_static.txt {static}",
        "destroy all",
        response_control(CODES),
    ])


def static_cells():
    """The model cell alone at the codes of the static check: inputs about vcm, outputs held differentially."""
    lines = ["vsid sid 0 0", "esinp sinp vcm sid 0 0.5", "esinn sinn vcm sid 0 -0.5"]
    for code in HD3_CODES:
        lines += [f"nstatic{code} sinp sinn soutp{code} soutn{code} vcm gm_code{code}",
                  f"vstatic{code} soutp{code} soutn{code} 0"]
    return "\n".join(lines)


def noise_control(code):
    return "\n".join([
        f"noise v(outp{code}, outn{code}) v.xsource{code}.vin dec 50 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
        "setplot previous",
        "wrdata model_noise.txt inoise_spectrum",
    ])


# run

def compare(folder, header, netlist, vdd):
    parameters, vcm = characterise(folder, header, netlist, vdd)
    cards = model_cards(parameters)
    (folder / "gm_cell_models.lib").write_text(cards)
    ports = loops.ports(netlist, "gm_cell")

    # the transistor filter, as the trim bench simulates it, in threads beside the model's sweep
    with ThreadPoolExecutor(max_workers=len(COMPARED_CODES)) as pool:
        transistors = {code: pool.submit(trim.respond, folder, header, netlist, code, vcm, f"filter_code{code}",
                                         noise=False) for code in COMPARED_CODES}
        kit.ngspice(model_deck(header, cards, ports, vdd, vcm, CODES, sweep_control(), static_cells()), folder,
                    "model", minutes=20)
        transistor_fc = {code: run.result()["fc"] for code, run in transistors.items()}
    model_fc = model_cutoffs(folder, CODES)
    v, static = read_wrdata(folder / "model_static.txt", [f"i(vstatic{code})" for code in HD3_CODES])
    model_hd3 = {code: static_hd3(v, static[f"i(vstatic{code})"], TONE) for code in HD3_CODES}

    noise_code = int(np.argmin(np.abs(model_fc - 1e6)))
    kit.ngspice(model_deck(header, cards, ports, vdd, vcm, [noise_code], noise_control(noise_code)), folder,
                "model_noise", minutes=20)
    f, density = read_wrdata(folder / "model_noise.txt", "inoise_spectrum")
    noise = integrated_noise(f, density["inoise_spectrum"], *NOISE_BAND)
    return {"parameters": parameters, "vcm": vcm, "model_fc": model_fc, "model_hd3": model_hd3,
            "transistor_fc": transistor_fc, "noise_code": noise_code, "noise": noise}


def figures(found):
    parameters, model_fc, transistor_fc = found["parameters"], found["model_fc"], found["transistor_fc"]
    errors = {code: 100 * abs(model_fc[code] / fc - 1) for code, fc in transistor_fc.items()}
    step = steps(model_fc)
    lines = [f"fc_error_pct = {max(errors.values()):.3f}"]
    for code, fc in transistor_fc.items():
        lines += [f"fc_transistor_mhz_code{code} = {fc / 1e6:.4f}", f"fc_model_mhz_code{code} = {model_fc[code] / 1e6:.4f}",
                  f"fc_error_pct_code{code} = {errors[code]:.3f}"]
    lines += [f"step_min_pct = {step.min():.3f}", f"step_min_code = {int(np.argmin(step))}",
              f"step_max_pct = {step.max():.3f}", f"step_max_code = {int(np.argmax(step))}"]
    lines += [f"dr_db = {dynamic_range_db(TONE, found['noise']):.2f}", f"dr_code = {found['noise_code']}",
              f"model_noise_uvrms = {found['noise'] * 1e6:.2f}"]
    for code in HD3_CODES:
        cell, model = parameters[code]["hd3"], found["model_hd3"][code]
        lines += [f"hd3_cell_code{code}_dbc = {cell:.2f}", f"hd3_model_code{code}_dbc = {model:.2f}",
                  f"hd3_difference_code{code}_db = {model - cell:.2f}"]
    rows = list(parameters.values())
    lines += [f"vcm_v = {found['vcm']:.4f}",
              f"gm_code0_us = {rows[0]['gm'] * 1e6:.3f}", f"gm_code31_us = {rows[-1]['gm'] * 1e6:.3f}",
              f"go_max_us = {max(row['go'] for row in rows) * 1e6:.4f}",
              f"cin_ff = {np.mean([row['cin'] for row in rows]) * 1e15:.1f}",
              f"cout_ff = {np.mean([row['cout'] for row in rows]) * 1e15:.1f}",
              f"pole_min_mhz = {min(row['fp'] for row in rows) / 1e6:.2f}",
              f"pole_max_mhz = {max(row['fp'] for row in rows) / 1e6:.2f}",
              f"white_nv = {np.sqrt(rows[16]['sw']) * 1e9:.2f}",
              f"flicker_corner_khz = {rows[16]['sf'] / rows[16]['sw'] / 1e3:.2f}"]
    return lines


def main():
    folder, header, netlist, vdd = loops.command_run("model")
    if not MODEL.is_file():
        print(f"model: no compiled model at {MODEL}; run make", file=sys.stderr)
        return 1

    try:
        lines = figures(compare(folder, header, netlist, vdd))
    except (RuntimeError, MeasureError, OSError, loops.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu seconds: {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
