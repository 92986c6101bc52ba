import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cell_char  # noqa: E402
from measure import MeasureError  # noqa: E402

V = np.round(np.arange(-0.155, 0.1550001, 0.005), 6)
A1, A3, A5 = 200e-6, 15e-6, -40e-6


def cubic(v=V, offset=0.0, even=0.0):
    return offset + A1 * v + even * v**2 + A3 * v**3 + A5 * v**5


def test_odd_fit_known():
    a1, a3, a5 = cell_char.odd_fit(V, cubic(), 0.150, 5)
    assert a1 == pytest.approx(A1, rel=1e-9)
    assert a3 == pytest.approx(A3, rel=1e-6)
    assert a5 == pytest.approx(A5, rel=1e-5)


def test_odd_fit_drops_offset_and_even_terms():
    a1, a3, _ = cell_char.odd_fit(V, cubic(offset=3e-6, even=50e-6), 0.150, 5)
    assert a1 == pytest.approx(A1, rel=1e-9)
    assert a3 == pytest.approx(A3, rel=1e-6)


def test_gm_from_narrow_fit():
    gm = cell_char.odd_fit(V, cubic(), 0.020, 3)[0]
    assert gm == pytest.approx(A1, rel=1e-5)


def test_static_hd3_of_a_cubic():
    amplitude = 0.150
    current = A1 * V + A3 * V**3
    expected = 20 * np.log10(A3 * amplitude**3 / 4 / (A1 * amplitude + 0.75 * A3 * amplitude**3))
    assert cell_char.static_hd3(V, current, amplitude) == pytest.approx(expected, abs=0.05)
    # a compressive curve of the same size gives the same level, twice the amplitude 12 dB more
    assert cell_char.static_hd3(V, A1 * V - A3 * V**3, amplitude) == pytest.approx(expected, abs=0.1)
    assert cell_char.static_hd3(V, current, amplitude / 2) == pytest.approx(expected - 12.04, abs=0.1)


def test_output_conductance_sign():
    vod = np.linspace(-0.01, 0.01, 9)
    assert cell_char.output_conductance(vod, -0.8e-6 * vod + 1e-9) == pytest.approx(0.8e-6, rel=1e-9)
    assert cell_char.output_conductance(vod, 0.8e-6 * vod) == pytest.approx(-0.8e-6, rel=1e-9)


def test_steps():
    gm = np.array([150.0, 153.45, 156.9, 160.35])
    assert cell_char.steps(gm) == pytest.approx([2.3, 2.3, 2.3])
    assert cell_char.steps(gm[::-1])[0] < 0


def test_worst_both_orders():
    assert cell_char.worst({0: -66.0, 31: -70.0}) == (0, -66.0)
    assert cell_char.worst({0: -70.0, 31: -66.0}) == (31, -66.0)
    assert cell_char.worst({0: 0.7, 31: 1.1}, key=min) == (0, 0.7)
    with pytest.raises(MeasureError, match="code 5"):
        cell_char.worst({0: -66.0, 5: float("nan")})


def test_garbled_sweeps():
    with pytest.raises(MeasureError, match="does not cover"):
        cell_char.odd_fit(V[V > -0.1], cubic()[V > -0.1], 0.150, 5)
    with pytest.raises(MeasureError, match="points against"):
        cell_char.odd_fit(V, cubic()[:-1], 0.150, 5)
    with pytest.raises(MeasureError, match="increasing"):
        cell_char.static_hd3(V[::-1], cubic()[::-1], 0.150)
    bad = cubic()
    bad[7] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        cell_char.static_hd3(V, bad, 0.150)
    with pytest.raises(MeasureError, match="odd"):
        cell_char.odd_fit(V, cubic(), 0.150, 4)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(MeasureError, match="no such wrdata file"):
        cell_char.read_sweep(tmp_path / "input_code0.txt")
