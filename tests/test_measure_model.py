import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.model import capacitance, dynamic_range_db, odd_terms, pole, steps, white_and_flicker  # noqa: E402

V = np.round(np.arange(-0.155, 0.1550001, 0.005), 6)
GM, A3, A5 = 150e-6, 20e-6, -110e-6


def transfer(v=V, offset=0.0, even=0.0, gm=GM, a3=A3, a5=A5):
    return offset + gm * v + even * v ** 2 + a3 * v ** 3 + a5 * v ** 5


# odd terms

def test_odd_terms_known():
    a3, a5 = odd_terms(V, transfer(), GM, 0.150)
    assert a3 == pytest.approx(A3, rel=1e-6)
    assert a5 == pytest.approx(A5, rel=1e-6)


def test_odd_terms_signs_and_even_part():
    a3, a5 = odd_terms(V, transfer(a3=-A3, a5=-A5, offset=2e-6, even=40e-6), GM, 0.150)
    assert a3 == pytest.approx(-A3, rel=1e-6)
    assert a5 == pytest.approx(-A5, rel=1e-6)


def test_odd_terms_wrong_gm_shows():
    # a gm twice the true one leaves a linear remainder that the fit cannot absorb
    a3, _ = odd_terms(V, transfer(), 2 * GM, 0.150)
    assert abs(a3 - A3) > 10 * abs(A3)


def test_odd_terms_rejects_bad_sweeps():
    with pytest.raises(MeasureError, match="does not cover"):
        odd_terms(V, transfer(), GM, 0.300)
    with pytest.raises(MeasureError, match="not symmetric"):
        odd_terms(V + 0.002, transfer(), GM, 0.100)
    with pytest.raises(MeasureError, match="points against"):
        odd_terms(V, transfer()[:-1], GM, 0.150)
    with pytest.raises(MeasureError, match="non-finite"):
        odd_terms(V, np.where(V == 0, np.nan, transfer()), GM, 0.150)


# pole

def test_pole_known():
    for fp in (20e6, 60e6):
        current = 1 / (1 + 1j * 1e6 / fp)
        assert pole(1e6, current) == pytest.approx(fp, rel=1e-9)


def test_pole_rejects_lead_and_zero():
    with pytest.raises(MeasureError, match="no single pole"):
        pole(1e6, 1 / (1 - 1j * 0.02))
    with pytest.raises(MeasureError, match="no phase"):
        pole(1e6, 0)


# capacitance

def test_capacitance_known():
    assert capacitance(1e6, 1e-6 + 2j * np.pi * 1e6 * 150e-15) == pytest.approx(150e-15, rel=1e-9)
    assert capacitance(2e6, 2j * np.pi * 2e6 * 40e-15) == pytest.approx(40e-15, rel=1e-9)


def test_capacitance_rejects_inductive():
    with pytest.raises(MeasureError, match="not capacitive"):
        capacitance(1e6, -1j * 1e-6)


# noise

F = np.logspace(3, 7, 41)


def test_white_and_flicker_known():
    white, flicker = 900e-18, 900e-18 * 300e3
    white_fit, flicker_fit = white_and_flicker(F, np.sqrt(white + flicker / F), 1e3, 1e6)
    assert white_fit == pytest.approx(white, rel=1e-6)
    assert flicker_fit == pytest.approx(flicker, rel=1e-6)
    # white alone
    white_fit, flicker_fit = white_and_flicker(F, np.full(F.size, 30e-9), 1e3, 1e6)
    assert white_fit == pytest.approx(900e-18, rel=1e-6)
    assert flicker_fit == pytest.approx(0, abs=1e-24)


def test_white_and_flicker_rejects_bad_input():
    with pytest.raises(MeasureError, match="need 3"):
        white_and_flicker(F, np.full(F.size, 30e-9), 2e7, 3e7)
    with pytest.raises(MeasureError, match="not positive"):
        white_and_flicker(F, np.zeros(F.size), 1e3, 1e6)
    with pytest.raises(MeasureError, match="no white plus flicker"):
        # a density rising with frequency
        white_and_flicker(F, np.sqrt(1e-18 * F / 1e3), 1e3, 1e6)


# steps and dynamic range

def test_steps_known_and_signed():
    assert steps([1.0, 1.02, 1.0404]) == pytest.approx([2.0, 2.0])
    assert steps([1.0404, 1.02, 1.0]) == pytest.approx([-1.96078, -1.96078], rel=1e-5)


def test_steps_reject_bad_input():
    with pytest.raises(MeasureError, match="at least two"):
        steps([1.0])
    with pytest.raises(MeasureError, match="not positive"):
        steps([1.0, 0.0])


def test_dynamic_range():
    # 300 mVpp differential over 106.07 uVrms is 60 dB
    assert dynamic_range_db(0.150, 0.150 / np.sqrt(2) / 1000) == pytest.approx(60.0, abs=1e-9)
    assert dynamic_range_db(0.150, 2 * 0.150 / np.sqrt(2) / 1000) == pytest.approx(60 - 6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        dynamic_range_db(0.150, 0)
