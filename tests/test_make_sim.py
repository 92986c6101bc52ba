import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# the recipe lines that `make sim` must run, in this order, on a fresh clone
STEPS = ["-m venv", "openvaf veriloga/gm_cell.va", "layout/gm_cell.py --out build/gds/gm_cell.gds",
         "signoff extract signoff/gm_cell.toml gm_cell", "scripts/merge_fingers.py build/extracted/gm_cell.spice",
         "signoff sim signoff/modilp.toml top --corner tt"]


def dry_run(clone, home):
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["HOME"] = str(home)
    result = subprocess.run(["make", "-n", "sim"], cwd=clone, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


def order(text):
    lines = text.splitlines()
    found = []
    for step in STEPS:
        index = next((number for number, line in enumerate(lines) if step in line), None)
        assert index is not None, f"make sim on a fresh clone does not run '{step}'"
        found.append(index)
    return found


def test_fresh_clone_builds_what_the_top_bench_reads(tmp_path):
    clone = tmp_path / "clone"
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, timeout=120,
                   env={**os.environ, "HOME": str(home)})
    venv, model, layout, extract, merge, top = order(dry_run(clone, home))
    assert layout < extract < merge < top
    assert venv < top and model < top


def test_order_check_catches_a_missing_extraction():
    text = ("python3 -m venv build/venv\nopenvaf veriloga/gm_cell.va -o x\n"
            "build/venv/bin/python layout/gm_cell.py --out build/gds/gm_cell.gds\nsignoff sim signoff/modilp.toml top --corner tt\n")
    with pytest.raises(AssertionError, match="signoff extract"):
        order(text)
