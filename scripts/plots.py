#!/usr/bin/env python3
"""The datasheet's plots from a whole sign-off run: the filter's response, the calibration, the output spectrum
and the input-referred noise."""

import argparse
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import FuncFormatter

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "scripts"), str(ROOT / "benches")]

import top_post  # noqa: E402
import trim  # noqa: E402
from measure import (MeasureError, amplitude, crossings, cutoff, harmonics, hd3_dbc, held,  # noqa: E402
                     integrated_noise, read_wrdata, sample)
from measure.spectrum import FLOOR_DBC  # noqa: E402

RESPONSE_CORNERS = ("tt", "slow", "fast")
CORNER = "tt"
HARMONICS = 15
BUTTERWORTH_FC = 1e6
ZOOM = (0.5e6, 1.5e6)

# the calibration plot starts this long before the first window and ends this long after done
LEAD = 0.3e-6
TAIL = 0.05e-6

LARGEST_PNG = 80_000
SIZE = (7.0, 4.4)
DPI = 100


class Plot(NamedTuple):
    figure: Figure
    caption: str
    values: dict


# run folder

def bench(run, name, corner):
    folder = Path(run) / "spec" / name / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder, so the run holds no bench {name} at {corner}")
    return folder


def corners(run, name):
    """Corner folders of one bench, the signed-off corners first."""
    folder = Path(run) / "spec" / name
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise MeasureError(f"{folder}: no corner folders, so the run holds no bench {name}")
    return [corner for corner in RESPONSE_CORNERS if corner in found] + \
        [corner for corner in found if corner not in RESPONSE_CORNERS]


def cell_view(folder):
    """'extracted gm_cell' or 'schematic gm_cell', from the cells that signoff wrote for the bench."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the run does not say which gm_cell it simulated")
    text = path.read_text(errors="replace")
    if re.search(r"^\* gm_cell, extracted by ", text, re.M):
        return "extracted gm_cell"
    if re.search(r"^\.subckt\s+gm_cell\s", text, re.M | re.I):
        return "schematic gm_cell"
    raise MeasureError(f"{path}: holds no gm_cell")


def supply(folder, deck):
    path = folder / deck
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, so the supply of the run is unknown")
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", path.read_text(errors="replace"), re.M | re.I)
    try:
        vdd = float(match[1]) if match else None
    except ValueError:
        vdd = None
    if vdd is None or not vdd > 0:
        raise MeasureError(f"{path}: no '.param vdd=' with a positive value")
    return vdd


def caption(folders, name, corner_names, commit):
    views = sorted({cell_view(folder) for folder in folders})
    if len(views) != 1:
        raise MeasureError(f"bench {name} simulated {' and '.join(views)} at different corners")
    plural = "s" if len(corner_names) > 1 else ""
    return f"{views[0]}, signoff run, bench {name}, corner{plural} {', '.join(corner_names)}, commit {commit}"


# commit of the run

def git_reader(commit):
    """(short hash, show) where show(path) gives the file's bytes at the commit, or None where it is not tracked."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True)

    result = git("rev-parse", "--verify", "--quiet", "--short", f"{commit}^{{commit}}")
    if result.returncode:
        raise MeasureError(f"{commit!r} is no commit of this repository")

    def show(path):
        result = git("show", f"{commit}:{path}")
        return result.stdout if result.returncode == 0 else None
    return result.stdout.decode().strip(), show


def check_inputs(run, commit, show):
    """Fail unless every input file that report.json hashes and the commit tracks is that commit's own.

    Files under build/ are not tracked, so the check covers the decks and netlists that the repository holds.
    """
    path = Path(run) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; plots are made from a whole run")
    try:
        inputs = json.loads(path.read_text())["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no table of input hashes ({error!r})") from None
    if not isinstance(inputs, dict) or not inputs:
        raise MeasureError(f"{path}: the table of input hashes is empty")

    compared, differ = 0, []
    for name, digest in sorted(inputs.items()):
        content = show(name)
        if content is None:
            continue
        compared += 1
        if hashlib.sha256(content).hexdigest() != digest:
            differ.append(name)
    if not compared:
        raise MeasureError(f"none of the run's {len(inputs)} input files is tracked at commit {commit}")
    if differ:
        raise MeasureError(f"the run's inputs differ from commit {commit} in {', '.join(differ)}; "
                           f"give the commit that the run was made from")
    return compared


# plots

