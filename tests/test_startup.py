import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import startup  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD, VCM, TAU = 1.2, 0.45, 200e-9
T = np.arange(0, 8e-6, 2e-9)


def waves(delays=None):
    delays = delays or {}
    found = {"vcm": np.full(T.size, VCM)}
    for node in startup.NODES:
        delay = delays.get(node, 0.0)
        found[node] = np.where(T < delay, VDD, VCM + (VDD - VCM) * np.exp(-(T - delay) / TAU))
    return found


def test_startup_time_known():
    expected = TAU * np.log((VDD - VCM) / startup.TOLERANCE)
    settled, node = startup.startup_time(T, waves(), VDD)
    assert settled == pytest.approx(expected, rel=0.01)
    assert startup.first_within(T, {n: waves()[n] for n in startup.NODES}, VCM) == pytest.approx(expected, abs=3e-9)


def test_startup_time_latest_node_both_orders():
    expected = TAU * np.log((VDD - VCM) / startup.TOLERANCE)
    settled, node = startup.startup_time(T, waves({"outn": 1e-6, "xfilter.v1p": 0.5e-6}), VDD)
    assert node == "outn"
    assert settled == pytest.approx(1e-6 + expected, rel=0.01)
    settled, node = startup.startup_time(T, waves({"outn": 0.5e-6, "xfilter.v1p": 1e-6}), VDD)
    assert node == "xfilter.v1p"


def test_node_held_at_rail_fails():
    held = waves()
    held["xfilter.v2n"] = np.full(T.size, VDD)
    with pytest.raises(MeasureError, match="xfilter.v2n ends at 1.200"):
        startup.startup_time(T, held, VDD)


def test_wrong_start_fails():
    early = waves()
    early["outp"] = np.full(T.size, VCM)
    with pytest.raises(MeasureError, match="outp starts"):
        startup.startup_time(T, early, VDD)


def test_oscillation_fails():
    ringing = waves()
    ringing["xfilter.v2p"] = ringing["xfilter.v2p"] + 0.1 * np.sin(2 * np.pi * 5e6 * T) * (T > 3e-6)
    with pytest.raises(MeasureError, match="still moving"):
        startup.startup_time(T, ringing, VDD)


def test_missing_record():
    partial = waves()
    del partial["outn"]
    with pytest.raises(MeasureError, match="no record of outn"):
        startup.startup_time(T, partial, VDD)


def test_filter_starts_from_the_rails():
    result = startup.run("tt")
    first = f"first within {startup.TOLERANCE * 1e3:.0f} mV of vcm at {result['first'] * 1e6:.2f} us"
    assert result["error"] is None, f"{result['error']} ({first})"
    assert result["time"] <= startup.LIMIT, f"last node {result['node']} settled at {result['time'] * 1e6:.2f} us"
