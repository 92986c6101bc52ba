"""The compiled Verilog-A model of gm_cell against its own equations, in ngspice."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]
import kit  # noqa: E402
from measure import read_wrdata  # noqa: E402

GM, A3, A5, GO = 150e-6, 20e-6, -110e-6, 1e-6
CIN, COUT, FP = 140e-15, 350e-15, 50e-6 * 1e12
WHITE, FLICKER = 900e-18, 900e-18 * 300e3


@pytest.fixture(scope="module")
def compiled():
    done = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "veriloga" / "gm_cell.osdi"


def run(tmp_path, control, extra=""):
    deck = f"""* gm_cell model alone
.model cell gm_cell_model gm={GM} a3={A3} a5={A5} go={GO} cin={CIN} cout={COUT} fp={FP} sw={WHITE} sf={FLICKER}
.options reltol=1e-6
vcm vcm 0 0.5
vid vid 0 dc 0 ac 0
einp inp_s vcm vid 0 0.5
einn inn vcm vid 0 -0.5
vip inp_s inp 0
n1 inp inn outp outn vcm cell
{extra}
.control
{control}
.endc
.end
"""
    return kit.ngspice(deck, tmp_path, "model", minutes=1)


def test_static_transfer(compiled, tmp_path):
    run(tmp_path, "dc vid -0.15 0.15 0.01\nwrdata static.txt i(vod)", "vod outp outn 0")
    v, current = read_wrdata(tmp_path / "static.txt", "i(vod)")
    # current leaves outp, through vod, when inp is above inn
    assert current["i(vod)"] == pytest.approx(GM * v + A3 * v ** 3 + A5 * v ** 5, rel=1e-5, abs=1e-12)


def test_output_conductance_and_common_mode(compiled, tmp_path):
    run(tmp_path, "dc vod -0.01 0.01 0.005\nwrdata output.txt i(vod) v(outp) v(outn)", "vod outp outn 0")
    vod, waves = read_wrdata(tmp_path / "output.txt", ["i(vod)", "v(outp)", "v(outn)"])
    assert waves["i(vod)"] == pytest.approx(-GO * vod, rel=1e-6, abs=1e-15)
    assert (waves["v(outp)"] + waves["v(outn)"]) / 2 == pytest.approx(0.5, abs=1e-9)


def test_pole_and_capacitances(compiled, tmp_path):
    run(tmp_path, "alter @vid[acmag]=1\nac lin 3 1e6 2e6\nwrdata ac.txt i(vod) i(vip)\nalter @vid[acmag]=0\n"
                  "alter @vod[acmag]=1\nac lin 3 1e6 2e6\nwrdata out.txt i(vod)", "vod outp outn dc 0 ac 0")
    f, driven = read_wrdata(tmp_path / "ac.txt", ["i(vod)", "i(vip)"], complex=True)
    assert driven["i(vod)"] == pytest.approx(GM / (1 + 1j * f / FP), rel=1e-6)
    # input current into inp for half the differential drive
    assert driven["i(vip)"] == pytest.approx(2j * np.pi * f * CIN * 0.5, rel=1e-6)
    f, held = read_wrdata(tmp_path / "out.txt", "i(vod)", complex=True)
    assert held["i(vod)"] == pytest.approx(-(GO + 2j * np.pi * f * COUT / 2), rel=1e-6)


def test_input_noise(compiled, tmp_path):
    run(tmp_path, "alter @vid[acmag]=1\nnoise v(outp, outn) vid dec 10 1k 1Meg\nsetplot previous\n"
                  "wrdata noise.txt inoise_spectrum", "rload outp outn 100k noisy=0")
    f, density = read_wrdata(tmp_path / "noise.txt", "inoise_spectrum")
    assert density["inoise_spectrum"] == pytest.approx(np.sqrt(WHITE + FLICKER / f), rel=1e-3)
