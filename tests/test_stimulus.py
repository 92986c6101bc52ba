import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import kit  # noqa: E402
from measure import crossings, read_wrdata  # noqa: E402

STIMULUS = ROOT / "benches" / "stimulus.spice"
VDD = 1.2


def run(tmp_path, circuit, control, name="stimulus"):
    deck = f"""* stimulus check
.param vdd={VDD}
.include {STIMULUS}
{circuit}
.control
{control}
.endc
.end
"""
    return kit.printed(kit.ngspice(deck, tmp_path, name, minutes=1))


def test_supplies(tmp_path):
    circuit = """xramp vdd iref supply_ramp ramp=2u
rload vdd 0 1k
riref iref 0 10k
xstatic vdds irefs supply
rloads vdds 0 1k
rirefs irefs 0 10k
"""
    control = """op
let supply = v(vdds)
let bias = v(irefs)
print supply bias
tran 10n 3u
meas tran start find v(vdd) at=0
meas tran half find v(vdd) at=1u
meas tran end find v(vdd) at=3u
meas tran ramp_bias find v(iref) at=3u
meas tran bias_half find v(iref) at=1u"""
    found = run(tmp_path, circuit, control)
    assert found["supply"] == pytest.approx(VDD, abs=1e-9)
    assert found["bias"] == pytest.approx(0.1, abs=1e-9)
    assert found["start"] == pytest.approx(0, abs=1e-9)
    assert found["half"] == pytest.approx(VDD / 2 * 1000 / 1000.2, rel=1e-4)
    # 0.2 Ohm in series carries the load and the 10 uA of iref
    assert found["end"] == pytest.approx((VDD - 0.2 * 10e-6) / 1.0002, rel=1e-6)
    assert found["ramp_bias"] == pytest.approx(0.1, rel=1e-4)
    # half of 10 uA into 10 kOhm, less the 0.1 uA that charges the 2 pF pin at 50 mV/us
    assert found["bias_half"] == pytest.approx(0.049, rel=1e-3)


@pytest.mark.parametrize("parameters, reference, threshold", [
    ("reference_resistance=2k", 0.125 * 100 / 104, 0.3966 * 100 / 102),
    ("threshold_scale=1.02", 0.125 * 50 / 51, 0.3966 * 1.02 * 50 / 51),
])
def test_calibration_pins(tmp_path, parameters, reference, threshold):
    # each pin tied through 50 kOhm to its common mode, as in the replica
    circuit = f"""xpins refp refn thp thn calibration_pins {parameters}
vcm cm 0 0.5
rtrefp refp cm 50k
rtrefn refn cm 50k
rtthp thp cm 50k
rtthn thn cm 50k
"""
    control = """op
let reference = v(refp) - v(refn)
let threshold = v(thp) - v(thn)
let reference_sum = v(refp) + v(refn)
let threshold_sum = v(thp) + v(thn)
print reference threshold reference_sum threshold_sum"""
    found = run(tmp_path, circuit, control)
    assert found["reference"] == pytest.approx(reference, rel=1e-6)
    assert found["threshold"] == pytest.approx(threshold, rel=1e-6)
    assert found["reference_sum"] == pytest.approx(1.0, abs=1e-9)
    assert found["threshold_sum"] == pytest.approx(1.0, abs=1e-9)


def test_logic_pins(tmp_path):
    circuit = "xlogic clk rst_n done logic_pins reset=0.3u\nrdone done 0 1k\n"
    control = "tran 0.05n 0.4u\nwrdata logic.txt v(clk) v(rst_n)"
    run(tmp_path, circuit, control)
    t, waves = read_wrdata(tmp_path / "logic.txt", ["v(clk)", "v(rst_n)"])
    rises = crossings(t, waves["v(clk)"], VDD / 2, 1)
    falls = crossings(t, waves["v(clk)"], VDD / 2, -1)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 31.25e-9), abs=5e-12)
    # the 50 Ohm source resistance is unloaded, so the edges cross half way 0.5 ns into their 1 ns ramps
    assert rises[0] == pytest.approx(0.5e-9, abs=5e-12)
    assert falls[0] - rises[0] == pytest.approx(15.625e-9, abs=5e-12)
    # rst_n rises through 1 kOhm into 1 pF
    release = crossings(t, waves["v(rst_n)"], VDD / 2, 1)
    assert release.size == 1
    assert release[0] == pytest.approx(0.3e-6 + 0.5e-9 + 1e-9 * np.log(2), abs=0.1e-9)
    assert np.max(waves["v(rst_n)"][t < 0.3e-6]) < 1e-6


def test_signal_source(tmp_path):
    circuit = """vcm vcm 0 0.45
xtone inp inn vcm signal_source amplitude=75m frequency=200k
xac acp acn vcm signal_source ac_magnitude=1
xquiet qp qn vcm signal_source
"""
    control = """op
let tone_start = v(inp)
let quiet_start = v(qn)
print tone_start quiet_start
ac lin 1 1k 1k
let differential = mag(v(acp) - v(acn))
let common = mag(v(acp) + v(acn))
let positive = real(v(acp))
let quiet = mag(v(qp)) + mag(v(qn))
print differential common positive quiet
tran 10n 5u
meas tran peak max v(inp)
meas tran trough min v(inp)
meas tran high find v(inp) at=1.25u
meas tran low find v(inn) at=1.25u"""
    found = run(tmp_path, circuit, control)
    assert found["tone_start"] == pytest.approx(0.45, abs=1e-9)
    assert found["quiet_start"] == pytest.approx(0.45, abs=1e-9)
    assert found["differential"] == pytest.approx(1.0, rel=1e-6)
    assert found["common"] == pytest.approx(0.0, abs=1e-9)
    assert found["positive"] == pytest.approx(0.5, rel=1e-6)
    assert found["quiet"] == pytest.approx(0.0, abs=1e-12)
    # 150 mV peak differential, inp rising first, a quarter period in
    assert found["peak"] == pytest.approx(0.525, abs=0.5e-3)
    assert found["trough"] == pytest.approx(0.375, abs=0.5e-3)
    assert found["high"] == pytest.approx(0.525, abs=0.5e-3)
    assert found["low"] == pytest.approx(0.375, abs=0.5e-3)


def test_output_load(tmp_path):
    # 1 kOhm into 0.5 pF halves at 318.3 MHz
    circuit = "vdrive drive 0 dc 0 ac 1\nrp drive outp 1k\nrn drive outn 2k\nxload outp outn output_load\n"
    found = run(tmp_path, circuit, "ac lin 1 318.31meg 318.31meg\nlet p = mag(v(outp))\nlet n = mag(v(outn))\nprint p n")
    assert found["p"] == pytest.approx(2 ** -0.5, rel=1e-4)
    assert found["n"] == pytest.approx(1 / np.sqrt(5), rel=1e-4)
