# ------------------------------------------------------------------------------
# power.py  supply current converting and in power-down
# ------------------------------------------------------------------------------
"""Supply current of both supplies, with the logic as its synthesised kit
cells. In power-down (ipd_ua) the macro is held from reset with ref and the
DCO running, at every corner. At tt a second run converts every period of a
32 MHz ref on a free-running DCO (idd_ua, and the current of each block)."""

import concurrent.futures
import re
import sys

from tdc import converter, spice, trim
from tdc.converter import Period

LOGIC = spice.ROOT / "build/logic/tdc_logic_cells.spice"
CORE = spice.CIRCUIT / "tdc_core.sp"
TRIM_CODE = 32       # power-down only; converting runs take the corner's searched code
INTERVALS_PS = [40, 120, 200, 280, 90]    # the first and last periods settle and read out
PD_PERIODS = 2
GROUPS = ["front", "cdl", "arb", "cmux", "ta_core", "fdl", "farb"]
MEMBERS = {"cmux_gate": "cmux"}     # cells placed beside a block that count with it


def split_core():
    """tdc_core with one supply port per kind of block, so that the bench can
    read each block's current. Wire capacitors keep their place."""
    text = CORE.read_text()
    head = re.search(r"(?m)^\.subckt tdc_core (.*) vdd vss$", text)
    if not head:
        raise ValueError("tdc_core.sp has no '.subckt tdc_core ... vdd vss' line")
    ports = " ".join(f"vdd_{group}" for group in GROUPS)
    lines = []
    for line in text.split("\n"):
        if line.startswith(".subckt tdc_core "):
            line = f".subckt tdc_core_split {head[1]} {ports} vss"
        elif line.startswith(".ends tdc_core"):
            line = ".ends tdc_core_split"
        elif line.startswith("x"):
            kind = line.split()[-1]
            group = MEMBERS.get(kind, kind)
            if group not in GROUPS:
                raise ValueError(f"tdc_core instance of {kind} has no supply group")
            line = re.sub(r" vdd vss (\S+)$", rf" vdd_{group} vss \1", line)
        lines.append(line)
    return "\n".join(lines)


def top_lines(folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "tdc_core_split.sp"
    path.write_text(split_core())
    cs = " ".join(f"c{i}" for i in range(13))
    fs = " ".join(f"f{i}" for i in range(32))
    trim = " ".join(f"trim{i}" for i in range(6))
    dout = " ".join(f"dout{i}" for i in range(8))
    return [f".include {path}",
            *[f"vblock_{group} vdda vdd_{group} 0" for group in GROUPS],
            f"xcore ref stop pd sleep {trim} {cs} {fs} {' '.join('vdd_' + group for group in GROUPS)} 0 tdc_core_split",
            f"xlogic ref pd rst_n {cs} {fs} {dout} valid ovr unr sleep vddd 0 tdc_logic"]


def window(first, last):
    return converter.start(first), converter.start(last + 1)


def simulate(folder, name, periods, pd, spans, last, idle, code=TRIM_CODE):
    lines = [converter.tran(periods, last=last)]
    for span, (begin, end) in spans.items():
        lines += [f"meas tran ia_{span} avg i(vdda) from={begin:.6e} to={end:.6e}",
                  f"meas tran id_{span} avg i(vddd) from={begin:.6e} to={end:.6e}"]
        lines += [f"meas tran ib_{span}_{group} avg i(vblock_{group}) from={begin:.6e} to={end:.6e}" for group in GROUPS]
    text = converter.deck(f"power: {name}, logic as kit cells", periods, code, folder, LOGIC, lines,
                          pd_pwl=pd, top=top_lines(folder), idle=idle)
    return spice.values(spice.run(text, folder, name))


def figures(found, spans):
    """Printed figures in uA from the averaged currents of each span. A supply
    source carries its load current as a negative current, and each block's
    zero-volt source is placed from vdda into the block, so it carries the
    block's current as a positive one."""
    names = {"conv": "idd", "pd": "ipd"}
    values = {}
    for span in spans:
        label = names[span]
        analog = -spice.figure(found, f"ia_{span}") * 1e6
        logic = -spice.figure(found, f"id_{span}") * 1e6
        for group in GROUPS:
            values[f"{label}_{group}_ua"] = spice.figure(found, f"ib_{span}_{group}") * 1e6
        values[f"{label}_analog_ua"] = analog
        values[f"{label}_logic_ua"] = logic
        values[f"{label}_ua"] = analog + logic
    return values


def main():
    folder = spice.run_folder("build/power")
    # pd is high from the start, so the first period is already held and is
    # the one measured, and no period needs the grid
    runs = {"pd": ([Period("dco", 100.0)] * PD_PERIODS, "{vdd}", {"pd": window(0, PD_PERIODS - 2)}, PD_PERIODS - 2,
                   range(PD_PERIODS))}
    if spice.corner() == "tt":
        # the DCO runs through every converting period, as in the loop, and the
        # amplifier carries the trim code of the corner, since its load is the bank
        code = trim.run(folder / "trim")[0].code
        print(f"trim_code = {code}")
        runs["conv"] = ([Period("run", float(t)) for t in INTERVALS_PS], None, {"conv": window(1, len(INTERVALS_PS) - 2)},
                        len(INTERVALS_PS) - 2, (), code)
    with concurrent.futures.ThreadPoolExecutor(len(runs)) as pool:
        jobs = [pool.submit(simulate, folder / name, name, *settings) for name, settings in runs.items()]
        found = {}
        for job in jobs:
            found |= job.result()

    for name, value in figures(found, runs).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        sys.exit(f"power: {error}")
