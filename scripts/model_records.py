#!/usr/bin/env python3
"""Long spectra and the trim-code sweep of the Verilog-A model at every corner, recorded in doc/model_records.md."""

import argparse
import hashlib
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

import kit

sys.path[:0] = [str(kit.ROOT), str(kit.ROOT / "benches")]
import loops  # noqa: E402
import model  # noqa: E402
from excess_phase import header_text  # noqa: E402
from measure import MeasureError, gain_db, harmonics, read_wrdata  # noqa: E402
from measure.checks import finite  # noqa: E402
from measure.model import step_extremes  # noqa: E402
from measure.spectrum import FLOOR_DBC  # noqa: E402

RUNS = kit.ROOT / "build" / "model_records"
RECORD = kit.ROOT / "doc" / "model_records.md"
PLOT = kit.ROOT / "doc" / "plots" / "cutoff_vs_code.png"
EXTRACTED = kit.ROOT / "build" / "extracted" / "gm_cell_merged.spice"
LIMITS = kit.ROOT / "signoff" / "modilp.limits.toml"
PARTS = ("sweep", "spectra")
TARGETS = {"sweep": "make model-sweep", "spectra": "make model-spectra"}

TARGET_FC = 1e6
TONE = 200e3
AMPLITUDES_MVPP = (75, 150, 225, 300)
SETTLE_CYCLES = 5
RECORD_CYCLES = 20
TIME_STEP = 5e-9
# tighter than the header's reltol, so that the solver's own error sits well under the fifth harmonic
TONE_OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"
ORDERS = (3, 5)
# a harmonic this close to the same run without the odd terms is numerical or from the capacitors
FLOOR_MARGIN_DB = 10.0

# differential nodes of one model filter; each is the input of at least one cell
NODES = {"in": ("inp{code}", "inn{code}"), "v1": ("xfilter{code}.v1p", "xfilter{code}.v1n"),
         "v2": ("xfilter{code}.v2p", "xfilter{code}.v2n"), "out": ("outp{code}", "outn{code}")}
VECTORS = [f"d_{name}" for name in NODES]


def limits():
    """The locked rows that the records are held to, by name."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
        gain = [row for row in rows.values() if row.get("figure") == "top.tone_gain_db"]
        return {"step_max_pct": rows["trim_step"]["max"], "step_min_pct": rows["trim_monotonic"]["min"],
                "hd3_dbc": rows["hd3"]["max"], "hd3_stretch_dbc": rows["hd3_extracted"]["max"],
                "gain_db": [(row["min"], row["max"], row.get("corners")) for row in gain]}
    except KeyError as error:
        raise MeasureError(f"{LIMITS.name} has no row or field {error}") from None


# measurement

def levels_dbc(peaks):
    """{order: dBc} of harmonic peak amplitudes (index 0 the fundamental); None under the numerical floor."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.size < max(ORDERS) or not np.all(np.isfinite(peaks)) or peaks[0] <= 0:
        raise MeasureError(f"harmonics {peaks!r} hold no fundamental and orders up to {max(ORDERS)}")
    found = {}
    for order in ORDERS:
        ratio = peaks[order - 1] / peaks[0]
        level = 20 * np.log10(ratio) if ratio > 0 else -np.inf
        found[order] = float(level) if level >= FLOOR_DBC else None
    return found


def tone_figures(path, cycles=RECORD_CYCLES):
    """HD3 and HD5 at the output, the tone gain from the filter's input pins and the largest cell input.

    Every figure is taken over the last `cycles` periods of the record.
    """
    t, v = read_wrdata(path, VECTORS)
    waves = {name: v[f"d_{name}"] for name in NODES}
    levels = levels_dbc(harmonics(t, waves["out"], TONE, max(ORDERS), cycles))
    window = t >= t[-1] - cycles / TONE * (1 + 1e-9)
    return {
        "hd3_dbc": levels[3], "hd5_dbc": levels[5],
        "gain_db": gain_db(t, waves["in"], waves["out"], TONE, cycles),
        "input_peak_mv": {name: 1e3 * float(np.max(np.abs(wave[window]))) for name, wave in waves.items()},
    }


