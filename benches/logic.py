"""Logic bench of sar in Icarus: the sequence testbench around the replica and comparator model, and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# testbench, summary line, least count of checks of a whole run
SEQUENCE = ("logic_tb", re.compile(r"logic_tb: (\d+) checks, (\d+) failures"), 80000)
RESET = ("logic_reset_tb", re.compile(r"logic_reset_tb: (\d+) checks, (\d+) failures, (\d+) unknowns"), 1500000)
RUN_SECONDS = 300


class LogicBenchError(RuntimeError):
    """The bench could not run as meant, so it has no figure."""


def summary(text, top, pattern, least_checks):
    """The counts of the testbench's summary line, which must be its last and only one."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"{top}:")]
    if not lines:
        raise LogicBenchError(f"{top}: no summary line")
    found = pattern.fullmatch(lines[-1])
    if not found:
        raise LogicBenchError(f"{top}: summary line not understood: {lines[-1]!r}")
    if sum(1 for line in lines if pattern.fullmatch(line)) != 1:
        raise LogicBenchError(f"{top}: more than one summary line")
    counts = [int(value) for value in found.groups()]
    if counts[0] < least_checks:
        raise LogicBenchError(f"{top}: {counts[0]} checks, fewer than the {least_checks} of a whole run")
    return counts


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicBenchError(f"{name} not found on PATH")
    return path


def simulate(rtl, top, folder):
    """Compile `top` with the RTL and run it; returns what vvp printed."""
    vvp = folder / f"{top}.vvp"
    vvp.unlink(missing_ok=True)
    compile_command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp), str(rtl),
                       str(BENCHES / f"{top}.sv")]
    build = subprocess.run(compile_command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(" ".join(compile_command) + "\n" + build.stdout + build.stderr)
    if build.returncode != 0 or not vvp.is_file():
        raise LogicBenchError(f"iverilog failed on {top}:\n{(build.stdout + build.stderr)[-3000:]}")

    try:
        run = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as late:
        raise LogicBenchError(f"vvp ran {top} for more than {RUN_SECONDS} s") from late
    text = run.stdout + run.stderr
    (folder / f"{top}.log").write_text(text)
    if run.returncode != 0:
        raise LogicBenchError(f"vvp failed on {top} (exit {run.returncode}):\n{text[-3000:]}")
    return text


def run_bench(rtl, folder):
    """(failures, reset_unknowns, sequence checks, reset checks) of the RTL file `rtl`."""
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise LogicBenchError(f"no RTL file {rtl}")
    for name in ("iverilog", "vvp"):
        tool(name)
    folder.mkdir(parents=True, exist_ok=True)

    top, pattern, least = SEQUENCE
    sequence_checks, sequence_failures = summary(simulate(rtl, top, folder), top, pattern, least)
    top, pattern, least = RESET
    reset_checks, reset_failures, unknowns = summary(simulate(rtl, top, folder), top, pattern, least)
    return sequence_failures + reset_failures, unknowns, sequence_checks, reset_checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "sar.sv"), help="sar source (default rtl/sar.sv)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")

    try:
        failures, unknowns, sequence_checks, reset_checks = run_bench(args.rtl, folder)
    except LogicBenchError as error:
        raise SystemExit(f"logic: {error}") from error

    print(f"logic: {Path(args.rtl).name}, sequence {sequence_checks} checks, reset test {reset_checks} checks")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
