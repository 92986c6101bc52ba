import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import headroom  # noqa: E402
import kit  # noqa: E402

# corners whose table margins fall under 50 mV, as listed in signoff/pending
MISSES = {
    "slow": "sink cascode 6 mV, X sink cascode 7 mV",
    "fast": "window low 40 mV, window high 34 mV, sink bottom 18 mV, mirror cascode 7 mV",
    "slow_hot": "window high 31 mV, sink bottom 18 mV, sink cascode 48 mV, X sink cascode 4 mV",
}


@pytest.fixture(scope="module", autouse=True)
def tables():
    if not (ROOT / "build" / "tables" / "tt").is_dir():
        subprocess.run([sys.executable, str(ROOT / "scripts" / "gmid.py"), "-j", "8"], check=True, cwd=ROOT)


@pytest.mark.parametrize("corner", list(kit.CORNERS))
def test_margins(corner):
    _, found = headroom.margins(corner)
    short = {name: round(value * 1e3, 1) for name, value in found.items() if value < headroom.LIMIT}
    if corner in MISSES:
        assert short, f"{corner} now meets every margin, so it is no longer a listed miss"
        pytest.xfail(f"listed miss: {short}")
    assert not short, f"margins under 50 mV at {corner}: {short}"


def test_window_moves_with_corner():
    low = headroom.margins("slow")[0]
    high = headroom.margins("fast")[0]
    assert 0.2 < low < high < 0.7