def near_floor(level, floor):
    if level is None:
        return True
    return floor is not None and level - floor < FLOOR_MARGIN_DB


def code_nearest(fc, target=TARGET_FC):
    fc = np.asarray(fc, dtype=float)
    if fc.ndim != 1 or fc.size == 0 or not np.all(np.isfinite(fc)) or np.any(fc <= 0):
        raise MeasureError("cut-offs must be positive and finite")
    return int(np.argmin(np.abs(fc - target)))


# simulation

def corner_cells(folder, c, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(c))
    parameters, vcm = model.characterise(folder, header, netlist, c.vdd)
    return header, parameters, vcm


def model_sweep(folder, header, parameters, vcm, c, ports):
    deck = model.model_deck(header, model.model_cards(parameters), ports, c.vdd, vcm, model.CODES,
                            model.response_control(model.CODES))
    kit.ngspice(deck, folder, "sweep", minutes=3)
    return model.model_cutoffs(folder, model.CODES)


def tone_control(code, name):
    stop = (SETTLE_CYCLES + RECORD_CYCLES) / TONE
    sides = {node: [net.format(code=code) for net in pair] for node, pair in NODES.items()}
    differences = [f"let d_{node} = v({positive}) - v({negative})" for node, (positive, negative) in sides.items()]
    return "\n".join([
        "save " + " ".join(f"v({net})" for pair in sides.values() for net in pair),
        f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}",
        *differences,
        f"wrdata {name}.txt " + " ".join(VECTORS),
    ])


def tone_run(folder, header, parameters, vcm, c, ports, code, mvpp, name):
    # signal_source drives twice its amplitude differentially
    source = f"amplitude={mvpp / 4e3:g} frequency={TONE:g}"
    deck = model.model_deck(header, model.model_cards(parameters), ports, c.vdd, vcm, [code],
                            tone_control(code, name), extra=TONE_OPTIONS, source=source)
    kit.ngspice(deck, folder, name, minutes=5)
    return tone_figures(folder / f"{name}.txt")


def run_sweep(c, netlist):
    begun = time.time()
    folder = RUNS / "sweep" / c.name
    header, parameters, vcm = corner_cells(folder, c, netlist)
    fc = model_sweep(folder, header, parameters, vcm, c, loops.ports(netlist, "gm_cell"))
    return {"vcm": vcm, "fc_hz": fc.tolist(), "seconds": time.time() - begun}


def run_spectra(c, netlist, amplitudes):
    begun = time.time()
    folder = RUNS / "spectra" / c.name
    header, parameters, vcm = corner_cells(folder, c, netlist)
    ports = loops.ports(netlist, "gm_cell")
    fc = model_sweep(folder, header, parameters, vcm, c, ports)
    code = code_nearest(fc)

    # the same filter with the odd terms removed gives the floor of the solver and the kit's capacitors
    linear = {number: {**row, "a3": 0.0, "a5": 0.0} for number, row in parameters.items()}
    tones = []
    for mvpp in amplitudes:
        found = tone_run(folder, header, parameters, vcm, c, ports, code, mvpp, f"tone_{mvpp:g}mvpp")
        floor = tone_run(folder, header, linear, vcm, c, ports, code, mvpp, f"linear_{mvpp:g}mvpp")
        tones.append({"mvpp": mvpp, **found, "floor_hd3_dbc": floor["hd3_dbc"], "floor_hd5_dbc": floor["hd5_dbc"]})
    return {"vcm": vcm, "code": code, "fc_hz": float(fc[code]), "a3": parameters[code]["a3"],
            "a5": parameters[code]["a5"], "tones": tones, "seconds": time.time() - begun}


