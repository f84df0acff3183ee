# ------------------------------------------------------------------------------
# fine.py  fine line and fine arbiter block benches
# ------------------------------------------------------------------------------
"""Block benches of the fine side: supply current, power-down leakage, mismatch.

Run by hand: python3 -m tdc.fine power|leak|match  (SIGNOFF_CORNER, SIGNOFF_DIR as usual).
"""

import math
import os
import statistics
import sys
from pathlib import Path

from tdc import spice

CELLS = ["fdl_stage", "farb"]
TAPS = 32

# ------------------------------------------------------------------------------
# converter timing
# ------------------------------------------------------------------------------

REF = 31.25e-9
AMP_RISE = 4.5e-9      # amplifier outputs, after the ta_core resolution time
CAPTURE = 15.625e-9    # falling edge of ref
CLEAR_RISE = 16.6e-9   # front clear, 1 ns after ref falls, 3 ns long
CLEAR_FALL = 19.6e-9
AMP_FALL = 17.2e-9     # residues and amplifier reset under the clear
EDGE = 40e-12
LEADS = [0.0, -450e-12, -150e-12, 150e-12, 450e-12]   # amp_b ahead of amp_a, one a period

# ------------------------------------------------------------------------------
# mismatch bench
# ------------------------------------------------------------------------------

SEEDS = range(1, 9)
COPIES = 4             # arbiters a sample, each with its own drivers
CHAIN = 12             # fine stages a sample, delays read on stages 3 to 10
CENTER = -150e-12      # sample less tap at the sources near balance, slow sample edge
SPAN = 100e-12
HALVINGS = 15


class FineError(RuntimeError):
    """A figure of the fine benches is missing or implausible."""


# ------------------------------------------------------------------------------
# shared netlist parts
# ------------------------------------------------------------------------------

def pwl(events):
    """PWL text from (time, level) pairs; levels are 0 or 1 in units of vdd."""
    points = ["0 0" if events[0][1] == 0 else "0 {vdd}"]
    for time, level in events:
        points.append(f"{time * 1e12:.4f}p {'{vdd}' if level else 0}")
    return " ".join(points)


