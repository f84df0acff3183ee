# ------------------------------------------------------------------------------
# crossings.py  short benches at the crossings of the ranges
# ------------------------------------------------------------------------------
"""Each block's shortest bench once at every crossing of spice.CROSSINGS (slow
transistors at high supply and cold, fast at low supply and hot, and tt
transistors with high and low passives). Too long for CI: `make crossings`.
Prints one line a bench and crossing, with the figures that it printed."""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

from tdc import spice

ROOT = spice.ROOT
DECKS = {"stage": ("benches/stage.sp", ["cdl_stage", "fdl_stage", "arb", "farb", "cmux"])}
COMMANDS = {
    "arbiter": (["python3", "-m", "tdc.arbiter"], ["arb", "cdl_stage", "front", "cmux"]),
    "ta": (["python3", "-m", "tdc.ta"], ["ta_core", "cdl_stage", "fdl_stage", "arb", "farb", "cmux"]),
    "residue": (["python3", "-m", "tdc.residue"], spice.LEAF_CELLS),
}
SHOWN = ["t_c_ps", "t_f_ps", "gain_target", "lsb_est_ps", "miss_rate", "tau_ps", "available_ps",
         "gain_err_pct", "trim_code", "alpha_tc", "offset_lsb", "offset_spread_lsb", "residue_low_mv"]


def environment(crossing, folder, cells):
    env = dict(os.environ)
    header = spice.dev_header(folder, crossing)
    env.update(SIGNOFF_CORNER=crossing, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(spice.CROSSINGS[crossing][1]),
               SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(spice.dev_netlist(folder, cells)))
    return env


def run_deck(crossing, name, deck, cells, folder):
    text = (ROOT / deck).read_text().split("\n")
    # the leaf cells come from the netlist, as signoff gives them; upper levels stay
    body = [line.replace("../", f"{ROOT}/") for line in text[1:]
            if not (line.lower().startswith(".include") and any(line.endswith(f"/{cell}.sp") for cell in cells))]
    lines = [text[0], f".include {spice.dev_header(folder, crossing)}", f".include {spice.dev_netlist(folder, cells)}", *body]
    return spice.run("\n".join(lines), folder, name)


def run_command(crossing, command, cells, folder):
    done = subprocess.run(command, cwd=ROOT, env=environment(crossing, folder, cells), capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError(f"{' '.join(command)} failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
    return done.stdout


def one(base, crossing):
    """Every bench at one crossing, in turn; returns the printed lines and the failures."""
    lines, failed = [], 0
    jobs = [(name, lambda folder, name=name, deck=deck, cells=cells: run_deck(crossing, name, deck, cells, folder))
            for name, (deck, cells) in DECKS.items()]
    jobs += [(name, lambda folder, command=command, cells=cells: run_command(crossing, command, cells, folder))
             for name, (command, cells) in COMMANDS.items()]
    for name, job in jobs:
        folder = base / crossing / name
        folder.mkdir(parents=True, exist_ok=True)
        try:
            found = spice.values(job(folder))
            lines.append(f"{crossing} {name} " + " ".join(f"{key}={found[key][-1]:.4g}" for key in SHOWN if key in found))
        except spice.SimulationError as error:
            failed += 1
            lines.append(f"{crossing} {name} FAILED {error}")
    return lines, failed


def main():
    base = spice.run_folder("build/crossings")
    with concurrent.futures.ThreadPoolExecutor(len(spice.CROSSINGS)) as pool:
        results = list(pool.map(lambda crossing: one(base, crossing), spice.CROSSINGS))
    for lines, _ in results:
        print("\n".join(lines))
    return 1 if any(failed for _, failed in results) else 0


if __name__ == "__main__":
    sys.exit(main())