def run_part(part, corners, netlist, jobs, amplitudes):
    begun = time.time()
    started = datetime.now(timezone.utc)
    if part == "sweep":
        work = lambda name: run_sweep(kit.corner(name), netlist)  # noqa: E731
    else:
        work = lambda name: run_spectra(kit.corner(name), netlist, amplitudes)  # noqa: E731
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(corners, pool.map(work, corners)))
    return {
        "part": part, "target": TARGETS[part],
        "command": " ".join([shown(sys.executable), shown(sys.argv[0]), *sys.argv[1:]]),
        "netlist": shown(netlist), "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest()[:12],
        "date": started.strftime("%Y-%m-%d %H:%M UTC"), "jobs": jobs, "seconds": time.time() - begun,
        "corners": results,
    }


# record

def shown(path):
    try:
        return str(Path(path).absolute().relative_to(kit.ROOT))
    except ValueError:
        return str(path)


def load_part(part):
    """The stored results of one part, or None when the part has not been run in this build."""
    path = RUNS / f"{part}.json"
    if not path.exists():
        return None
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    return check_part(found, part, path)


def require(row, keys, where):
    if not isinstance(row, dict):
        raise MeasureError(f"{where}: not a table")
    missing = [key for key in keys if key not in row]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")


def check_part(found, part, where):
    """The results of one part as loaded from JSON; anything missing or out of range raises."""
    require(found, ("part", "command", "target", "netlist", "netlist_sha256", "date", "jobs", "seconds", "corners"),
            where)
    if found["part"] != part:
        raise MeasureError(f"{where}: holds part {found['part']!r}, expected {part!r}")
    if not isinstance(found["corners"], dict) or not found["corners"]:
        raise MeasureError(f"{where}: no corner")
    for name, result in found["corners"].items():
        if name not in kit.CORNERS:
            raise MeasureError(f"{where}: unknown corner {name!r}")
        at = f"{where}, {name}"
        require(result, ("fc_hz", "seconds") + (("code", "tones") if part == "spectra" else ()), at)
        fc = finite(np.atleast_1d(result["fc_hz"]), f"{at} cut-off")
        if np.any(fc <= 0):
            raise MeasureError(f"{at}: cut-off is not positive")
        if part == "sweep" and fc.size != len(model.CODES):
            raise MeasureError(f"{at}: {fc.size} cut-offs, not {len(model.CODES)}")
        if part == "spectra":
            if not isinstance(result["tones"], list) or not result["tones"]:
                raise MeasureError(f"{at}: no tone")
            for tone in result["tones"]:
                require(tone, ("mvpp", "hd3_dbc", "hd5_dbc", "gain_db", "floor_hd3_dbc", "floor_hd5_dbc",
                               "input_peak_mv"), at)
                require(tone["input_peak_mv"], NODES, at)
                finite([tone["mvpp"], tone["gain_db"], *tone["input_peak_mv"].values()], f"{at} tone")
                for key in ("hd3_dbc", "hd5_dbc", "floor_hd3_dbc", "floor_hd5_dbc"):
                    if tone[key] is not None:
                        finite([tone[key]], f"{at} {key}")
    return found


def dbc(level):
    return f"under {FLOOR_DBC:g}" if level is None else f"{level:.1f}"


def sweep_misses(sweep, held):
    misses = []
    for name, result in sweep["corners"].items():
        fc = np.asarray(result["fc_hz"])
        found = step_extremes(fc)
        if not found["rising"]:
            falling = np.flatnonzero(np.diff(fc) <= 0)
            misses.append(f"At {name} the cut-off does not rise from code {falling[0]} to {falling[0] + 1}.")
        if found["largest_pct"] > held["step_max_pct"]:
            misses.append(f"At {name} the largest step is {found['largest_pct']:.2f}% (code {found['largest_code']} "
                          f"to {found['largest_code'] + 1}), above {held['step_max_pct']:g}%.")
        if found["least_pct"] < held["step_min_pct"]:
            misses.append(f"At {name} the least step is {found['least_pct']:.2f}% (code {found['least_code']} "
                          f"to {found['least_code'] + 1}), below {held['step_min_pct']:g}%.")
        if not fc.min() <= TARGET_FC <= fc.max():
            misses.append(f"At {name} the cut-off spans {fc.min() / 1e6:.3f} to {fc.max() / 1e6:.3f} MHz, "
                          f"which misses {TARGET_FC / 1e6:g} MHz.")
    return misses


