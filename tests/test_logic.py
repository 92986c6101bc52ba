import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def patched_rtl(folder, patch):
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sar.sv", folder / "rtl" / "sar.sv")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl" / "sar.sv"


def run_script(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=600)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, sign, value = line.partition(" = ")
        if sign:
            found[name] = int(value)
    return found


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    run = run_script("--out", tmp_path_factory.mktemp("product"))
    assert run.returncode == 0, run.stdout + run.stderr
    return run


# product RTL

def test_product_passes(product):
    assert figures(product.stdout) == {"failures": 0, "reset_unknowns": 0}


def test_every_answer_searched(tmp_path):
    failures, unknowns, sequence_checks, reset_checks = logic.run_bench(ROOT / "rtl" / "sar.sv", tmp_path)
    assert (failures, unknowns) == (0, 0)
    searches = [line.split() for line in (tmp_path / "logic_tb.log").read_text().splitlines()
                if line.startswith("search:")]
    answers = [int(words[4].rstrip(",")) for words in searches]
    assert sorted(set(answers)) == list(range(32))
    # both ends of the range, beyond code 0 and code 31
    assert answers[0] == 0 and answers[33] == 31
    assert all(words[4].rstrip(",") == words[6] for words in searches)
    # the typical process settles near the middle of the range
    typical = [float(words[2].rstrip(",")) for words in searches if words[4] == "13,"]
    assert 0.97 < typical[0] < 1.03


def test_pd_in_every_state(tmp_path):
    """pd raised from the synchroniser's periods to done: restarted before done, kept after it."""
    failures, unknowns, _, _ = logic.run_bench(ROOT / "rtl" / "sar.sv", tmp_path)
    assert (failures, unknowns) == (0, 0)
    cuts = []
    for line in (tmp_path / "logic_tb.log").read_text().splitlines():
        if line.startswith("pd: from edge"):
            words = line.replace(",", "").split()
            cuts.append((int(words[3]), "clock stopped" in line, words[-5], int(words[-3]), int(words[-1])))
    assert len(cuts) >= 39
    assert all(answer == code for _, _, _, answer, code in cuts)
    # pd that rises before edge 304 after release (the last decision's edge, 302, and the synchroniser's
    # two) restarts the search; from there on the code is kept
    assert all((verdict == "kept") == (edge >= 304) for edge, _, verdict, _, _ in cuts)
    # search edges: the synchroniser, wait, settle, window, strobe, final, done
    searched = {edge - 2 for edge, _, _, _, _ in cuts}
    for first, last in [(-2, -1), (0, 191), (192, 196), (197, 212), (213, 213), (292, 301), (302, 303), (304, 400)]:
        assert any(first <= n <= last for n in searched), (first, last)
    assert any(stopped and verdict == "kept" for _, stopped, verdict, _, _ in cuts)
    assert any(stopped and verdict == "restarted" for _, stopped, verdict, _, _ in cuts)
    text = (tmp_path / "logic_tb.log").read_text()
    for case in ("pd with rst_n before done", "pd with rst_n after done", "released in pd"):
        assert case in text


def test_signoff_folder_used(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = run_script(env=env)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "logic_tb.log").is_file() and (tmp_path / "logic_reset_tb.log").is_file()


# patched copies

def test_output_left_unknown_after_reset(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", CASES / "sar_chop_not_reset.patch")
    run = run_script("--rtl", rtl, "--out", tmp_path / "run")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["reset_unknowns"] > 0
    assert "chop = x" in (tmp_path / "run" / "logic_reset_tb.log").read_text()


def test_sequence_slip_fails(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", CASES / "sar_lsb_inverted.patch")
    run = run_script("--rtl", rtl, "--out", tmp_path / "run")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["failures"] > 0 and found["reset_unknowns"] == 0


def test_planted_fault_fails(tmp_path):
    rtl = patched_rtl(tmp_path / "copy", ROOT / "tests" / "faults" / "sar_window_15_periods.patch")
    failures, unknowns, _, _ = logic.run_bench(rtl, tmp_path / "run")
    assert failures > 0 and unknowns == 0


# broken inputs

def test_missing_rtl_fails(tmp_path):
    run = run_script("--rtl", tmp_path / "no_sar.sv", "--out", tmp_path / "run")
    assert run.returncode != 0
    assert "no RTL file" in run.stderr
    assert "failures =" not in run.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "sar.sv"
    broken.write_text((ROOT / "rtl" / "sar.sv").read_text().replace("endmodule", ""))
    run = run_script("--rtl", broken, "--out", tmp_path / "run")
    assert run.returncode != 0
    assert "iverilog failed" in run.stderr


def test_garbled_summary_fails(tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "vvp").write_text(f"#!/bin/sh\ncat {CASES / 'logic_summary_garbled.log'}\n")
    (fake / "vvp").chmod(0o755)
    env = dict(os.environ, PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    run = run_script("--out", tmp_path / "run", env=env)
    assert run.returncode != 0
    assert "summary line not understood" in run.stderr
    assert "failures =" not in run.stdout


def test_tool_missing_fails(tmp_path):
    run = run_script("--out", tmp_path / "run", env=dict(os.environ, PATH=str(tmp_path)))
    assert run.returncode != 0
    assert "iverilog not found on PATH" in run.stderr


def test_summary_parsing():
    pattern = logic.SEQUENCE[1]
    assert logic.summary("x\nlogic_tb: 40000 checks, 3 failures\n", "logic_tb", pattern, 30000) == [40000, 3]
    with pytest.raises(logic.LogicBenchError, match="no summary"):
        logic.summary("logic_reset_tb: 40000 checks, 0 failures, 0 unknowns\n", "logic_tb", pattern, 30000)
    with pytest.raises(logic.LogicBenchError, match="not understood"):
        logic.summary((CASES / "logic_summary_garbled.log").read_text(), "logic_tb", pattern, 30000)
    with pytest.raises(logic.LogicBenchError, match="fewer than"):
        logic.summary("logic_tb: 2000 checks, 0 failures\n", "logic_tb", pattern, 30000)
    with pytest.raises(logic.LogicBenchError, match="more than one"):
        logic.summary("logic_tb: 40000 checks, 0 failures\nlogic_tb: 40000 checks, 0 failures\n", "logic_tb",
                      pattern, 30000)
