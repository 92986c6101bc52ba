import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

import strongarm_char as char  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2


def bisection_log(trip, window, steps, unresolved_at=None):
    """Log lines of a bisection deck whose comparator goes high above `trip`."""
    low, high = -window, window
    lines = ["Note: some ngspice chatter"]
    for k in range(steps):
        mid = (low + high) / 2
        final = VDD if mid > trip else 2e-7
        if k == unresolved_at:
            final = 0.55
        lines.append(f"step {k} {mid:.9g} {final:g}")
        if mid > trip:
            high = mid
        else:
            low = mid
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [0.37e-3, -1.21e-3])
def test_bisection_finds_trip(trip):
    centre, width = char.bisection(bisection_log(trip, 8e-3, 14), 8e-3, 14, VDD)
    assert width == pytest.approx(16e-3 / 2 ** 14, rel=1e-4)
    assert centre == pytest.approx(trip, abs=width)


def test_bisection_at_edge():
    with pytest.raises(MeasureError, match="outside"):
        char.bisection(bisection_log(20e-3, 8e-3, 10), 8e-3, 10, VDD)


def test_bisection_missing_step():
    text = bisection_log(1e-3, 8e-3, 10)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("step 4 "))
    with pytest.raises(MeasureError, match="steps"):
        char.bisection(text, 8e-3, 10, VDD)


def test_bisection_garbled_step():
    text = bisection_log(1e-3, 8e-3, 10).replace("step 3 ", "step 3 x")
    with pytest.raises(MeasureError, match="cannot read"):
        char.bisection(text, 8e-3, 10, VDD)


def test_bisection_unresolved():
    with pytest.raises(MeasureError, match="unresolved"):
        char.bisection(bisection_log(1e-3, 8e-3, 10, unresolved_at=6), 8e-3, 10, VDD)


def test_smallest_resolved():
    results = [(1e-3, True), (-1e-3, False), (1e-4, True), (-1e-4, False), (1e-5, False), (-1e-5, False)]
    assert char.smallest_resolved(results) == 1e-4
    assert char.smallest_resolved(list(reversed(results))) == 1e-4


def test_smallest_resolved_one_sign_only():
    with pytest.raises(MeasureError, match="both signs"):
        char.smallest_resolved([(1e-3, True), (-1e-3, False), (1e-4, True)])


def test_smallest_resolved_none():
    with pytest.raises(MeasureError, match="largest"):
        char.smallest_resolved([(1e-3, False), (-1e-3, False)])


def strobe_waves(delays, decisions, glitch=None, stuck=None):
    """clk, cmp and pin waveforms for strobes 100 ns apart; cmp settles `delay` after each clk edge."""
    t = np.arange(0, 100e-9 * (len(delays) + 1), 0.05e-9)
    clk = np.zeros_like(t)
    cmp = np.zeros_like(t)
    starts = [50e-9 + 100e-9 * k for k in range(len(delays))]
    for k, (start, delay, decision) in enumerate(zip(starts, delays, decisions)):
        clk[(t >= start) & (t < start + char.STROBE)] = VDD
        cmp[t >= start + delay] = VDD if decision else 0.0
        if k == stuck:
            cmp[t >= start + delay] = 0.6
    if glitch is not None:
        start = starts[glitch]
        cmp[(t >= start + 1e-9) & (t < start + 1.5e-9)] = VDD - cmp[(t >= start + 1e-9) & (t < start + 1.5e-9)]
    waves = {"v(clk)": clk, "v(cmp)": cmp}
    for pin, level in zip(char.PINS, (0.77, 0.37, 0.7673, 0.3707)):
        waves[f"v({pin})"] = np.full_like(t, level)
    return t, waves, starts


def test_decisions_delays():
    t, waves, starts = strobe_waves([2e-9, 3.5e-9, 2.5e-9], [True, False, True])
    records = char.decisions(t, waves, VDD, starts)
    assert [r["decision"] for r in records] == [True, False, True]
    assert [r["delay"] * 1e9 for r in records] == pytest.approx([2.0, 3.5, 2.5], abs=0.06)
    assert records[0]["level"] == pytest.approx(0.77 - 0.37 - 0.7673 + 0.3707)


def test_decisions_held_value_has_no_delay():
    t, waves, starts = strobe_waves([2e-9, 3e-9], [True, True])
    records = char.decisions(t, waves, VDD, starts)
    assert records[0]["delay"] == pytest.approx(2e-9, abs=0.06e-9)
    assert np.isnan(records[1]["delay"])


def test_decisions_glitch():
    t, waves, starts = strobe_waves([2e-9, 3e-9], [True, True], glitch=1)
    with pytest.raises(MeasureError, match="glitched"):
        char.decisions(t, waves, VDD, starts)


def test_decisions_unresolved():
    t, waves, starts = strobe_waves([2e-9, 3e-9], [True, False], stuck=1)
    with pytest.raises(MeasureError, match="cmp at"):
        char.decisions(t, waves, VDD, starts)


def test_decisions_missing_strobe():
    t, waves, starts = strobe_waves([2e-9, 3e-9], [True, False])
    with pytest.raises(MeasureError, match="strobes"):
        char.decisions(t, waves, VDD, starts + [starts[-1] + 100e-9])
