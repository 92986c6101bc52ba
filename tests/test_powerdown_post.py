import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import powerdown_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
RISE = 0.5e-6


def record(floor=0.4e-6, tail=1.6e-12, late=0.0, reference=10e-6, falls=False):
    t = np.arange(0, 12.5e-6 + 1e-9, 10e-9)
    since = np.clip(t - RISE, 10e-9, None)
    core = np.where(t < RISE, 1.7e-3, floor + tail / since + late * np.exp(-np.clip(t - 11.5e-6, 0, None) / 0.3e-6))
    v = {powerdown_post.REFERENCE: np.full_like(t, reference), powerdown_post.SUPPLY: -(core + reference)}
    v["v(pd)"] = np.interp(t, [0, RISE, RISE + 1e-9, 12e-6, 12e-6 + 1e-9, 1],
                           [0, 0, VDD, VDD, 0 if falls else VDD, 0 if falls else VDD])
    v["v(vcm)"] = np.where(t < RISE, 0.54, 0.001)
    v["v(outp)"] = np.where(t < RISE, 0.53, 0.002)
    v["v(outn)"] = np.where(t < RISE, 0.53, 0.003)
    return t, v


def test_known_record():
    found = powerdown_post.figures(*record(), VDD)
    # floor and the tail of 1.6 uA us averaged over 11 to 12 us after pd
    assert found["idd_pd_ua"] == pytest.approx(0.4 + 1.6 * np.log(12 / 11), rel=1e-3)
    assert found["iref_ua"] == pytest.approx(10, rel=1e-6)
    assert found["vcm_pd_mv"] == pytest.approx(1) and found["outn_pd_mv"] == pytest.approx(3)


def test_reference_current_is_measured_not_assumed():
    found = powerdown_post.figures(*record(reference=9.5e-6), VDD)
    assert found["idd_pd_ua"] == pytest.approx(0.4 + 1.6 * np.log(12 / 11), rel=1e-3)
    assert found["iref_ua"] == pytest.approx(9.5, rel=1e-6)
    # twice the floor reads twice, so neither the sign nor a factor is lost
    double = powerdown_post.figures(*record(floor=0.8e-6, tail=0), VDD)
    assert double["idd_pd_ua"] == pytest.approx(0.8, rel=1e-6)


def test_current_still_moving_fails():
    with pytest.raises(MeasureError, match="not settled"):
        powerdown_post.figures(*record(late=1e-6), VDD)


def test_pd_that_falls_fails():
    with pytest.raises(MeasureError, match="rise once and stay high"):
        powerdown_post.figures(*record(falls=True), VDD)


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "powerdown_post.py")], env=env,
                          capture_output=True, text=True, timeout=120)


def test_script_prints_figures(tmp_path):
    t, v = record(tail=0)
    np.savetxt(tmp_path / "powerdown.txt", np.column_stack([column for name in powerdown_post.VECTORS
                                                            for column in (t, v[name])]), fmt="%.12e")
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "idd_pd_ua = 0.4" in done.stdout


def test_missing_or_garbled_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0 and "powerdown_post:" in done.stderr
    (tmp_path / "powerdown.txt").write_text((ROOT / "tests" / "cases" / "powerdown_garbled.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0 and "powerdown_post:" in done.stderr