def spectra_misses(spectra, held):
    misses = []
    for name, result in spectra["corners"].items():
        for tone in result["tones"]:
            what = f"At {name}, {tone['mvpp']:g} mVpp"
            if tone["hd3_dbc"] is not None and tone["hd3_dbc"] > held["hd3_dbc"]:
                misses.append(f"{what}, HD3 is {tone['hd3_dbc']:.1f} dBc, above {held['hd3_dbc']:g} dBc.")
            for low, high, corners in held["gain_db"]:
                if (corners is None or name in corners) and not low <= tone["gain_db"] <= high:
                    misses.append(f"{what}, the tone gain is {tone['gain_db']:.2f} dB, outside {low:g} to {high:g} dB.")
    return misses


def beyond_fit(spectra):
    """One sentence an amplitude and node for the runs in which a cell input leaves the fitted span of a3 and a5."""
    span = 1e3 * model.TONE
    found = {}
    for name, result in spectra["corners"].items():
        for tone in result["tones"]:
            node, peak = max(tone["input_peak_mv"].items(), key=lambda item: item[1])
            if peak > span * (1 + 1e-6):
                found.setdefault((tone["mvpp"], node), []).append((name, peak))
    notes = []
    for (mvpp, node), runs in found.items():
        peak = max(value for _, value in runs)
        corners = ", ".join(name for name, _ in runs)
        notes.append(f"At {mvpp:g} mVpp node {node} reaches up to {peak:.1f} mV ({corners}), "
                     f"{100 * (peak / span - 1):.1f}% beyond the fitted {span:g} mV, so the polynomial is extrapolated "
                     f"over the top of that swing.")
    return notes


