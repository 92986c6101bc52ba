"""Corners, model headers and ngspice runs for the project's own characterisation scripts."""

import os
import re
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
MODELS_BUILT = ROOT / "build" / "veriloga"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


# the signed-off corners, then the crossings that the ranges allow
CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27),
    "slow": Corner("slow", "ss", 1.14, -40, "wcs"),
    "fast": Corner("fast", "ff", 1.26, 105, "bcs"),
    "slow_hot": Corner("slow_hot", "ss", 1.14, 105, "wcs"),
    "fast_cold": Corner("fast_cold", "ff", 1.14, -40, "bcs"),
}
SIGNED_OFF = ("tt", "slow", "fast")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise SystemExit(f"unknown corner {name!r}; one of {', '.join(CORNERS)}") from None


def header(c, mismatch=False):
    end = "_mismatch" if mismatch else ""
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{c.process}{end}",
        f".lib {MODELS}/cornerRES.lib res_{c.passives}{end}",
        f".lib {MODELS}/cornerCAP.lib cap_{c.passives}{end}",
        f".temp {c.temp}",
        f".param vdd={c.vdd}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """ngspice's start-up file for a run folder: the kit's and the project's compiled models, one thread.

    xtrtol keeps the usual truncation tolerance, which XSPICE otherwise cuts to 1 in any deck with
    A devices, costing three times the time points. numdgt keeps wrdata's time column apart where
    two time points lie closer than its default six digits tell.
    """
    lines = ["set num_threads=1", "set ng_nomodcheck", "set xtrtol=7", "set numdgt=12"]
    lines += [f"osdi '{path}'" for path in sorted(OSDI.glob("*.osdi")) + sorted(MODELS_BUILT.glob("*.osdi"))]
    replace_file(Path(folder) / ".spiceinit", "\n".join(lines) + "\n")


def replace_file(path, text):
    """Write `path` aside and rename it into place, so that a run starting in another thread never reads
    it half written."""
    path = Path(path)
    aside = path.with_name(f"{path.name}.{threading.get_ident()}")
    aside.write_text(text)
    os.replace(aside, path)


# a failed operating point that turns into a transient one leaves latches undecided, so it fails too
FAILED = re.compile(r"^\s*(Error|error:)|Timestep too small|aborted|Unable to open|no such vector|failed!?\s*$|"
                    r"(?i:^\s*error|error:|transient op started|timestep too small|unable to open|"
                    r"iteration limit reached)")
# gmin stepping that fails hands over to source stepping, whose own failure still counts
HANDED_OVER = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed")


def ngspice(deck_text, folder, name="run", minutes=10):
    """Write and run one deck in its own folder. Returns the log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice ran past {minutes} minutes on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if FAILED.search(line) and not HANDED_OVER.search(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def printed(log):
    """{name: value} of the lines 'name = number' in a log; a value printed twice keeps the last."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)(?:\s|$)", log):
        found[match[1].lower()] = float(match[2])
    return found
