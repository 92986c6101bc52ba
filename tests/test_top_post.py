import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import top_post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
T_DONE = 10.44e-6
T_WINDOW = 7.16e-6
RISE = 21e-6
FALL = 23e-6
BAND = 1 - 10 ** (-0.5 / 20)
WOKEN = {"vcm": 0.45, "node1": 0.45, "node2": 0.45, "node3": 0.45}


def record(code=19, gain=0.9, third=0.01, slow="vcm", tau=0.5e-6, done=True, window=True, tone_tau=0.3e-6,
           common_tau=0.5e-6, waking="vcm", code_after=None, done_falls=False):
    t = np.arange(0, 28.5e-6 + 1e-9, 5e-9)
    v = {}
    ramp = np.clip(t / 1e-6, 0, 1) * VDD
    final = code if done else 16
    after_code = final if code_after is None else code_after
    for bit in range(5):
        level = np.where(t < T_DONE, (16 >> bit) & 1, np.where(t < FALL, (final >> bit) & 1, (after_code >> bit) & 1))
        v[f"v(code{bit})"] = level * ramp
    v["v(done)"] = np.where((t >= T_DONE) & done & ~(done_falls & (t > FALL + 1e-6)), VDD, 0.0)
    v["v(pd)"] = np.interp(t, [0, RISE, RISE + 1e-9, FALL, FALL + 1e-9, 1], [0, 0, VDD, VDD, 0, 0])
    sleeping = (t >= RISE) & (t < FALL)
    woken = t >= FALL
    since = np.clip(t - FALL, 0, None)
    v["v(xdut.xcal.int_rst)"] = np.where((t >= T_WINDOW) & window, 0.0, ramp)
    v["v(xdut.xcal.strobe)"] = np.zeros_like(t)
    v["v(xdut.xcal.cmp)"] = np.zeros_like(t)

    phase = 2 * np.pi * top_post.TONE * t
    vin = 0.15 * np.sin(phase)
    held = gain * 0.15 * np.sin(phase) + third * gain * 0.15 * np.sin(3 * phase)
    # after pd falls the tone comes back at once, with an offset of its amplitude that decays
    vout = np.where(sleeping, 0.0, np.where(woken, held + gain * 0.15 * np.exp(-since / tone_tau), held))
    after = np.clip(t - top_post.RAMP, 0, None)
    common = {}
    for name in ("vcm", "vcmr", "node1", "node2", "node3", "replica", "threshold"):
        constant = tau if name == slow else tau / 4
        level = 0.45 - 0.2 * np.exp(-after / constant)
        if name in WOKEN:
            wake = common_tau if name == waking else common_tau / 3
            level = np.where(sleeping, 0.0, np.where(woken, WOKEN[name] * (1 - np.exp(-since / wake)), level))
        common[name] = level
    v["v(vcm)"] = common["vcm"]
    v["v(xdut.vcmr)"] = common["vcmr"]
    v["v(xdut.xcal.xreplica.cmth)"] = common["threshold"]
    for index, node in enumerate(("v1", "v2")):
        v[f"v(xdut.xfilter.{node}p)"] = common[f"node{index + 1}"]
        v[f"v(xdut.xfilter.{node}n)"] = common[f"node{index + 1}"]
    v["v(xdut.xcal.intp)"] = common["replica"]
    v["v(xdut.xcal.intn)"] = common["replica"]
    v["v(inp)"] = common["vcm"] + vin / 2
    v["v(inn)"] = common["vcm"] - vin / 2
    v["v(outp)"] = common["node3"] + vout / 2
    v["v(outn)"] = common["node3"] - vout / 2
    v["i(v.xsupply.vsup)"] = np.full_like(t, -1.5e-3)
    return t, v


def test_known_record():
    found, slowest, waking = top_post.figures(*record(), VDD)
    assert found["code"] == 19
    assert found["code_held"] == 1
    assert found["tone_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(-40, abs=0.1)
    assert found["idd_ma"] == pytest.approx(1.5, rel=1e-3)
    assert found["startup_us"] == pytest.approx(0.5 * np.log(10), rel=0.01)
    assert slowest == "vcm"
    # the common modes start 0.45 V away and settle with 0.5 us, the tone with 0.3 us; the third
    # harmonic, 1% of the tone, is not part of the held sinusoid and eats into the band
    assert found["wake_common_us"] == pytest.approx(0.5 * np.log(0.45 / 0.02), rel=0.01)
    assert 0.3 * np.log(1 / BAND) < found["wake_tone_us"] <= 0.3 * np.log(1 / (BAND - 0.01))
    assert found["wake_us"] == pytest.approx(found["wake_common_us"])
    assert waking == "vcm"


def test_slowest_to_wake_either_way():
    found, _, waking = top_post.figures(*record(third=1e-4, tone_tau=0.8e-6, common_tau=0.2e-6), VDD)
    assert waking == "tone"
    assert found["wake_us"] == pytest.approx(0.8 * np.log(1 / BAND), rel=0.02)
    found, _, waking = top_post.figures(*record(third=1e-4, tone_tau=0.2e-6, common_tau=0.8e-6, waking="node2"), VDD)
    assert waking == "node2"
    assert found["wake_us"] == pytest.approx(0.8 * np.log(0.45 / 0.02), rel=0.01)


def test_new_search_after_pd_is_seen():
    found, _, _ = top_post.figures(*record(code_after=20), VDD)
    assert found["code_held"] == 0
    found, _, _ = top_post.figures(*record(done_falls=True), VDD)
    assert found["code_held"] == 0


def test_wake_beyond_the_record_fails():
    with pytest.raises(MeasureError):
        top_post.figures(*record(common_tau=3e-6), VDD)


def test_pd_that_never_falls_fails():
    t, v = record()
    v["v(pd)"] = np.where(t >= RISE, VDD, 0.0)
    with pytest.raises(MeasureError, match="pd rises 1 and falls 0"):
        top_post.figures(t, v, VDD)


def test_gain_above_one_is_positive():
    found, _, _ = top_post.figures(*record(gain=1.1), VDD)
    assert found["tone_gain_db"] == pytest.approx(20 * np.log10(1.1), abs=0.01)


@pytest.mark.parametrize("slow", ["vcm", "threshold", "replica"])
def test_slowest_common_mode_is_found(slow):
    found, slowest, _ = top_post.figures(*record(slow=slow, tau=0.8e-6), VDD)
    assert slowest == slow
    assert found["startup_us"] == pytest.approx(0.8 * np.log(10), rel=0.01)


def test_no_done_fails():
    with pytest.raises(MeasureError, match="done never rose"):
        top_post.figures(*record(done=False), VDD)


def test_no_window_fails():
    with pytest.raises(MeasureError, match="int_rst never fell"):
        top_post.figures(*record(window=False), VDD)


def run_post(folder, text):
    (folder / "top.txt").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "top_post.py")], env=env,
                          capture_output=True, text=True)


def test_whole_script_prints_figures(tmp_path):
    t, v = record()
    columns = []
    for name in top_post.VECTORS:
        columns += [t, v[name]]
    lines = "\n".join(" ".join(f"{x:.9e}" for x in row) for row in np.array(columns).T)
    done = run_post(tmp_path, lines + "\n")
    assert done.returncode == 0, done.stderr
    assert "code = 19" in done.stdout
    assert "code_held = 1" in done.stdout


def test_garbled_record_fails(tmp_path):
    done = run_post(tmp_path, "0.0 0.1 0.2\nnot a number\n")
    assert done.returncode != 0
    assert "top_post" in done.stderr


def test_missing_record_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "top_post.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
