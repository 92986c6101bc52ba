import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import kit  # noqa: E402
from measure import MeasureError, gain_db, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"

# 1 kOhm and 159 pF put the pole at 1.001 MHz
POLE = 1 / (2 * np.pi * 1e3 * 159e-12)

DECK = """* rc low-pass for the wrdata reader
v1 in 0 sin(0 0.2 1meg) ac 1
r1 in out 1k
c1 out 0 159p
.control
tran 1n 12u
wrdata tran.txt v(in) v(out)
ac dec 20 1k 100meg
set wr_vecnames
wrdata ac.txt v(out) v(in)
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wave")
    kit.ngspice(DECK, folder, name="rc")
    return folder


def test_ngspice_transient(rc_run):
    t, waves = read_wrdata(rc_run / "tran.txt", ["v(in)", "v(out)"])
    assert t[0] == 0 and np.all(np.diff(t) > 0)
    expected = -10 * np.log10(1 + (1e6 / POLE) ** 2)
    assert gain_db(t, waves["v(in)"], waves["v(out)"], 1e6) == pytest.approx(expected, abs=0.02)


def test_ngspice_ac(rc_run):
    f, waves = read_wrdata(rc_run / "ac.txt", ["v(out)", "v(in)"], complex=True)
    assert waves["v(out)"].dtype == np.complex128
    expected = 1 / (1 + 1j * f / POLE)
    assert np.allclose(waves["v(out)"] / waves["v(in)"], expected, rtol=1e-4, atol=1e-6)


def test_ngspice_header_order(rc_run):
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(rc_run / "ac.txt", ["v(in)", "v(out)"], complex=True)


def test_ac_read_as_real(rc_run):
    with pytest.raises(MeasureError, match="header|columns"):
        read_wrdata(rc_run / "ac.txt", ["v(out)", "v(in)"])


def test_clean_case():
    t, waves = read_wrdata(CASES / "measure_wrdata_clean.txt", ["v(in)", "v(out)"])
    assert np.allclose(t, [0, 1e-9, 2.5e-9])
    assert np.allclose(waves["v(in)"], [0.1, 0.11, 0.12])
    assert np.allclose(waves["v(out)"], [0.2, 0.22, 0.24])


def test_wrong_vector_count():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "measure_wrdata_clean.txt", ["v(in)"])


@pytest.mark.parametrize("case, message", [
    ("missing", "no such"),
    ("ragged", "columns"),
    ("nan", "non-finite"),
    ("xdiffer", "x columns differ"),
    ("repeated", "not strictly increasing"),
    ("garbled", "unparsed"),
    ("short", "data row"),
])
def test_bad_file(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / f"measure_wrdata_{case}.txt", ["v(in)", "v(out)"])
