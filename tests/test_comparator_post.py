import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import comparator_post as post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
REF = 0.125


def window_log(signal, gr_offset, cmp_offset, a_th=0.98, a_ref=0.98, start=1e-6, th_shift=0.0, tamper=None):
    """Window lines as the bench echoes them, for a replica and comparator with the given offsets.

    cmp goes high when the integrated voltage passes the threshold at the pins by cmp_offset. The
    pins carry a_th of the threshold source and th_shift more.
    """
    lines = []
    plus, minus = signal + gr_offset, -signal + gr_offset
    low = high = None
    for k in range(post.STEPS + 2):
        ref = -REF if k == 1 else REF
        vend = minus if k == 1 else plus
        if k < 2:
            level = post.THRESHOLD
        else:
            if k == 2:
                centre = plus * post.THRESHOLD / (a_th * post.THRESHOLD + th_shift)
                low, high = centre - post.SPAN, centre + post.SPAN
            level = float(f"{(low + high) / 2:g}")
        at_pins = a_th * level + th_shift
        high_cmp = vend - at_pins > cmp_offset
        if k >= 2:
            if high_cmp:
                low = level
            else:
                high = level
        fields = [k, ref, level, start, vend, VDD if high_cmp else 1e-7, at_pins, a_ref * ref]
        if tamper:
            fields = tamper(k, fields)
        lines.append("window " + " ".join(f"{value:g}" for value in fields))
    return "Note: no compatibility mode selected!\n" + "\n".join(lines) + "\nngspice-44 done\n"


def offset(text):
    return post.figures(post.windows(text), VDD)


def test_positive_offset():
    found = offset(window_log(0.39, gr_offset=-1e-3, cmp_offset=2e-3))
    assert found["offset_pct"] == pytest.approx(100 * 3e-3 / (0.98 * post.THRESHOLD), abs=0.05)
    assert found["signal_mv"] == pytest.approx(390, abs=1e-3)
    assert found["gr_offset_mv"] == pytest.approx(-1, abs=1e-3)


def test_negative_offset():
    found = offset(window_log(0.37, gr_offset=0.5e-3, cmp_offset=-4e-3))
    assert found["offset_pct"] == pytest.approx(-100 * 4.5e-3 / (0.98 * post.THRESHOLD), abs=0.05)
    assert found["resolution_pct"] < 0.1


def test_divider_imbalance():
    found = offset(window_log(0.39, gr_offset=0, cmp_offset=0, a_th=0.98, a_ref=0.97))
    assert found["offset_pct"] == pytest.approx(100 * (0.98 / 0.97 - 1), abs=0.05)


def test_threshold_shift_at_the_pins():
    # the decision is read against the pins, so a shift there counts only through the division
    found = offset(window_log(0.39, gr_offset=0, cmp_offset=1e-3, th_shift=0.5e-3))
    decision = found["decision_mv"] * 1e-3
    a_eff = (0.98 * decision + 0.5e-3) / decision
    expected = 100 * (1e-3 / (a_eff * post.THRESHOLD) + a_eff / 0.98 - 1)
    assert found["offset_pct"] == pytest.approx(expected, abs=0.05)
    assert found["offset_pct"] > 0.3


def test_start_value():
    assert offset(window_log(0.39, 0, 0, start=-0.3e-3))["start_mv"] == pytest.approx(0.3)


def test_decision_outside_span():
    with pytest.raises(MeasureError, match="outside"):
        offset(window_log(0.39, gr_offset=0, cmp_offset=20e-3))


def test_missing_window():
    text = window_log(0.39, 0, 1e-3)
    lines = [line for line in text.splitlines() if not line.startswith("window 5 ")]
    with pytest.raises(MeasureError, match="records"):
        offset("\n".join(lines))


def test_garbled_window():
    text = window_log(0.39, 0, 1e-3).replace("window 4 0.125", "window 4 0.1x5")
    with pytest.raises(MeasureError, match="unparsed"):
        offset(text)


def test_short_window():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:-1] if k == 3 else fields)
    with pytest.raises(MeasureError, match="fields"):
        offset(text)


def test_unresolved_decision():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:5] + [0.6] + fields[6:] if k == 6 else fields)
    with pytest.raises(MeasureError, match="unresolved"):
        offset(text)


def test_wrong_reference_sign():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:1] + [REF] + fields[2:] if k == 1 else fields)
    with pytest.raises(MeasureError, match="negative"):
        offset(text)


def test_threshold_off_the_bisection():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:2] + [fields[2] + 1e-4] + fields[3:]
                      if k == 5 else fields)
    with pytest.raises(MeasureError, match="middle"):
        offset(text)


def test_integration_differs():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:4] + [fields[4] + 0.2e-3] + fields[5:]
                      if k == 7 else fields)
    with pytest.raises(MeasureError, match="integrated"):
        offset(text)


def test_first_window_far_off():
    text = window_log(0.39, 0, 1e-3, tamper=lambda k, fields: fields[:4] + [fields[4] + 2e-3] + fields[5:]
                      if k == 0 else fields)
    with pytest.raises(MeasureError, match="integrated"):
        offset(text)


def run_post(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "comparator_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    done = run_post(tmp_path, window_log(0.39, gr_offset=-1e-3, cmp_offset=2e-3))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["offset_pct"]) == pytest.approx(0.772, abs=0.05)


def test_script_fails_without_log(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "offset_pct" not in done.stdout
