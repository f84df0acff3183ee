# ------------------------------------------------------------------------------
# arming.py  2.4 GHz stop stepped across the arming point
# ------------------------------------------------------------------------------
"""A 2.4 GHz stop whose phase steps by 0.1 ps over +-3 ps of the arming
point, with the logic in the loop, at tt and ss_cold. A DCO edge at the
arming point may be taken or left for the next edge, 417 ps later, but the
code must fit the edge that was taken or be flagged. Too long for CI: run by
`make arming` (python3 -m tdc.arming [corner ...] [--code N])."""

import argparse
import concurrent.futures
import dataclasses
import os
import sys

from tdc import converter, spice, transfer
from tdc.converter import Period

SPAN_PS = 3.0
STEP_PS = 0.1
# reference phases: one after the arming point far enough that the edge
# converts in range, one before it whose next edge converts
TAKEN_REFERENCE_PS = 90.0
NEXT_REFERENCE_PS = 15.0
TOLERANCE_LSB = 1.5
PERIODS_A_RUN = 8
CHUNKS = 2
CORNERS = ["tt", "ss_cold"]

# bisection of the arming point on the front alone: first grid, then finer ones.
# At ss_cold the point lies near -110 ps.
FIRST_GRID_PS = [-210.0 + 30.0 * n for n in range(PERIODS_A_RUN)]
REFINE_STEPS_PS = [1.25, 0.2]


@dataclasses.dataclass
class Point:
    """One conversion of the sweep; phase is the requested stop phase in ps."""

    phase: float
    code: int
    valid: bool
    ovr: bool
    unr: bool


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def is_taken(level_delay, phase, latency):
    """Whether the DCO edge at phase set the stop latch, from the delay of
    stop_level after ref (ps). The next edge comes one DCO period later, so
    the threshold lies half a period past the edge's own latency."""
    if not latency > 0:
        raise ValueError(f"stop latency must be positive, not {latency}")
    return level_delay < phase + latency + converter.DCO_PERIOD * 1e12 / 2


def refine(phases, taken, step):
    """Phases a step apart that span the pair of neighbours where the edge
    starts to be taken. phases rise, and taken must switch from False to
    True exactly once."""
    if len(phases) != len(taken) or len(phases) < 2:
        raise ValueError("refine needs as many outcomes as phases, two or more")
    if any(b <= a for a, b in zip(phases, phases[1:])):
        raise ValueError("phases must rise")
    switches = [n for n in range(1, len(taken)) if taken[n] != taken[n - 1]]
    if len(switches) != 1 or taken[0] or not taken[-1]:
        raise ValueError(f"the edge is not taken from one phase on (taken: {taken})")
    low, high = phases[switches[0] - 1], phases[switches[0]]
    count = max(2, int(round((high - low) / step)) + 1)
    middle = (low + high) / 2
    return [round(middle + (n - (count - 1) / 2) * step, 3) for n in range(count)]


def expected_codes(phase, taken_ref, next_ref):
    """The code of the edge at phase and that of the next edge, each from a
    reference conversion (phase, code) on a line of slope 1 / lsb. taken_ref
    took its own edge, next_ref the edge one DCO period after its own."""
    dco_ps = converter.DCO_PERIOD * 1e12
    span = next_ref[0] + dco_ps - taken_ref[0]
    if not next_ref[1] > taken_ref[1] or span <= 0:
        raise ValueError(f"reference codes {taken_ref[1]} and {next_ref[1]} do not rise with the interval")
    lsb = span / (next_ref[1] - taken_ref[1])
    this_edge = taken_ref[1] + (phase - taken_ref[0]) / lsb
    next_edge = next_ref[1] + (phase - next_ref[0]) / lsb
    return this_edge, next_edge, lsb


def judge(points, taken_ref, next_ref, tolerance=TOLERANCE_LSB):
    """(wrong, flagged) counts. A code is wrong when it is unflagged and lies
    further than tolerance from the code of either edge."""
    wrong = flagged = 0
    for point in points:
        if point.ovr or point.unr or not point.valid:
            flagged += 1
            continue
        this_edge, next_edge, _ = expected_codes(point.phase, taken_ref, next_ref)
        if min(abs(point.code - this_edge), abs(point.code - next_edge)) > tolerance:
            wrong += 1
    return wrong, flagged


# ------------------------------------------------------------------------------
# arming point on the front alone
# ------------------------------------------------------------------------------