def response(run, commit):
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.add_subplot()
    folders, values = [], {}
    # wider lines first, so that corners that lie on each other all show
    for corner, width in zip(RESPONSE_CORNERS, (2.4, 1.6, 1.0)):
        folder = bench(run, "trim", corner)
        folders.append(folder)
        f, waves = read_wrdata(folder / "filter_ac.txt", "h", complex=True)
        h = waves["h"]
        values[corner] = cutoff(f, h)
        axes.semilogx(f, 20 * np.log10(np.abs(h)), linewidth=width,
                      label=f"{corner}, cut-off {values[corner] / 1e6:.3f} MHz")

    s = 1j * f / BUTTERWORTH_FC
    ideal = 1 / ((s + 1) * (s * s + s + 1))
    axes.semilogx(f, 20 * np.log10(np.abs(ideal)), "k--", linewidth=0.8,
                  label=f"ideal Butterworth, {BUTTERWORTH_FC / 1e6:g} MHz")

    # the corners differ by a few percent, which only a close view of the cut-off shows
    close = axes.inset_axes([0.37, 0.1, 0.3, 0.45])
    for line in axes.get_lines():
        x, y = line.get_data()
        close.plot(x / 1e6, y, linestyle=line.get_linestyle(), color=line.get_color(),
                   linewidth=line.get_linewidth())
    close.set_xlim(ZOOM[0] / 1e6, ZOOM[1] / 1e6)
    close.set_ylim(-4.5, 0.5)
    close.axhline(-10 * np.log10(2), color="0.5", linewidth=0.6, linestyle=":")
    close.set_xlabel("MHz", fontsize=7, labelpad=1)
    close.tick_params(labelsize=7)
    close.grid(True, which="both", linewidth=0.3)

    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Magnitude response at the settled code")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    return finish(figure, caption(folders, "trim", RESPONSE_CORNERS, commit), values)


def calibration(run, commit):
    folder = bench(run, "trim", CORNER)
    vdd = supply(folder, "header.spice")
    t, waves = read_wrdata(folder / "calibration.txt", [f"v({node})" for node in trim.CALIBRATION_NODES])

    # the lines follow the supply up its ramp, so they are read from its end
    powered = t >= trim.RAMP
    code, _, done = held(t[powered], [waves[f"v({bit})"][powered] for bit in trim.BITS],
                         waves["v(done)"][powered], vdd, strict=True)
    start = crossings(t, waves["v(rst_n)"], vdd / 2, 1)
    if start.size != 1:
        raise MeasureError(f"rst_n rises {start.size} times, expected once")
    reset = waves["v(xcal.int_rst)"]
    falls = crossings(t, reset, vdd / 2, -1)
    falls = falls[(falls > start[0]) & (falls < done)]
    if falls.size != trim.WINDOWS:
        raise MeasureError(f"int_rst falls {falls.size} times during the search, expected {trim.WINDOWS}")
    rises = crossings(t, reset, vdd / 2, 1)
    closes = np.array([rises[rises > fall][0] if np.any(rises > fall) else t[-1] for fall in falls])
    strobes = falls + trim.WINDOW_CLOCKS / trim.CLOCK

    integrator = (waves["v(xcal.intp)"] - waves["v(xcal.intn)"]) * 1e3
    threshold = (waves["v(thp)"] - waves["v(thn)"]) * 1e3
    shown = (t >= falls[0] - LEAD) & (t <= done + TAIL)
    us = t * 1e6

    figure = Figure(figsize=(SIZE[0], 5.2), dpi=DPI)
    wave_axes, bit_axes = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for fall, close in zip(falls, closes):
        wave_axes.axvspan(fall * 1e6, close * 1e6, color="0.92", linewidth=0)
    wave_axes.plot(us[shown], integrator[shown], linewidth=1.0, label="integrator (intp - intn)")
    wave_axes.plot(us[shown], threshold[shown], "--", linewidth=1.0, label="threshold (thp - thn)")
    ends = sample(t, integrator, strobes)
    wave_axes.plot(strobes * 1e6, ends, "o", markersize=4, color="C3", label="strobe")
    top = max(integrator[shown].max(), threshold[shown].max())
    for index, (fall, close) in enumerate(zip(falls, closes)):
        bit = trim.WINDOWS - 1 - index
        wave_axes.text((fall + close) / 2 * 1e6, 1.04 * top, f"code{bit} = {code >> bit & 1}", ha="center",
                       fontsize=7)
    wave_axes.set_ylim(min(integrator[shown].min(), 0) - 0.05 * top, 1.4 * top)
    wave_axes.set_ylabel("differential (mV)")
    wave_axes.set_title(f"Calibration at {CORNER}: five integration windows, settled code {code}")
    wave_axes.legend(loc="upper center", ncol=3, fontsize=7)
    wave_axes.grid(True, linewidth=0.3)

    lines = list(trim.BITS) + ["done"]
    for index, line in enumerate(lines):
        offset = len(lines) - 1 - index
        bit_axes.plot(us[shown], offset + 0.7 * waves[f"v({line})"][shown] / vdd, linewidth=1.0, color="C0")
    bit_axes.set_yticks(range(len(lines)), lines[::-1])
    bit_axes.set_ylim(-0.3, len(lines))
    bit_axes.set_xlabel("time (us)")
    bit_axes.grid(True, axis="x", linewidth=0.3)
    bit_axes.set_xlim(us[shown][0], us[shown][-1])

    values = {"code": code, "windows": falls, "strobe_mv": ends, "threshold_mv": sample(t, threshold, strobes)}
    return finish(figure, caption([folder], "trim", [CORNER], commit), values)