def pulse_events(rises, falls):
    events = []
    for rise, fall in zip(rises, falls):
        events += [(rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    return events


def drivers():
    return [".subckt fine_drive in out vdd vss",
            "xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
            "xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            "xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            ".ends fine_drive"]


def block(amp_a, amp_b, clear):
    """fdl and 32 farb on their own supplies, inputs through real drivers."""
    taps = " ".join(f"tap{k}" for k in range(TAPS))
    lines = ["vdrv  vdd   0 {vdd}", "vline vline 0 {vdd}", "varb  varb  0 {vdd}", "",
             "* amplifier outputs and the clear, through inverter pairs",
             f"vsa sa 0 pwl({amp_a})", f"vsb sb 0 pwl({amp_b})", f"vsc sc 0 pwl({clear})",
             "xda sa amp_a vdd 0 fine_drive", "xdb sb amp_b vdd 0 fine_drive",
             "xdc sc clear vdd 0 fine_drive", "cw_clear clear 0 60f", "",
             f"xfdl amp_a amp_b {taps} sample vline 0 fdl"]
    lines += [f"xfarb{k} tap{k} sample clear f{k} varb 0 farb" for k in range(TAPS)]
    lines += [f"cf{k} f{k} 0 4f" for k in range(TAPS)]
    return lines + [""] + drivers()


def includes(folder):
    return (f".include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, CELLS)}\n"
            f".include {spice.CIRCUIT / 'fdl.sp'}\n")


# ------------------------------------------------------------------------------
# supply current, converting every period
# ------------------------------------------------------------------------------

def power_deck(folder, leads=LEADS):
    periods = len(leads)
    rises_a = [index * REF + AMP_RISE for index in range(periods)]
    rises_b = [rise - lead for rise, lead in zip(rises_a, leads)]
    falls = [index * REF + AMP_FALL for index in range(periods)]
    clear = pulse_events([index * REF + CLEAR_RISE for index in range(periods)],
                         [index * REF + CLEAR_FALL for index in range(periods)])
    netlist = block(pwl(pulse_events(rises_a, falls)), pwl(pulse_events(rises_b, falls)), pwl(clear))

    stop = periods * REF
    control = [".control", "set num_threads=1",
               "save i(vline) i(varb) " + " ".join(f"v(f{k})" for k in range(TAPS)),
               f"tran 5p {stop:.6e}",
               f"meas tran q_line integ i(vline) from={REF:.6e} to={stop:.6e}",
               f"meas tran q_arb integ i(varb) from={REF:.6e} to={stop:.6e}",
               f"let fine_line_ua = -q_line / {stop - REF:.6e} * 1e6",
               f"let fine_arb_ua = -q_arb / {stop - REF:.6e} * 1e6",
               "print fine_line_ua fine_arb_ua"]
    for index in range(periods):
        control.append(f"let code{index} = 0")
        for k in range(TAPS):
            control += [f"meas tran bit find v(f{k}) at={index * REF + CAPTURE:.6e}",
                        f"let code{index} = code{index} + (bit > @vdrv[dc] / 2)"]
        control.append(f"print code{index}")
    control += [".endc"]
    return ("* fine side supply current\n" + includes(folder) + "\n"
            + "\n".join(netlist) + "\n\n" + "\n".join(control) + "\n.end\n")


def read_power(found, periods=len(LEADS)):
    line = spice.figure(found, "fine_line_ua")
    arb = spice.figure(found, "fine_arb_ua")
    if not (0 < line < 1e4 and 0 < arb < 1e4):
        raise FineError(f"block currents {line:g} and {arb:g} uA are not plausible")
    codes = [spice.figure(found, f"code{index}") for index in range(periods)]
    return line, arb, codes


# ------------------------------------------------------------------------------
# power-down leakage
# ------------------------------------------------------------------------------

def leak_deck(folder):
    """One conversion from a cleared start, then the power-down state for 20 ns."""
    amp = pwl(pulse_events([2e-9], [8e-9]))
    clear = pwl([(0, 1), (0.5e-9, 1), (0.5e-9 + EDGE, 0), (7e-9, 0), (7e-9 + EDGE, 1)])
    netlist = block(amp, amp, clear)
    control = [".control", "set num_threads=1", "save i(vline) i(varb)",
               "tran 10p 40n",
               "meas tran q_line integ i(vline) from=20n to=40n",
               "meas tran q_arb integ i(varb) from=20n to=40n",
               "let pd_line_ua = -q_line / 20n * 1e6",
               "let pd_arb_ua = -q_arb / 20n * 1e6",
               "let pd_fine_ua = pd_line_ua + pd_arb_ua",
               "print pd_line_ua pd_arb_ua pd_fine_ua", ".endc"]
    return ("* fine side power-down leakage\n" + includes(folder) + "\n"
            + "\n".join(netlist) + "\n\n" + "\n".join(control) + "\n.end\n")


# ------------------------------------------------------------------------------
# mismatch: arbiter offset and stage delay
# ------------------------------------------------------------------------------

def match_netlist():
    lines = ["vdd vdd 0 {vdd}", "vlow low 0 0", "",
             "* stage chain loaded as in fdl",
             f"vch ch 0 pwl({pwl(pulse_events([0.3e-9], [3e-9]))})",
             "xch1 ch  chf vdd 0 fdl_invfall", "xch2 chf chr vdd 0 fdl_invrise"]
    previous = ("chf", "chr")
    for stage in range(CHAIN):
        rising, falling = f"s{stage}r", f"s{stage}f"
        lines += [f"xs{stage} {previous[0]} {previous[1]} {rising} {falling} vdd 0 fdl_stage",
                  f"xsa{stage} {rising} low low sf{stage} vdd 0 farb"]
        previous = (falling, rising)
    lines.append("")

    lines += ["* one sample buffer for every arbiter, as in fdl, so its edge is common",
              f"vs s 0 pwl({pwl([(0.6e-9, 0), (0.6e-9 + EDGE, 1)])})",
              "xsi s sn vdd 0 fdl_invfall", "xso sn sample vdd 0 fdl_invsample",
              f"cso sample 0 {40 + 1.3 * (TAPS - COPIES):.0f}f", ""]
    for copy in range(COPIES):
        lines += [f"* arbiter {copy}: tap from a loaded stage",
                  f"vt{copy} t{copy} 0 pwl(0 0)",
                  f"xti{copy} t{copy} tf{copy} vdd 0 fdl_invfall",
                  f"xtr{copy} tf{copy} tr{copy} vdd 0 fdl_invrise",
                  f"xtd{copy} tf{copy} tr{copy} ar{copy} af{copy} vdd 0 fdl_stage",
                  f"xtl{copy} ar{copy} vdd 0 fdl_tapload",
                  f"xtn{copy} af{copy} ar{copy} tap{copy} rf{copy} vdd 0 fdl_stage",
                  f"xtx{copy} rf{copy} tap{copy} xr{copy} xf{copy} vdd 0 fdl_stage",
                  f"xarb{copy} tap{copy} sample low f{copy} vdd 0 farb",
                  f"cf{copy} f{copy} 0 4f", ""]
    return lines


def _edge_vector(name, time):
    return [f"let {name} = vector(6)", f"let {name}[0] = 0", f"let {name}[1] = 0",
            f"let {name}[2] = {time}", f"let {name}[3] = 0",
            f"let {name}[4] = {time} + {EDGE:.6e}", f"let {name}[5] = vsup"]


def match_control():
    tap_time = 0.5e-9
    lines = [".control", "set num_threads=1", "let vsup = @vdd[dc]", "let half = vsup / 2",
             "", "* stage delays",
             "tran 1p 2.5n"]
    first, last = 3, CHAIN - 2
    for stage in range(first, last + 1):
        lines += [f"meas tran stage{stage} trig v(s{stage - 1}r) val=$&half rise=1 targ v(s{stage}r) val=$&half rise=1",
                  f"let stage_delay = stage{stage}", "print stage_delay"]
    lines += ["destroy all", ""]

    lines += ["* arbiter skew search, sample time less tap time at the source",
              f"let low = 0 * vector({COPIES}) + {CENTER - SPAN:.6e}", f"let high = 0 * vector({COPIES}) + {CENTER + SPAN:.6e}",
              f"let skew = vector({COPIES})", f"let pin_skew = vector({COPIES})", f"let decision = vector({COPIES})"]
    lines += ["let round = 0", f"while round < {HALVINGS + 1}"]
    for copy in range(COPIES):
        lines += [f"let skew[{copy}] = (low[{copy}] + high[{copy}]) / 2"]
        lines += _edge_vector(f"tap_edge{copy}", f"{tap_time:.6e} - skew[{copy}]")
        lines += [f"alter @vt{copy}[pwl] = tap_edge{copy}"]
    lines += ["tran 1p 3n"]
    for copy in range(COPIES):
        lines += [f"meas tran out{copy} find v(f{copy}) at=2.9n",
                  f"meas tran tap_at{copy} when v(tap{copy})=$&half rise=1",
                  "meas tran sample_at when v(sample)=$&half rise=1",
                  f"let pin_skew[{copy}] = sample_at - tap_at{copy}",
                  f"let decision[{copy}] = out{copy}"]
    lines += ["destroy all", f"if round < {HALVINGS}"]
    for copy in range(COPIES):
        lines += [f"if decision[{copy}] > half", f"let high[{copy}] = skew[{copy}]",
                  "else", f"let low[{copy}] = skew[{copy}]", "end"]
    lines += ["end", "let round = round + 1", "end"]
    for copy in range(COPIES):
        lines += [f"let arb_offset = pin_skew[{copy}]", "print arb_offset",
                  f"let arb_bracket = high[{copy}] - low[{copy}]", "print arb_bracket",
                  f"let arb_skew = skew[{copy}]", "print arb_skew"]
    return lines + [".endc"]


def match_deck(folder, seed):
    """A sample by hand; under signoff the header gives the sample and seed is unused."""
    header = os.environ.get("SIGNOFF_HEADER") or spice.dev_header(folder, spice.corner(), seed=seed)
    return (f"* fine mismatch sample {seed}\n.include {header}\n"
            f".include {spice.netlist(folder, CELLS)}\n.include {spice.CIRCUIT / 'fdl.sp'}\n\n"
            + "\n".join(match_netlist()) + "\n\n" + "\n".join(match_control()) + "\n.end\n")


def read_match(found):
    stages = found.get("stage_delay", [])
    offsets = found.get("arb_offset", [])
    brackets = found.get("arb_bracket", [])
    skews = found.get("arb_skew", [])
    if len(stages) != CHAIN - 4 or len(offsets) != COPIES or len(brackets) != COPIES or len(skews) != COPIES:
        raise FineError(f"sample printed {len(stages)} stage delays and {len(offsets)} offsets")
    if not all(math.isfinite(value) and 0 < value < 1e-9 for value in stages):
        raise FineError("a stage delay is missing or implausible")
    for offset, bracket, skew in zip(offsets, brackets, skews):
        if not math.isfinite(offset) or not (0 < bracket < 1e-12):
            raise FineError("an arbiter search did not converge")
        if abs(skew - CENTER) > 0.95 * SPAN:
            raise FineError(f"arbiter skew {skew * 1e12:.2f} ps at the source sits at the edge of the search")
    return stages, offsets


def summary(samples):
    """Pooled sigma of stage delay and arbiter offset over samples of (stages, offsets)."""
    if len(samples) < 2:
        raise FineError("a spread needs at least two samples")
    firsts = [round(offsets[0], 15) for _, offsets in samples]
    if len(set(firsts)) != len(firsts):
        raise FineError("two mismatch samples gave the same first offset, so they are not independent")
    stages = [value for stage_list, _ in samples for value in stage_list]
    offsets = [value for _, offset_list in samples for value in offset_list]
    return {"t_f_mean_ps": statistics.fmean(stages) * 1e12,
            "t_f_sigma_ps": statistics.stdev(stages) * 1e12,
            "arb_offset_mean_ps": statistics.fmean(offsets) * 1e12,
            "arb_offset_sigma_ps": statistics.stdev(offsets) * 1e12}


# ------------------------------------------------------------------------------
# commands
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    command = argv[0] if argv else "power"
    folder = spice.run_folder("/tmp/tdc_fine")
    try:
        if command == "power":
            line, arb, codes = read_power(spice.values(spice.run(power_deck(folder), folder, "fine_power")))
            print(f"fine_line_ua = {line:.2f}")
            print(f"fine_arb_ua = {arb:.2f}")
            for index, code in enumerate(codes):
                print(f"fine_code_{index} = {code:.0f}")
        elif command == "leak":
            found = spice.values(spice.run(leak_deck(folder), folder, "fine_leak"))
            for name in ("pd_line_ua", "pd_arb_ua", "pd_fine_ua"):
                print(f"{name} = {spice.figure(found, name):.4f}")
        elif command == "match":
            samples = []
            for seed in SEEDS:
                text = spice.run(match_deck(folder, seed), folder, f"fine_match_{seed}")
                samples.append(read_match(spice.values(text)))
            for name, value in summary(samples).items():
                print(f"{name} = {value:.3f}")
        else:
            print(f"unknown command {command}", file=sys.stderr)
            return 2
    except (spice.SimulationError, FineError) as failure:
        print(f"fine {command} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
