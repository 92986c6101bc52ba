import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import wake_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
T_DONE = 10.44e-6
RISE = 12.5e-6
FALL = 15e-6
CODE = 14
HELD = {"v1": 0.52, "v2": 0.53, "out": 0.54, "vcm": 0.55}
BAND = 1 - 10 ** (-0.5 / 20)


def record(tone_tau=0.3e-6, common_tau=0.5e-6, slow="vcm", gain=0.95, idd_pd=0.4e-6, pd_drift=0.0,
           code_after=CODE, done_falls=False, reference=10e-6):
    t = np.arange(0, 22.5e-6 + 1e-9, 2e-9)
    ramp = np.clip(t / 1e-6, 0, 1) * VDD
    v = {}
    for bit in range(5):
        level = np.where(t < T_DONE, (16 >> bit) & 1, np.where(t < FALL, (CODE >> bit) & 1, (code_after >> bit) & 1))
        v[f"v(code{bit})"] = level * ramp
    done = (t >= T_DONE) & ~(done_falls & (t > FALL + 1e-6))
    v["v(done)"] = np.where(done, VDD, 0.0)
    v["v(pd)"] = np.interp(t, [0, RISE, RISE + 1e-9, FALL, FALL + 1e-9, 1], [0, 0, VDD, VDD, 0, 0])

    sleeping = (t >= RISE) & (t < FALL)
    woken = t >= FALL
    after = np.clip(t - FALL, 0, None)
    common = {}
    for name, level in HELD.items():
        tau = common_tau if name == slow else common_tau / 3
        common[name] = np.where(sleeping, 0.0, np.where(woken, level * (1 - np.exp(-after / tau)), level))

    phase = 2 * np.pi * wake_post.TONE * t
    vin = 0.15 * np.sin(phase)
    # after the fall the tone comes back at once, with an offset of its amplitude that decays
    held = gain * 0.15 * np.sin(phase - 0.4)
    vout = np.where(sleeping, 0.0, np.where(woken, held + gain * 0.15 * np.exp(-after / tone_tau), held))
    v["v(inp)"] = common["vcm"] + vin / 2
    v["v(inn)"] = common["vcm"] - vin / 2
    v["v(outp)"] = common["out"] + vout / 2
    v["v(outn)"] = common["out"] - vout / 2
    v["v(vcm)"] = common["vcm"]
    for node in ("v1", "v2"):
        v[f"v(xdut.xfilter.{node}p)"] = common[node] + 0.01 * np.sin(phase)
        v[f"v(xdut.xfilter.{node}n)"] = common[node] - 0.01 * np.sin(phase)

    core = np.where(sleeping, idd_pd + pd_drift * (t - RISE) / 1e-6 + 5e-6 * np.exp(-(t - RISE) / 50e-9), 1.7e-3)
    v[wake_post.REFERENCE] = np.full_like(t, reference)
    v[wake_post.SUPPLY] = -(core + reference)
    return t, v


def write(path, t, v):
    columns = []
    for name in wake_post.VECTORS:
        columns += [t, v[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


def test_known_record():
    found, last = wake_post.figures(*record(), VDD)
    assert found["code"] == CODE
    assert found["code_held"] == 1
    assert found["idd_pd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["iref_ua"] == pytest.approx(10, rel=1e-6)
    assert found["idd_held_ma"] == pytest.approx(1.7, rel=1e-3)
    assert found["held_gain_db"] == pytest.approx(20 * np.log10(0.95), abs=1e-3)
    # the common modes start 0.52 to 0.55 V away and settle with 0.5 us; the tone with 0.3 us
    assert found["wake_common_us"] == pytest.approx(0.5 * np.log(0.55 / 0.02), rel=0.01)
    assert found["wake_tone_us"] == pytest.approx(0.3 * np.log(1 / BAND), rel=0.01)
    assert found["wake_us"] == pytest.approx(found["wake_common_us"])
    assert last == "vcm"


def test_slowest_either_way():
    found, last = wake_post.figures(*record(tone_tau=0.8e-6, common_tau=0.2e-6), VDD)
    assert last == "tone"
    assert found["wake_us"] == pytest.approx(found["wake_tone_us"])
    assert found["wake_tone_us"] == pytest.approx(0.8 * np.log(1 / BAND), rel=0.01)
    found, last = wake_post.figures(*record(tone_tau=0.2e-6, common_tau=0.8e-6, slow="v2"), VDD)
    assert last == "v2"
    assert found["wake_us"] == pytest.approx(0.8 * np.log(0.53 / 0.02), rel=0.01)


def test_reference_current_is_measured_not_assumed():
    found, _ = wake_post.figures(*record(reference=9.5e-6), VDD)
    assert found["idd_pd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["iref_ua"] == pytest.approx(9.5, rel=1e-6)


def test_current_still_moving_fails():
    with pytest.raises(MeasureError, match="not settled"):
        wake_post.figures(*record(pd_drift=0.3e-6), VDD)


def test_new_search_is_seen():
    found, _ = wake_post.figures(*record(code_after=CODE + 1), VDD)
    assert found["code_held"] == 0
    found, _ = wake_post.figures(*record(done_falls=True), VDD)
    assert found["code_held"] == 0


def test_wake_beyond_the_record_fails():
    with pytest.raises(MeasureError):
        wake_post.figures(*record(common_tau=3e-6), VDD)


def test_pd_never_falls():
    t, v = record()
    v["v(pd)"] = np.where(t >= RISE, VDD, 0.0)
    with pytest.raises(MeasureError, match="pd rises 1 and falls 0"):
        wake_post.figures(t, v, VDD)


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "wake_post.py")], env=env,
                          capture_output=True, text=True, timeout=120)


def test_script_prints_figures(tmp_path):
    write(tmp_path / "wake.txt", *record())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "idd_pd_ua = 0.4" in done.stdout
    assert "wake_us = " in done.stdout


def test_missing_record_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "no such wrdata file" in done.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wake.txt").write_text((ROOT / "tests" / "cases" / "wake_garbled.txt").read_text())
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "wake_post:" in done.stderr