def spectrum(run, commit):
    folder = bench(run, "top", CORNER)
    vdd = supply(folder, "run.sp")
    t, waves = read_wrdata(folder / "top.txt", top_post.VECTORS)

    after = t >= top_post.RAMP
    bits = [waves[f"v(code{bit})"][after] for bit in range(4, -1, -1)]
    code, _, done = held(t[after], bits, waves["v(done)"][after], vdd, top_post.SETTLE)
    if not np.isfinite(done):
        raise MeasureError("done never rose, so there is no hold window for the tone")
    window, _, _ = top_post.tone_window(t, waves["v(pd)"], vdd, done)

    t = t[window]
    vin = (waves["v(inp)"] - waves["v(inn)"])[window]
    vout = (waves["v(outp)"] - waves["v(outn)"])[window]
    swing = 2 * amplitude(t, vin, top_post.TONE, top_post.CYCLES)
    levels = harmonics(t, vout, top_post.TONE, HARMONICS, top_post.CYCLES)
    hd3 = hd3_dbc(t, vout, top_post.TONE, top_post.CYCLES)
    with np.errstate(divide="ignore"):
        dbc = np.maximum(20 * np.log10(levels / levels[0]), FLOOR_DBC)
    frequency = top_post.TONE * np.arange(1, HARMONICS + 1) / 1e6

    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.add_subplot()
    bottom = max(FLOOR_DBC, 10 * np.floor(dbc.min() / 10) - 10)
    axes.vlines(frequency, bottom, dbc, linewidth=1.2)
    axes.plot(frequency, dbc, "o", markersize=4, color="C0")
    axes.plot(frequency[2], hd3, "o", markersize=7, color="C3")
    axes.annotate(f"HD3 {hd3:.1f} dBc", (frequency[2], hd3), xytext=(12, 8), textcoords="offset points",
                  color="C3", fontsize=9)
    axes.set_xlim(0, frequency[-1] + frequency[0])
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output harmonic (dBc)")
    axes.set_title(f"Output spectrum at {CORNER}: {swing * 1e3:.0f} mVpp differential {top_post.TONE / 1e3:g} kHz "
                   f"tone, code {code}")
    axes.grid(True, linewidth=0.3)
    values = {"code": code, "hd3_dbc": hd3, "input_vpp": swing, "dbc": dbc}
    return finish(figure, caption([folder], "top", [CORNER], commit), values)


def noise(run, commit):
    names = corners(run, "trim")
    figure = Figure(figsize=SIZE, dpi=DPI)
    axes = figure.add_subplot()
    folders, values = [], {}
    for corner in names:
        folder = bench(run, "trim", corner)
        folders.append(folder)
        f, waves = read_wrdata(folder / "filter_noise.txt", "inoise_spectrum")
        density = waves["inoise_spectrum"]
        values[corner] = integrated_noise(f, density, trim.NOISE_LOW, trim.NOISE_HIGH)
        axes.loglog(f, density * 1e9, linewidth=1.2, label=f"{corner}, {values[corner] * 1e6:.1f} uVrms")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"input-referred noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.tick_params(axis="y", which="minor", labelsize=8)
    axes.set_title("Input-referred noise density at the settled code, from .noise")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8,
                title=f"integrated, {trim.NOISE_LOW / 1e3:g} kHz to {trim.NOISE_HIGH / 1e6:g} MHz", title_fontsize=8)
    return finish(figure, caption(folders, "trim", names, commit), values)


def finish(figure, text, values):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    return Plot(figure, text, values)


PLOTS = {"response": response, "calibration": calibration, "spectrum": spectrum, "noise": noise}


def draw(run, commit):
    """Every plot, drawn before any is written, so that a run with a missing or garbled file leaves none."""
    return {name: plot(run, commit) for name, plot in PLOTS.items()}


def save(plots, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for name, plot in plots.items():
        path = folder / f"{name}.png"
        plot.figure.savefig(path, metadata={"Software": None,
                                            "Description": f"generated by scripts/plots.py: {plot.caption}"})
        sizes[path] = path.stat().st_size
        if sizes[path] >= LARGEST_PNG:
            raise MeasureError(f"{path}: {sizes[path]} bytes, not under {LARGEST_PNG}")
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a whole signoff run (build/signoff/modilp)")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--commit", required=True,
                        help="commit of the run, checked against the input hashes in its report.json")
    args = parser.parse_args(argv)

    try:
        if not args.run.is_dir():
            raise MeasureError(f"{args.run}: no such run folder")
        commit, show = git_reader(args.commit)
        compared = check_inputs(args.run, commit, show)
        sizes = save(draw(args.run, commit), args.out)
    except (MeasureError, OSError) as error:
        sys.exit(f"plots.py: {error}")

    print(f"run {args.run} read as commit {commit} ({compared} input files of report.json match it)")
    for path, size in sizes.items():
        print(f"{path}: {size / 1000:.1f} kB")


if __name__ == "__main__":
    main()