def sweep_section(sweep, held):
    corners = list(sweep["corners"])
    lines = ["## Trim-code sweep", "",
             "The model filter is swept from 1 kHz to 20 MHz at 100 points a decade at every code (the sweep of "
             "the trim testbench), and the cut-off is the first crossing 3.01 dB under the response at 1 kHz. "
             "A step is the rise of the cut-off from one code to the next, in percent of the lower code's cut-off. "
             f"Every step must be positive, at least {held['step_min_pct']:g}% and at most "
             f"{held['step_max_pct']:g}%.", "",
             "| corner | code 0 (MHz) | code 31 (MHz) | least step (%) | at codes | largest step (%) | at codes "
             "| every step positive |",
             "|---|---|---|---|---|---|---|---|"]
    for name in corners:
        fc = np.asarray(sweep["corners"][name]["fc_hz"])
        found = step_extremes(fc)
        lines.append(f"| {name} | {fc[0] / 1e6:.4f} | {fc[-1] / 1e6:.4f} | {found['least_pct']:.3f} "
                     f"| {found['least_code']} to {found['least_code'] + 1} | {found['largest_pct']:.3f} "
                     f"| {found['largest_code']} to {found['largest_code'] + 1} "
                     f"| {'yes' if found['rising'] else 'no'} |")
    misses = sweep_misses(sweep, held)
    lines += ["", *(misses or ["Every corner meets the step limits, and every cut-off range holds 1 MHz."]), ""]
    lines += [f"![cut-off against code](plots/{PLOT.name})", "",
              "The cut-off at every code (MHz) is:", "",
              "| code | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for code in model.CODES:
        lines.append(f"| {code} | " + " | ".join(f"{sweep['corners'][name]['fc_hz'][code] / 1e6:.4f}"
                                               for name in corners) + " |")
    return lines + [""]


def spectra_section(spectra, held):
    lines = ["## Long spectra", "",
             f"At every corner the model filter runs at the code whose model cut-off lies nearest "
             f"{TARGET_FC / 1e6:g} MHz, driven by signal_source (the testbench's 1 kOhm a side) with a "
             f"{TONE / 1e3:g} kHz tone. The transient settles for {SETTLE_CYCLES} periods and the spectrum is "
             f"taken over the next {RECORD_CYCLES} periods, with a time step of at most {TIME_STEP * 1e9:g} ns. "
             f"HD3 and HD5 are read at the filter output and the tone gain from the filter's input pins to its "
             f"output, so at 0.2 times the cut-off it stands for the passband gain.", "",
             f"The odd terms a3 and a5 are fitted to the cell over +/- {1e3 * model.TONE:g} mV "
             f"differential, so the amplitudes stay within {2e3 * model.TONE:g} mVpp differential at the input. "
             "The largest cell input column gives the peak differential voltage on any filter node, "
             "every one of which drives a cell. Each run is repeated with a3 and a5 set to zero, and that run's "
             "harmonics (floor) are what the solver and the kit's MIM capacitors give alone. A figure marked * lies "
             f"within {FLOOR_MARGIN_DB:g} dB of its floor and says only that the cells' share is no larger.", "",
             "| corner | code | cut-off (MHz) | amplitude (mVpp) | HD3 (dBc) | HD5 (dBc) | tone gain (dB) "
             "| floor HD3 (dBc) | floor HD5 (dBc) | largest cell input (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in spectra["corners"].items():
        for tone in result["tones"]:
            marks = {order: "*" if near_floor(tone[f"hd{order}_dbc"], tone[f"floor_hd{order}_dbc"]) else ""
                     for order in ORDERS}
            lines.append(f"| {name} | {result['code']} | {result['fc_hz'] / 1e6:.4f} | {tone['mvpp']:g} "
                         f"| {dbc(tone['hd3_dbc'])}{marks[3]} | {dbc(tone['hd5_dbc'])}{marks[5]} "
                         f"| {tone['gain_db']:.3f} | {dbc(tone['floor_hd3_dbc'])} | {dbc(tone['floor_hd5_dbc'])} "
                         f"| {max(tone['input_peak_mv'].values()):.1f} |")
    misses = spectra_misses(spectra, held)
    largest = max(tone["mvpp"] for result in spectra["corners"].values() for tone in result["tones"])
    worst = max((tone["hd3_dbc"] for result in spectra["corners"].values() for tone in result["tones"]
                 if tone["mvpp"] == largest and tone["hd3_dbc"] is not None), default=None)
    lines += ["", *(misses or [f"Every run meets HD3 of at most {held['hd3_dbc']:g} dBc and the tone gain rows."])]
    notes = beyond_fit(spectra)
    if notes:
        lines += ["", " ".join(notes)]
    if worst is not None:
        relation = "meets" if worst <= held["hd3_stretch_dbc"] else "misses"
        lines += ["", f"The worst HD3 at {largest:g} mVpp is {worst:.1f} dBc, which {relation} the "
                      f"stretch goal of {held['hd3_stretch_dbc']:g} dBc. The model is no substitute for the top "
                      f"testbench, whose HD3 on the extracted cells is the signed-off figure."]
    return lines + [""]


def runs_section(parts):
    lines = ["## Runs", "",
             "| part | command | corner | netlist | date | wall time (s) |", "|---|---|---|---|---|---|"]
    for found in parts:
        for name, result in found["corners"].items():
            lines.append(f"| {found['part']} | `{found['command']}` | {name} | {found['netlist']} "
                         f"(sha256 {found['netlist_sha256']}) | {found['date']} | {result['seconds']:.0f} |")
    lines += ["", "Each target runs the block simulations of the cell at every corner itself, and these take most of "
              "its time. The wall time runs from the start of the script to its end.", "",
              "| target | corners | ngspice runs at once | wall time |", "|---|---|---|---|"]
    for found in parts:
        minutes, seconds = divmod(round(found["seconds"]), 60)
        lines.append(f"| `{found['target']}` | {', '.join(found['corners'])} | {found['jobs']} "
                     f"| {found['seconds']:.0f} s ({minutes} min {seconds} s) |")
    return lines + [""]


def netlist_named(parts):
    netlists = {found["netlist"] for found in parts}
    if netlists == {shown(EXTRACTED)}:
        return f"the extracted cell ({shown(EXTRACTED)})"
    return "the gm_cell netlist named under Runs"


def record(sweep, spectra, held):
    parts = [found for found in (sweep, spectra) if found is not None]
    lines = ["# Model records", "",
             "Generated by scripts/model_records.py (`make model-sweep`, `make model-spectra`). Do not edit, rerun "
             "the targets.", "",
             "These records come from the Verilog-A model of gm_cell (veriloga/gm_cell.va) in the filter of "
             "circuit/filter.spice, with the kit's capacitors, at every corner of scripts/kit.py. At each corner "
             "the model's parameters come from the block simulations of the model bench (benches/model.py) on "
             f"{netlist_named(parts)}, so gm, a3, a5, the output conductance, both capacitances and the "
             "excess-phase pole are fitted at each of the 32 codes. The model is continuous-time only and has no "
             "calibration, so the code is set directly.", "",
             "| corner | process | supply (V) | temperature (C) | passives |", "|---|---|---|---|---|"]
    for c in kit.CORNERS.values():
        lines.append(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.passives} |")
    lines.append("")
    lines += sweep_section(sweep, held) if sweep else ["## Trim-code sweep", "", "`make model-sweep` has not been "
                                                       "run in this build.", ""]
    lines += spectra_section(spectra, held) if spectra else ["## Long spectra", "", "`make model-spectra` has not "
                                                             "been run in this build.", ""]
    lines += runs_section(parts)
    return "\n".join(lines).rstrip() + "\n"


def plot(sweep, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, result in sweep["corners"].items():
        axes.plot(model.CODES, np.asarray(result["fc_hz"]) / 1e6, marker=".", linewidth=1, label=name)
    axes.axhline(TARGET_FC / 1e6, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("trim code")
    axes.set_ylabel("cut-off (MHz)")
    axes.set_title(f"Verilog-A model filter, parameters from {Path(sweep['netlist']).name}, {sweep['date'][:10]}",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=PARTS)
    parser.add_argument("--corners", default=",".join(kit.CORNERS))
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="gm_cell netlist (default: the extracted cell)")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    corners = args.corners.split(",")
    for name in corners:
        kit.corner(name)
    if not netlist.is_file():
        print(f"model_records: no netlist {netlist}", file=sys.stderr)
        return 1
    if not model.MODEL.is_file():
        print(f"model_records: no compiled model at {model.MODEL}; run make model", file=sys.stderr)
        return 1
    if max(AMPLITUDES_MVPP) > 2e3 * model.TONE:
        print(f"model_records: amplitudes beyond the fitted {2e3 * model.TONE:g} mVpp", file=sys.stderr)
        return 1

    try:
        held = limits()
        found = run_part(args.part, corners, netlist, args.jobs, AMPLITUDES_MVPP)
        RUNS.mkdir(parents=True, exist_ok=True)
        (RUNS / f"{args.part}.json").write_text(json.dumps(found, indent=1))
        sweep, spectra = load_part("sweep"), load_part("spectra")
        RECORD.write_text(record(sweep, spectra, held))
        if args.part == "sweep":
            plot(sweep, PLOT)
    except (RuntimeError, MeasureError, OSError, loops.NetlistError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    print(f"model_records: {args.part} at {', '.join(corners)} in {found['seconds']:.0f} s, "
          f"written to {shown(RECORD)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
