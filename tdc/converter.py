# ------------------------------------------------------------------------------
# converter.py  whole-converter deck: pins, stimulus, probes
# ------------------------------------------------------------------------------
"""Deck of the whole macro (tdc_top) with the bench's drivers and probes.

Times are in seconds. Conversion k starts at the rising edge of ref at
start(k); its code is registered at start(k + 1) and read 3 ns later.
"""

import dataclasses
import os
import re
from pathlib import Path

from tdc import spice

PERIOD = 31.25e-9
HALF = PERIOD / 2
FIRST_FALL = 10e-9
RESET_END = 4e-9
EDGE = 40e-12
DCO_PERIOD = 417e-12
DCO_HIGH = 200e-12
READ_DELAY = 3e-9
GRID_STEP = 20e-12
SLOW_GRID_STEP = 80e-12
COARSE_STEP = 100e-12

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
UPPER_LEVELS = ["cdl", "fdl", "tdc_core", "tdc_top"]

# balanced driver of the ref and stop pins, on a supply of the bench's own
BENCH_DRIVE = [
    ".subckt bench_drive a y vdd",
    "xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.70 as=0.70 pd=5.38 ps=5.38",
    "xn1 m a 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.09 as=2.09 pd=14.98 ps=14.98",
    "xn2 y m 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
    ".ends bench_drive",
]


@dataclasses.dataclass
class Period:
    """One reference period. kind: dco (a running DCO whose first edge after ref
    falls interval_ps later, driven for 1.25 ns either side of ref), run (the
    same DCO driven through the whole period), single (one stop pulse), none
    (no stop), before (one stop pulse that ends before ref rises)."""

    kind: str
    interval_ps: float = 0.0


def start(k):
    return FIRST_FALL + HALF + k * PERIOD


def read_time(k):
    return start(k + 1) + READ_DELAY


def stop_time(period, k):
    return start(k) + period.interval_ps * 1e-12


def ref_pwl(periods):
    points = [(0.0, "vdd"), (FIRST_FALL, "vdd"), (FIRST_FALL + EDGE, 0.0)]
    for k in range(len(periods) + 1):
        rise = start(k)
        points += [(rise, 0.0), (rise + EDGE, "vdd"), (rise + HALF, "vdd"), (rise + HALF + EDGE, 0.0)]
    return _pwl(points)


def stop_pwl(periods):
    pulses = []
    for k, period in enumerate(periods):
        edge = stop_time(period, k)
        if period.kind == "dco":
            pulses += [(edge + m * DCO_PERIOD, DCO_HIGH) for m in range(-3, 5)]
        elif period.kind == "run":
            first = -int((edge - start(k) + HALF) / DCO_PERIOD)
            last = int((start(k) + HALF - edge - DCO_HIGH - 2 * EDGE) / DCO_PERIOD) + 1
            pulses += [(edge + m * DCO_PERIOD, DCO_HIGH) for m in range(first, last)]
        elif period.kind == "single":
            pulses.append((edge, 300e-12))
        elif period.kind == "before":
            pulses.append((start(k) - 1e-9, 300e-12))
        elif period.kind != "none":
            raise ValueError(f"unknown period kind {period.kind!r}")
    points = [(0.0, 0.0)]
    for rise, width in sorted(pulses):
        points += [(rise, 0.0), (rise + EDGE, "vdd"), (rise + width, "vdd"), (rise + width + EDGE, 0.0)]
    return _pwl(points)


def _pwl(points):
    text = []
    last = -1.0
    for time, level in points:
        if time <= last:
            raise ValueError(f"PWL times must rise ({time} after {last})")
        last = time
        text.append(f"{time:.6e} {{{level}}}" if isinstance(level, str) else f"{time:.6e} {level}")
    return "pwl(" + " ".join(text) + ")"


def active():
    """Parts of each period, after ref rises, that the grid covers: up to the
    amplifier inputs at 20 ps, where an error counts in full, then up to the
    end of the fine line at 80 ps, where the gain divides it. The residues
    arrive by 1.8 ns and the fine line is done by 5 ns at tt; at ss_hot
    both take 1.5 times as long."""
    slow = 1.5 if spice.corner().startswith("ss") else 1.0
    return [(-0.3e-9, 2.6e-9 * slow, GRID_STEP), (2.6e-9 * slow, 6.5e-9 * slow, SLOW_GRID_STEP)]


def grid_source(periods, idle=()):
    """A PWL on a dummy node with points spaced as active() says. Its
    breakpoints hold the time step there, while the idle rest of the period,
    and every period listed in idle (held in power-down), runs at COARSE_STEP."""
    points = [(0.0, 0.0)]
    parts = active()
    for k in range(len(periods)):
        if k in idle:
            continue
        for first, last, step in parts:
            begin, end = start(k) + first, start(k) + last
            count = int(round((end - begin) / step))
            points += [(begin + n * step, 0.0) for n in range(count + (last == parts[-1][1]))]
    points.append((points[-1][0] + COARSE_STEP, 0.0))
    return [f"vgrid grid 0 {_pwl(points)}", "rgrid grid 0 1k"]


