# ------------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ------------------------------------------------------------------------------
"""Run ngspice decks under signoff or by hand, and read the figures that they print.

Under signoff the environment gives SIGNOFF_HEADER (models, temperature, vdd),
SIGNOFF_NETLIST (the leaf cells of the bench) and SIGNOFF_DIR (the run folder).
By hand, dev_header() writes an equivalent header for one corner.
"""

import fcntl
import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "circuit"
KIT_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = KIT_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SHARED = ROOT / "build/shared_runs"

LEAF_CELLS = ["cdl_stage", "fdl_stage", "arb", "farb", "cmux", "ta_core", "front"]

# corner name: process, vdd, temp
CORNERS = {
    "tt":      ("tt", 1.80,  27),
    "ss_cold": ("ss", 1.62, -20),
    "ss_hot":  ("ss", 1.62,  85),
    "ff_cold": ("ff", 1.98, -20),
    "ff_hot":  ("ff", 1.98,  85),
}

# crossings that the specification's ranges allow, run once outside CI; hh and
# ll are the kit's tt transistors with high and low passives
CROSSINGS = {
    "ss_high_cold": ("ss", 1.98, -20),
    "ff_low_hot":   ("ff", 1.62,  85),
    "tt_passives_high": ("hh", 1.80, 27),
    "tt_passives_low":  ("ll", 1.80, 27),
}

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf|failed)\b", re.M)
ERROR = re.compile(r"^(Error|ERROR|.*[Ff]atal|.*singular matrix|.*[Tt]imestep too small|.*simulation\(s\) aborted).*$", re.M)
INCLUDE = re.compile(r"""(?mi)^\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))[ \t]*$""")
LIBRARY = re.compile(r"""(?mi)^\.lib\s+["']?([^"'\s]+)""")
FAILED = re.compile(r"^\s*(?:Error: measure\s+)?(\w+)\s*(?:=\s*failed|.*: measure .*fail)", re.M)


class SimulationError(RuntimeError):
    """ngspice did not finish, or a figure that a measurement needs is missing."""


# ------------------------------------------------------------------------------
# headers and netlists
# ------------------------------------------------------------------------------

def corner():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def vdd():
    every = CORNERS | CROSSINGS
    return float(os.environ.get("SIGNOFF_VDD", every.get(corner(), CORNERS["tt"])[1]))


def run_folder(default):
    folder = Path(os.environ.get("SIGNOFF_DIR", default)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def dev_header(folder, name="tt", seed=None):
    """A header like signoff's, for runs by hand."""
    process, supply, temp = CORNERS[name] if name in CORNERS else CROSSINGS[name]
    section = process + ("_mm" if seed else "")
    lines = [f".lib {KIT_LIB} {section}", f".option seed={seed or 1}", f".temp {temp}",
             f".param vdd={supply}", f".param vddd={supply}"]
    if process != "tt":
        lines.append(f"* passives follow the transistors at {name}")
    path = Path(folder) / f"header_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def header(folder):
    given = os.environ.get("SIGNOFF_HEADER")
    return Path(given) if given else dev_header(folder, corner())


def dev_netlist(folder, cells=LEAF_CELLS):
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f".include {CIRCUIT / (cell + '.sp')}\n" for cell in cells if (CIRCUIT / (cell + ".sp")).exists()))
    return path


def netlist(folder, cells=LEAF_CELLS):
    given = os.environ.get("SIGNOFF_NETLIST")
    return Path(given) if given else dev_netlist(folder, cells)


def spiceinit(folder):
    """ngspice reads .spiceinit from the current folder; signoff points SPICE_USERINIT_DIR at its own."""
    if not os.environ.get("SPICE_USERINIT_DIR"):
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")


# ------------------------------------------------------------------------------
# running and reading
# ------------------------------------------------------------------------------

def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Raises SimulationError when ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0 or ERROR.search(text):
        found = ERROR.search(text)
        raise SimulationError(f"{name}: ngspice failed ({found[0].strip() if found else 'exit code %d' % done.returncode}); see {folder / name}.log")
    return text


def expanded(text, base=".", within=()):
    """The deck's text with each .include of a project file replaced by that
    file's text and comment lines dropped. Kit files stay as their paths. A
    relative path is taken from base, the folder of the including file."""
    def insert(match):
        path = (Path(base) / (match[1] or match[2] or match[3])).resolve()
        if path.is_relative_to(KIT_ROOT.resolve()):
            return match[0]
        if path in within:
            raise SimulationError(f"{path} includes itself")
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        return expanded(path.read_text(), path.parent, within + (path,))
    kept = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
    for library in LIBRARY.findall(kept):
        if not (Path(base) / library).resolve().is_relative_to(KIT_ROOT.resolve()):
            raise SimulationError(f"a deck that reads {library} by .lib cannot be shared")
    return INCLUDE.sub(insert, kept)


def run_shared(deck, folder, name):
    """run(), except that a deck whose expanded text has already run in this
    build gives that run's log. Only decks that read no file other than their
    .include lines and the kit may come here. Benches that run at once wait
    on a lock, so one of them runs the deck and the others read its log."""
    key = hashlib.sha256(expanded(deck, folder).encode()).hexdigest()[:32]
    SHARED.mkdir(parents=True, exist_ok=True)
    stored = SHARED / f"{key}.log"
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            folder = Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{name}.sp").write_text(deck if deck.endswith("\n") else deck + "\n")
            text = stored.read_text()
            (folder / f"{name}.log").write_text(f"* log of the same deck, run before as {stored}\n" + text)
            return text
        text = run(deck, folder, name)
        partial = stored.with_suffix(".part")
        partial.write_text(text)
        partial.replace(stored)
        return text


def values(text):
    """{name: [values in order]} of every 'name = number' line; failed measures give nan."""
    found = {}
    for name, number in VALUE.findall(text):
        value = math.nan if number == "failed" else float(number)
        found.setdefault(name.lower(), []).append(value)
    for name in FAILED.findall(text):
        found.setdefault(name.lower(), []).append(math.nan)
    return found


def figure(found, name, index=-1):
    """One figure, which must be present and finite."""
    every = found.get(name.lower())
    if not every:
        raise SimulationError(f"figure {name} is missing")
    value = every[index]
    if not math.isfinite(value):
        raise SimulationError(f"figure {name} failed")
    return value
