# ------------------------------------------------------------------------------
# trim.py  amplifier trim search against the line ratio
# ------------------------------------------------------------------------------
"""Pick the ta_core trim code whose gain is nearest 16 t_f / t_c.

One ngspice session measures t_c and t_f on loaded stage chains, then runs a
binary search over the six trim bits and a walk to the nearest neighbour.
The session keeps one mismatch draw throughout because the netlist is parsed
once and only sources are altered between runs.

Run by hand: python3 -m tdc.trim  (prints trim_code, t_c_ps, t_f_ps, target_gain).
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from tdc import spice

CELLS = ["cdl_stage", "arb", "cmux", "fdl_stage", "farb", "ta_core"]
BITS = 6
LAST = 2 ** BITS - 1

# ------------------------------------------------------------------------------
# bench timing
# ------------------------------------------------------------------------------

START = 2e-9        # first amplifier edge, after both chains have settled
PERIOD = 14e-9      # latch nodes need about 5 ns low to recharge before the next edge
WIDTH = 7e-9        # inputs stay high past the slowest resolution, 5.5 ns at ss_hot
EDGE = 40e-12
STEP = "5p"         # coarser steps move the incremental gains by more than 0.3 %
CHAIN = 8           # stages in each chain, measured from stage 2 to stage 6
WALK = 16           # neighbour moves allowed after the binary search


class TrimError(RuntimeError):
    """The search ended on an end code or its record is inconsistent."""


@dataclass
class Trim:
    code: int
    t_c: float
    t_f: float
    target: float
    gains: dict = field(default_factory=dict)

    def neighbour(self, step):
        return self.gains.get(self.code + step, math.nan)


# ------------------------------------------------------------------------------
# decision logic
# ------------------------------------------------------------------------------

def search(measure, target, walk=WALK):
    """Binary search, then walk to a nearer neighbour while one exists.

    measure(code) returns the gain of one code. The ngspice control script below
    follows exactly these steps, and decide() replays them on its record.
    """
    gains = {}

    def gain(code):
        if code not in gains:
            gains[code] = measure(code)
        return gains[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code + 2 ** bit
        if gain(trial) <= target:
            code = trial

    for _ in range(walk):
        for other in (code - 1, code + 1, code):
            if 0 <= other <= LAST:
                gain(other)
        nearest = code
        for other in (code - 1, code + 1):
            if 0 <= other <= LAST and abs(gains[other] - target) < abs(gains[nearest] - target):
                nearest = other
        if nearest == code:
            break
        code = nearest
    else:
        raise TrimError(f"no code settled within {walk} neighbour moves")

    if code in (0, LAST):
        raise TrimError(f"trim search ended on end code {code} (gain {gains[code]:.3f}, target {target:.3f}), "
                        "so the bank does not cover the target")
    return code, gains


def decide(record, target):
    """Replay the search on the gains that the session printed, in order."""
    order = [code for code, _ in record]
    gains = {}
    for code, value in record:
        if not (0 <= code <= LAST) or code in gains:
            raise TrimError(f"trim record repeats or leaves the bank at code {code}")
        if not math.isfinite(value):
            raise TrimError(f"gain of code {code} is not finite")
        gains[code] = value

    asked = []

    def measure(code):
        if code not in gains:
            raise TrimError(f"the session never simulated code {code}")
        asked.append(code)
        return gains[code]

    code, _ = search(measure, target)
    if asked != order:
        raise TrimError(f"session order {order} differs from the search order {asked}")
    return code, gains


# ------------------------------------------------------------------------------
# bench netlist
# ------------------------------------------------------------------------------

def pulses(shifts, level="{vdd}"):
    """PWL points of one rising pulse a conversion, each shifted by its own time."""
    points = ["0 0"]
    for index, shift in enumerate(shifts):
        rise = START + index * PERIOD + shift
        points += [f"{rise * 1e12:.4f}p 0", f"{(rise + EDGE) * 1e12:.4f}p {level}",
                   f"{(rise + WIDTH) * 1e12:.4f}p {level}", f"{(rise + WIDTH + EDGE) * 1e12:.4f}p 0"]
    return " ".join(points)


def bench_netlist(chains=True, amplifier=True):
    """The stage chains, the amplifier with its input paths and loads, or both."""
    lines = [f".include {spice.CIRCUIT / 'fdl.sp'}", "",
             "vdd  vdd  0 {vdd}", "vdda vdda 0 {vdd}", "vss  vss  0 0", "vlow low 0 0", ""]
    if chains:
        lines += _chains()
    if amplifier:
        lines += _amplifier()
    lines += ["",
              ".subckt bench_drive in out vdd vss",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              ".ends bench_drive",
              "",
              ".subckt bench_tg a b vdd vss",
              "xn a vdd b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "xp a vss b vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "cw b vss 1f",
              ".ends bench_tg"]
    return "\n".join(lines) + "\n"


def _chains():
    lines = ["* coarse chain, each tap loaded as in tdc_core",
              "vcs cs 0 pwl(0 0 200p 0 240p {vdd})",
              "xcd1 cs  cs1 vdd vss bench_drive",
              "xcd2 cs1 c0  vdd vss bench_drive"]
    for stage in range(1, CHAIN + 1):
        lines += [f"xc{stage} c{stage - 1} c{stage} vdd vss cdl_stage",
                  f"xca{stage} c{stage} low low cq{stage} cb{stage} sf{stage} vdd vss arb",
                  f"xcg{stage} c{stage} sf{stage} cg{stage} vdd vss cmux_gate",
                  f"cct{stage} c{stage} vss 2f"]

    lines += ["", "* fine chain, p rising and n falling, an arbiter on every rising node",
              "vfs fs 0 pwl(0 0 200p 0 240p {vdd})",
              "xfd1 fs  fs1 vdd vss bench_drive",
              "xfd2 fs1 f0p vdd vss bench_drive",
              "xfd3 f0p f0n vdd vss bench_drive"]
    for stage in range(1, CHAIN + 1):
        lines += [f"xf{stage} f{stage - 1}n f{stage - 1}p f{stage}p f{stage}n vdd vss fdl_stage",
                  f"xfa{stage} f{stage}p low low ff{stage} vdd vss farb"]
    return lines


def _amplifier():
    lines = ["", "* amplifier inputs through the coarse tree path"]
    for side in "ab":
        lines += [f"vs{side} s{side} 0 pwl(0 0)",
                  f"xd{side}1 s{side}   d{side}1 vdd vss bench_drive",
                  f"xd{side}2 d{side}1  g{side}0 vdd vss bench_drive",
                  f"xg{side}1 g{side}0  g{side}1 vdd vss bench_tg",
                  f"xg{side}2 g{side}1  g{side}2 vdd vss bench_tg",
                  f"xg{side}3 g{side}2  g{side}3 vdd vss bench_tg",
                  f"xg{side}4 g{side}3  in_{side} vdd vss bench_tg",
                  f"cw{side} in_{side} vss 2f"]

    lines += ["", "* trim pins"]
    lines += [f"vt{bit} trim{bit} 0 0" for bit in range(BITS)]
    trims = " ".join(f"trim{bit}" for bit in range(BITS))
    lines += ["", f"xta in_a in_b {trims} out_a out_b vdda vss ta_core", ""]

    lines += ["* amplifier loads, the inputs of the fine line and its replica"]
    for side in "ab":
        lines += [f"xl{side}1 out_{side} l{side}n vdd vss fdl_invfall",
                  f"xl{side}2 l{side}n l{side}p vdd vss fdl_invrise",
                  f"xl{side}3 l{side}n l{side}p l{side}1p l{side}1n vdd vss fdl_stage",
                  f"xl{side}4 l{side}1n l{side}1p l{side}2p l{side}2n vdd vss fdl_stage"]
    return lines


# ------------------------------------------------------------------------------
# control script
# ------------------------------------------------------------------------------

def _pwl_vector(name, shifts):
    """Nutmeg lines that build a PWL vector; shifts are nutmeg expressions in seconds."""
    lines = [f"let {name} = vector({2 + 8 * len(shifts)})", f"let {name}[0] = 0", f"let {name}[1] = 0"]
    for index, shift in enumerate(shifts):
        base = 2 + 8 * index
        rise = f"{START + index * PERIOD:.6e} + {shift}"
        times = [rise, f"{rise} + {EDGE:.6e}", f"{rise} + {WIDTH:.6e}", f"{rise} + {WIDTH + EDGE:.6e}"]
        levels = ["0", "vsup", "vsup", "0"]
        for point, (time, level) in enumerate(zip(times, levels)):
            lines += [f"let {name}[{base + 2 * point}] = {time}", f"let {name}[{base + 2 * point + 1}] = {level}"]
    return lines


def _edges(count):
    """Scaled waveforms and the input and output differences of each conversion."""
    lines = ["let na = v(in_a) / vsup", "let nb = v(in_b) / vsup",
             "let oa = v(out_a) / vsup", "let ob = v(out_b) / vsup"]
    for index in range(1, count + 1):
        lines += [f"meas tran x{index} trig na val=0.5 rise={index} targ nb val=0.5 rise={index}",
                  f"meas tran d{index} trig oa val=0.5 rise={index} targ ob val=0.5 rise={index}"]
    return lines


def _set_code(name):
    """Nutmeg lines that drive the trim pins with the code held in vector name."""
    lines = []
    for bit in range(BITS):
        lines += [f"let level = (floor({name} / {2 ** bit}) - 2 * floor({name} / {2 ** (bit + 1)})) * vsup",
                  f"alter vt{bit} dc = level"]
    return lines


def _measure_code():
    """Simulate the code in vector trial at x = -t_c/2 and +t_c/2 and store its gain."""
    lines = _set_code("trial")
    lines += ["alter @vsa[pwl] = pair_a", "alter @vsb[pwl] = pair_b",
              f"tran {STEP} {START + 2 * PERIOD:.6e}"]
    lines += _edges(2)
    lines += ["let g[trial] = (d2 - d1) / (x2 - x1)",
              "let trim_trial = trial", "print trim_trial",
              "let trim_trial_gain = g[trial]", "print trim_trial_gain",
              "destroy all"]
    return lines


STAGE_LINES = ["tran 1p 2n",
               "let cv = v(c2) / vsup", "let cw = v(c6) / vsup",
               "let fv = v(f2p) / vsup", "let fw = v(f6p) / vsup",
               "meas tran coarse trig cv val=0.5 rise=1 targ cw val=0.5 rise=1",
               "meas tran fine trig fv val=0.5 rise=1 targ fw val=0.5 rise=1",
               "let t_c = coarse / 4", "let t_f = fine / 4", "let target = 16 * t_f / t_c",
               "let trim_t_c = t_c", "print trim_t_c", "let trim_t_f = t_f", "print trim_t_f",
               "let trim_target = target", "print trim_target"]


def chains_deck(folder):
    """The loaded stage chains alone, printing trim_t_c, trim_t_f and trim_target."""
    return (f"* trim stage chains\n"
            f".include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, CELLS)}\n\n"
            + bench_netlist(amplifier=False) + "\n"
            + "\n".join([".control", "set num_threads=1", "save v(c2) v(c6) v(f2p) v(f6p)", "let vsup = @vdd[dc]",
                         *STAGE_LINES, ".endc"]) + "\n.end\n")


def stages(found):
    """(t_c, t_f) in seconds from a chains run."""
    t_c = spice.figure(found, "trim_t_c")
    t_f = spice.figure(found, "trim_t_f")
    if not (0 < t_f < t_c < 1e-9):
        raise TrimError(f"stage delays t_c {t_c:g} s and t_f {t_f:g} s are not plausible")
    return t_c, t_f


def control(tail=(), delays=None):
    """Chains (or the stage delays given), search and walk; tail lines run
    afterwards with the chosen code set."""
    measure = _measure_code()
    if delays is None:
        probes, timing = "v(c2) v(c6) v(f2p) v(f6p) ", STAGE_LINES
    else:
        t_c, t_f = delays
        probes = ""
        timing = [f"let t_c = {t_c:.6e}", f"let t_f = {t_f:.6e}", "let target = 16 * t_f / t_c",
                  "let trim_t_c = t_c", "print trim_t_c", "let trim_t_f = t_f", "print trim_t_f",
                  "let trim_target = target", "print trim_target"]
    lines = [".control", "set num_threads=1",
             f"save {probes}v(in_a) v(in_b) v(out_a) v(out_b) vdda#branch",
             "let vsup = @vdd[dc]",
             f"let g = 0 * vector({LAST + 1}) - 1",
             "let code = 0", f"let bit = {2 ** (BITS - 1)}", "let trial = 0", "let level = 0",
             "let moves = 0", "let nearest = 0", "let other = 0",
             "let t_c = 0", "let t_f = 0", "let target = 0",
             "",
             "* stage delays",
             *timing,
             "destroy all",
             ""]
    lines += _pwl_vector("pair_a", ["0", "0"])
    lines += _pwl_vector("pair_b", ["-0.5 * t_c", "0.5 * t_c"])

    lines += ["", "* binary search",
              "while bit >= 1",
              "let trial = code + bit", *measure,
              "if g[trial] <= target", "let code = trial", "end",
              "let bit = bit / 2",
              "end",
              "",
              "* walk to the nearest neighbour",
              f"while moves < {WALK}",
              "let moves = moves + 1"]
    for step in ("code - 1", "code + 1", "code"):
        lines += [f"let trial = {step}",
                  "if trial >= 0", f"if trial <= {LAST}", "if g[trial] < 0", *measure, "end", "end", "end"]
    lines += ["let nearest = code"]
    for step in ("code - 1", "code + 1"):
        lines += [f"let other = {step}",
                  "if other >= 0", f"if other <= {LAST}",
                  "if abs(g[other] - target) < abs(g[nearest] - target)", "let nearest = other", "end",
                  "end", "end"]
    lines += ["if nearest = code", "break", "end",
              "let code = nearest",
              "end",
              "let trim_code = code", "print trim_code",
              "", *_set_code("code"), *tail, ".endc"]
    return "\n".join(lines) + "\n"


def deck(folder, title="ta trim search", tail=(), delays=None):
    """One session: the chains and the search, or with delays (t_c, t_f) given
    from a chains run, the amplifier alone, which runs about five times faster."""
    return (f"* {title}\n"
            f".include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, CELLS)}\n\n"
            + bench_netlist(chains=delays is None) + "\n" + control(tail, delays) + ".end\n")


# ------------------------------------------------------------------------------
# reading the session
# ------------------------------------------------------------------------------

def read(found):
    """Trim result from the figures of a session, after replaying its decisions."""
    t_c = spice.figure(found, "trim_t_c")
    t_f = spice.figure(found, "trim_t_f")
    target = spice.figure(found, "trim_target")
    if not (0 < t_f < t_c < 1e-9):
        raise TrimError(f"stage delays t_c {t_c:g} s and t_f {t_f:g} s are not plausible")
    if abs(target - 16 * t_f / t_c) > 1e-6 * target:
        raise TrimError("target does not equal 16 t_f / t_c")

    codes = found.get("trim_trial", [])
    gains = found.get("trim_trial_gain", [])
    if not codes or len(codes) != len(gains):
        raise TrimError(f"trim record holds {len(codes)} codes and {len(gains)} gains")
    if any(code != round(code) for code in codes):
        raise TrimError("trim record holds a code that is not whole")
    code, table = decide([(int(round(c)), g) for c, g in zip(codes, gains)], target)
    if int(round(spice.figure(found, "trim_code"))) != code:
        raise TrimError(f"session chose code {spice.figure(found, 'trim_code'):g}, the replay chose {code}")
    return Trim(code, t_c, t_f, target, table)


def run(folder, tail=(), name="trim"):
    """Run the chains, then the search, in folder; returns (Trim, log text of
    the search). tail is run in the search session."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    delays = stages(spice.values(spice.run_shared(chains_deck(folder), folder, f"{name}_chains")))
    text = spice.run_shared(deck(folder, tail=tail, delays=delays), folder, name)
    found = spice.values(text)
    return read(found), text


def main():
    folder = spice.run_folder("/tmp/tdc_trim")
    try:
        result, _ = run(folder)
    except (spice.SimulationError, TrimError) as failure:
        print(f"trim failed: {failure}", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"t_c_ps = {result.t_c * 1e12:.3f}")
    print(f"t_f_ps = {result.t_f * 1e12:.3f}")
    print(f"target_gain = {result.target:.4f}")
    for step, label in ((-1, "gain_code_below"), (0, "gain_code"), (1, "gain_code_above")):
        print(f"{label} = {result.neighbour(step):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