def front_deck(phases, folder):
    periods = [Period("dco", phase) for phase in phases]
    half = spice.vdd() / 2
    lines = ["arming: front alone", f".include {spice.header(folder)}",
             f".include {spice.netlist(folder, ['cdl_stage', 'front'])}",
             f".include {spice.CIRCUIT / 'cdl.sp'}", "",
             "vfront vfront 0 {vdd}", "vbench vbench 0 {vdd}",
             f"vref_src ref_src 0 {converter.ref_pwl(periods)}",
             f"vstop_src stop_src 0 {converter.stop_pwl(periods)}",
             "xbref ref_src ref vbench bench_drive", "xbstop stop_src stop vbench bench_drive",
             *converter.BENCH_DRIVE, "",
             "* the front, its coarse line and the stop_level load of 13 arbiters",
             "xfront ref stop 0 0 start stop_level stop_residue clear vfront 0 front",
             "xcdl start " + " ".join(f"tap{i}" for i in range(13)) + " vfront 0 cdl",
             "csl stop_level 0 26f", "ccl clear 0 26f", "",
             ".option klu", ".control", "set num_threads=1"]
    control = [f"tran 10p {converter.start(len(periods)) + 1e-9:.6e} 0 20p"]
    for k in range(len(periods)):
        control += [f"meas tran ref{k} when v(ref)={half} rise=1 td={converter.start(k) - 0.5e-9:.6e}",
                    f"meas tran level{k} when v(stop_level)={half} rise=1 td={converter.start(k) - 0.5e-9:.6e}"]
    lines += [converter.saves(control), *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def level_delays(found, count):
    """Delay of stop_level after ref (ps) in each of count periods."""
    return [(spice.figure(found, f"level{k}") - spice.figure(found, f"ref{k}")) * 1e12 for k in range(count)]


def front_outcomes(phases, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    return level_delays(spice.values(spice.run(front_deck(phases, folder), folder, name)), len(phases))


def locate(folder):
    """Requested phase (ps) of the arming point and the stop latency, by
    bisection on the front alone."""
    phases = FIRST_GRID_PS
    delays = front_outcomes(phases, folder, "locate0")
    latency = delays[-1] - phases[-1]
    taken = [is_taken(d, p, latency) for d, p in zip(delays, phases)]
    for n, step in enumerate(REFINE_STEPS_PS, start=1):
        phases = refine(phases, taken, step)
        delays = front_outcomes(phases, folder, f"locate{n}")
        taken = [is_taken(d, p, latency) for d, p in zip(delays, phases)]
    switch = taken.index(True)
    if switch == 0:
        raise ValueError(f"the finest grid does not straddle the arming point (taken: {taken})")
    return (phases[switch - 1] + phases[switch]) / 2, latency


# ------------------------------------------------------------------------------
# sweep, logic in the loop
# ------------------------------------------------------------------------------

def convert(folder, name, phases, code, supply):
    """Codes of a run. Its first period only settles the converter after
    reset, because the first conversion of a run read about 15 codes high."""
    folder.mkdir(parents=True, exist_ok=True)
    periods = [Period("dco", phases[0])] + [Period("dco", phase) for phase in phases]
    lines = transfer.control(periods, supply)
    text = converter.deck(f"arming: {name}, logic in the loop", periods, code, folder, transfer.LOGIC, lines)
    found = spice.values(spice.run(text, folder, name))
    points = []
    for k, phase in enumerate(phases, start=1):
        code_read, valid, ovr, unr = converter.read_outputs(found, k, supply)
        points.append(Point(phase, code_read, valid, ovr, unr))
    return points


def sweep(folder, arming, code):
    supply = spice.vdd()
    count = int(round(2 * SPAN_PS / STEP_PS)) + 1
    phases = [round(arming - SPAN_PS + n * STEP_PS, 3) for n in range(count)]
    references = [round(arming + TAKEN_REFERENCE_PS, 3), round(arming - NEXT_REFERENCE_PS, 3)]
    every = references + phases
    runs = [every[n:n + PERIODS_A_RUN] for n in range(0, len(every), PERIODS_A_RUN)]
    with concurrent.futures.ThreadPoolExecutor(CHUNKS) as pool:
        parts = list(pool.map(lambda item: convert(folder / f"part{item[0]}", f"part{item[0]}", item[1], code, supply),
                              enumerate(runs)))
    points = [point for part in parts for point in part]
    return points[0], points[1], points[2:]


def run_corner(corner, code, out):
    os.environ["SIGNOFF_CORNER"] = corner
    folder = spice.run_folder(f"{out}/{corner}")
    if code is None:
        from tdc import trim
        code = trim.run(folder / "trim")[0].code
    arming, latency = locate(folder / "locate")
    taken_point, next_point, points = sweep(folder, arming, code)
    taken_ref, next_ref = (taken_point.phase, taken_point.code), (next_point.phase, next_point.code)
    for reference in (taken_point, next_point):
        if reference.ovr or reference.unr or not reference.valid:
            raise ValueError(f"reference conversion at {reference.phase} ps is flagged")
    _, _, lsb = expected_codes(arming, taken_ref, next_ref)
    print(f"corner {corner}, trim code {code}")
    print(f"arming_phase_ps = {arming:.2f}")
    print(f"stop_latency_ps = {latency:.1f}")
    print(f"lsb_ps = {lsb:.3f}")
    print(f"* references: {taken_ref[0]:+.1f} ps code {taken_ref[1]}, {next_ref[0]:+.1f} ps code {next_ref[1]}")
    for point in points:
        this_edge, next_edge, _ = expected_codes(point.phase, taken_ref, next_ref)
        print(f"* {point.phase - arming:+5.2f} ps from arming  code {point.code:3d}  valid {int(point.valid)} "
              f"ovr {int(point.ovr)} unr {int(point.unr)}  (edge {this_edge:.1f}, next {next_edge:.1f})")
    wrong, flagged = judge(points, taken_ref, next_ref)
    left = sum(abs(p.code - expected_codes(p.phase, taken_ref, next_ref)[1]) <= TOLERANCE_LSB
               for p in points if p.valid and not (p.ovr or p.unr))
    print(f"next_edge_{corner} = {left}")
    print(f"flagged_{corner} = {flagged}")
    print(f"wrong_unflagged_{corner} = {wrong}")
    return wrong


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corners", nargs="*", default=CORNERS)
    parser.add_argument("--code", type=int, help="trim code; searched at each corner when not given")
    parser.add_argument("--out", default="build/arming", help="run folder")
    options = parser.parse_args()
    wrong = 0
    for corner in options.corners:
        if corner not in spice.CORNERS:
            raise ValueError(f"unknown corner {corner}")
        wrong += run_corner(corner, options.code, options.out)
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"arming: {error}")