def tran(periods, last=None):
    end = read_time(len(periods) - 1 if last is None else last) + 1e-9
    return f"tran {GRID_STEP:.3e} {end:.6e} 0 {COARSE_STEP:.3e}"


def trim_sources(code):
    """Static trim pins, each through 1 kOhm as from a register. An ideal source
    right on the pin took the switch-gate kickback and stopped a run at ff_cold
    with a time step too small."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    lines = []
    for bit in range(6):
        lines += [f"vtrim{bit} trim{bit}_src 0 {{{'vdd' if code >> bit & 1 else 0}}}", f"rtrim{bit} trim{bit}_src trim{bit} 1k"]
    return lines


def deck(title, periods, code, folder, logic, control, extra=(), rst_pwl=None, pd_pwl=None, top=None, idle=()):
    """The deck text. logic is a file that defines .subckt tdc_logic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # d_cosim finds the Icarus image by a path relative to the run folder
    link = folder / "build"
    if not link.exists():
        link.symlink_to(spice.ROOT / "build")
    header = spice.header(folder)
    netlist = spice.netlist(folder)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {spice.CIRCUIT / (name + '.sp')}" for name in UPPER_LEVELS]
    lines += [f".include {logic}", f".include {KIT_CELLS}", ""]
    dout = " ".join(f"dout{i}" for i in range(8))
    trim = " ".join(f"trim{i}" for i in range(6))
    lines += [
        "* supplies; the drivers have their own so that they do not count",
        "vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vbench vbench 0 {vdd}", "",
        "* pins through buffers, for real edges and source impedance. ref and stop",
        "* use a balanced pair of their own: the kit buffer's high-Vt pfets take",
        "* 75 ps off the low phase of a 2.4 GHz stop at ss_cold.",
        f"vref_src ref_src 0 {ref_pwl(periods)}",
        f"vstop_src stop_src 0 {stop_pwl(periods)}",
        f"vrst_src rst_src 0 {rst_pwl or _pwl([(0.0, 0.0), (RESET_END, 0.0), (RESET_END + EDGE, 'vdd')])}",
        f"vpd_src pd_src 0 {pd_pwl or '0'}",
        "xbref ref_src ref vbench bench_drive",
        "xbstop stop_src stop vbench bench_drive",
        "xbrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
        "xbpd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2",
        *BENCH_DRIVE,
        *trim_sources(code), "",
        *(top or [f"xtop vdda vddd 0 ref stop pd rst_n {trim} {dout} valid ovr unr tdc_top"]),
        *[f"cload_{name} {name} 0 5f" for name in dout.split() + ["valid", "ovr", "unr"]],
        *extra, "",
        "* time-step control only, not connected to the macro",
        *grid_source(periods, idle), "",
        ".option klu",
        # the bridges make ngspice cut trtol to 1 for the whole circuit, which
        # triples the time points; the grid already holds the active part
        # only the probed nodes are kept, or each run holds gigabytes of vectors
        ".control", "set num_threads=1", "set xtrtol=7", saves(control), *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def saves(control):
    """A save line for every node and branch that the control lines read."""
    found = dict.fromkeys(re.findall(r"\b[vi]\([\w.#\[\]]+\)", " ".join(control)))
    if not found:
        raise ValueError("the control block probes nothing")
    return "save " + " ".join(found)


def output_probes(k):
    """meas lines that read conversion k's outputs."""
    at = read_time(k)
    return [f"meas tran out{k}_{name} find v({name}) at={at:.6e}"
            for name in [f"dout{i}" for i in range(8)] + ["valid", "ovr", "unr"]]


def core_probes(k):
    """meas lines that read the held coarse and fine codes of conversion k
    just before the logic captures them."""
    at = start(k) + HALF - 0.5e-9
    return [f"meas tran core{k}_{name} find v(xtop.{name}) at={at:.6e}"
            for name in [f"c{i}" for i in range(13)] + [f"f{i}" for i in range(32)]]


def coarse_index(c):
    """The tap that the tree passes, by the binary search of the tree and the logic."""
    if c[6]:
        if c[9]:
            return (11 if c[11] else 10) if c[10] else 9
        return (8 if c[8] else 7) if c[7] else 6
    if c[3]:
        return (5 if c[5] else 4) if c[4] else 3
    return (2 if c[2] else 1) if c[1] else 0


def read_core(found, k, supply):
    """(j, f, under, over) of conversion k from the core probes."""
    level = lambda name: spice.figure(found, f"core{k}_{name}") > supply / 2
    c = [level(f"c{i}") for i in range(13)]
    return coarse_index(c), sum(level(f"f{i}") for i in range(32)), not c[0], c[12]


def read_outputs(found, k, supply):
    """(code, valid, ovr, unr) of conversion k from the printed probes."""
    level = lambda name: spice.figure(found, f"out{k}_{name}") > supply / 2
    code = sum(level(f"dout{i}") << i for i in range(8))
    return code, level("valid"), level("ovr"), level("unr")
