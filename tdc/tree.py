# ------------------------------------------------------------------------------
# tree.py  residue tree path offsets against the dummy path
# ------------------------------------------------------------------------------
"""Residue tree path offsets of one sample or corner.

Every one of the 12 paths is selected in turn by its c and sf bits, and its
delay from the tap's second rising edge to residue_a is taken less the delay
from stop_residue to residue_b. Prints path_dev_lsb (the worst path offset from
the mean of the 12, in LSB of t_c / 16), mean_offset_ps, edge_ps (the slowest
20-80 % rise at residue_a) and idd_ua (tree current at 32 MHz, a conversion a
period). signoff runs it once for each corner and sample.
"""

import argparse
import statistics
import sys

from tdc import spice

PATHS = 12
CELLS = ["cdl_stage", "cmux"]
PERIOD = 31.25e-9
SLOT = 6.5e-9
TAIL = 1.5e-9
# The first slot leaves the operating point and is not measured; the dummy
# delay came 1.8 ps long in it.
ORDER = [PATHS - 1] + list(range(PATHS))
T_C_TT = 65.3e-12

# start pulse and stop residue in a slot, in ns from its beginning. The start
# falls soon after its second edge has passed tap 11 at ss_hot, and the slot
# leaves every path time to come back low before the next slot changes the
# selection, as the line's fall does before the clear in the converter.
FIRST_RISE = 0.2
FIRST_FALL = 0.6
SECOND_RISE = 2.0
START_FALL = 3.2
RESIDUE_RISE = 2.6
RESIDUE_FALL = 4.0
# sf of a tap ahead of the stop rises after its first pulse, 0.1 ns a tap
SF_BASE = 1.0
SF_STEP = 0.1
EDGE = 0.04
# 5 ps kept every path offset within 0.02 LSB of a 2 ps step in samples 1
# and 2 at tt, in half the time
MAX_STEP_PS = 5


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def path_offsets(paths, dummies, t_c=T_C_TT):
    """(mean path offset in s, worst offset from that mean in LSB of t_c / 16)
    from the path delays and the dummy delays of the same slots."""
    if len(paths) != PATHS or len(dummies) != PATHS:
        raise ValueError(f"{len(paths)} path and {len(dummies)} dummy delays, {PATHS} each expected")
    if not all(0 < delay < 2e-9 for delay in list(paths) + list(dummies)):
        raise ValueError(f"delays {paths} {dummies} are not plausible")
    if not 20e-12 < t_c < 200e-12:
        raise ValueError(f"t_c of {t_c} s is not plausible")
    offsets = [path - dummy for path, dummy in zip(paths, dummies)]
    mean = statistics.fmean(offsets)
    return mean, max(abs(offset - mean) for offset in offsets) / (t_c / 16)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def pwl(points):
    """A PWL string from (time in ns, level in vdd) steps, each edge EDGE long."""
    text = ["0 0" if points[0][1] == 0 else "0 {vdd}"]
    level = points[0][1]
    for time, new in points[1:]:
        if new == level:
            continue
        text.append(f"{time:.3f}n {'{vdd}' if level else 0} {time + EDGE:.3f}n {'{vdd}' if new else 0}")
        level = new
    return "pwl(" + " ".join(text) + ")"


def bit_levels(kind, bit):
    """(time in ns, level) of one c or sf bit over the slots, in which ORDER
    selects the paths. c holds from the start of a slot. sf of a tap behind
    the stop is high before the first pulse, and that of a tap ahead of it
    rises after its first pulse, as the arbiter gives them."""
    steps = [(0.0, 0)]
    for slot, path in enumerate(ORDER):
        start = slot * SLOT * 1e9
        ahead = bit <= path
        if kind == "c":
            steps.append((start + 0.05, 1 if ahead else 0))
        elif ahead:
            steps.append((start + 0.05, 0))
            steps.append((start + SF_BASE + SF_STEP * (bit + 1), 1))
        else:
            steps.append((start + 0.05, 1))
    return steps


def source(times):
    """Steps at the given slot times (ns) toggling from low, every slot alike."""
    steps = [(0.0, 0)]
    for slot in range(len(ORDER)):
        start = slot * SLOT * 1e9
        steps += [(start + time, level) for time, level in times]
    return steps


def deck(header, netlist):
    end = len(ORDER) * SLOT + TAIL
    start = source([(FIRST_RISE, 1), (FIRST_FALL, 0), (SECOND_RISE, 1), (START_FALL, 0)])
    residue = source([(RESIDUE_RISE, 1), (RESIDUE_FALL, 0)])
    lines = ["tree: residue tree path offsets", f".include {header}", f".include {netlist}",
             f".include {spice.CIRCUIT / 'cdl.sp'}", "",
             "vdrv vdd 0 {vdd}", "vtree vtree 0 {vdd}", "vlow low 0 0", "",
             "* start and stop residue, each through two coarse stages",
             f"vstart ssrc 0 {pwl(start)}",
             "xs1 ssrc smid vdd 0 cdl_stage", "xs2 smid start vdd 0 cdl_stage",
             f"vres rsrc 0 {pwl(residue)}",
             "xr1 rsrc rmid vdd 0 cdl_stage", "xr2 rmid stop_residue vdd 0 cdl_stage",
             "", "* coarse line with its tap loads",
             "xline start " + " ".join(f"tap{tap}" for tap in range(PATHS + 1)) + " vdd 0 cdl"]
    for tap in range(PATHS + 1):
        lines += [f"xa{tap} tap{tap} vdd 0 tree_arbiter_input", f"cw{tap} tap{tap} 0 2f"]
    lines += ["xg12 tap12 low g12 vdd 0 cmux_gate",
              "xrl stop_residue rl vdd 0 cdl_stage",
              "xra stop_residue vdd 0 tree_arbiter_input",
              "cwr stop_residue 0 2f", "",
              "* The arbiter's tap input, a NAND input on its own node. The rest of the",
              "* arbiter does not load the tap and would double the run time.",
              ".subckt tree_arbiter_input tap vdd vss",
              "xp q tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "xn q tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "cq q vss 0.3f",
              ".ends tree_arbiter_input", "",
              "* selection, each bit through an arbiter-sized output inverter"]
    for bit in range(PATHS):
        levels = bit_levels("sf", bit)
        inverse = [(time, 1 - level) for time, level in levels]
        lines += [f"vsf{bit} nsf{bit} 0 {pwl(inverse)}",
                  f"xpsf{bit} sf{bit} nsf{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98",
                  f"xnsf{bit} sf{bit} nsf{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"]
    for bit in range(1, PATHS):
        levels = bit_levels("c", bit)
        inverse = [(time, 1 - level) for time, level in levels]
        lines += [f"vc{bit} nc{bit} 0 {pwl(inverse)}",
                  f"vcb{bit} ncb{bit} 0 {pwl(levels)}",
                  f"xpc{bit} c{bit} nc{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98",
                  f"xnc{bit} c{bit} nc{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                  f"xpcb{bit} cb{bit} ncb{bit} vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
                  f"xncb{bit} cb{bit} ncb{bit} 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
                  f"cc{bit} c{bit} 0 5f", f"ccb{bit} cb{bit} 0 5f"]
    taps = " ".join(f"tap{tap}" for tap in range(PATHS))
    sfs = " ".join(f"sf{bit}" for bit in range(PATHS))
    cs = " ".join(f"c{bit}" for bit in range(1, PATHS))
    cbs = " ".join(f"cb{bit}" for bit in range(1, PATHS))
    lines += ["", "* device under test, on a supply of its own",
              f"xdut {taps} {sfs} {cs} {cbs} stop_residue residue_a residue_b vtree 0 cmux", "",
              "* amplifier input inverters with the stages they drive, and the wire",
              ".subckt tree_load in vdd vss",
              "xp  out in  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
              "xn  out in  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "xpr r   out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94",
              "xnr r   out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "xpd d   out vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.18 ad=1.392 as=1.392 pd=10.18 ps=10.18",
              "xnd d   out vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              ".ends tree_load",
              "xla residue_a vdd 0 tree_load", "xlb residue_b vdd 0 tree_load",
              "cwa residue_a 0 5f", "cwb residue_b 0 5f", "",
              ".control", "set num_threads=1",
              "save v(vdd) v(stop_residue) v(residue_a) v(residue_b) i(vtree) " + taps + " tap12",
              f"tran 1p {end * 1e9:.3f}n 0 {MAX_STEP_PS}p",
              "let half = v(vdd)[0] / 2", "let vdd_level = v(vdd)[0]", "print vdd_level", "let low20 = v(vdd)[0] * 0.2", "let high80 = v(vdd)[0] * 0.8",
              f"meas tran t_first0 when v(tap0)=$&half rise=1 td={SLOT:.4e}",
              f"meas tran t_first12 when v(tap12)=$&half rise=1 td={SLOT:.4e}",
              "let t_c = (t_first12 - t_first0) / 12", "print t_c"]
    for path in range(PATHS):
        after = ORDER.index(path, 1) * SLOT + (SECOND_RISE - 0.1) * 1e-9
        lines += [f"meas tran t_tap{path} when v(tap{path})=$&half rise=1 td={after:.4e}",
                  f"meas tran t_a{path} when v(residue_a)=$&half rise=1 td={after:.4e}",
                  f"meas tran t_sr{path} when v(stop_residue)=$&half rise=1 td={after:.4e}",
                  f"meas tran t_b{path} when v(residue_b)=$&half rise=1 td={after:.4e}",
                  f"meas tran edge{path} trig v(residue_a) val=$&low20 rise=1 td={after:.4e} targ v(residue_a) val=$&high80 rise=1 td={after:.4e}",
                  f"meas tran rest_a{path} find v(residue_a) at={after:.4e}",
                  f"meas tran rest_b{path} find v(residue_b) at={after:.4e}",
                  f"let path{path} = t_a{path} - t_tap{path}", f"print path{path}",
                  f"let dummy{path} = t_b{path} - t_sr{path}", f"print dummy{path}"]
    lines += [f"meas tran q_tree integ i(vtree) from=0 to={end:.4e}",
              f"meas tran i_leak avg i(vtree) from={end - 0.5e-9:.4e} to={end:.4e}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def figures(text):
    """The bench's figures, in print order, from the log of one run."""
    found = spice.values(text)
    paths = [spice.figure(found, f"path{path}") for path in range(PATHS)]
    dummies = [spice.figure(found, f"dummy{path}") for path in range(PATHS)]
    edges = [spice.figure(found, f"edge{path}") for path in range(PATHS)]
    t_c = spice.figure(found, "t_c")
    rest = [spice.figure(found, f"rest_{side}{path}") for side in "ab" for path in range(PATHS)]
    if max(rest) > 0.1 * spice.figure(found, "vdd_level"):
        raise ValueError(f"residue_a or residue_b is not low before an edge ({max(rest):.3f} V)")
    mean, deviation = path_offsets(paths, dummies, t_c)
    charge = -spice.figure(found, "q_tree")
    leak = -spice.figure(found, "i_leak")
    if charge <= 0 or not 0 < max(edges) < 1e-9:
        raise ValueError(f"tree charge {charge} C or edges {edges} are not plausible")
    current = (charge / len(ORDER) + leak * (PERIOD - SLOT)) / PERIOD
    result = {f"path{path}_ps": (paths[path] - dummies[path]) * 1e12 for path in range(PATHS)}
    result |= {"t_c_ps": t_c * 1e12, "dummy_ps": statistics.fmean(dummies) * 1e12,
               "mean_offset_ps": mean * 1e12, "path_dev_lsb": deviation,
               "edge_ps": max(edges) * 1e12, "idd_ua": current * 1e6}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.tree", description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, help="mismatch seed for a run by hand (signoff gives its own header)")
    parser.add_argument("--folder", default="build/tree", help="run folder without signoff")
    args = parser.parse_args(argv)
    try:
        folder = spice.run_folder(args.folder)
        header = spice.header(folder) if args.seed is None else spice.dev_header(folder, spice.corner(), seed=args.seed)
        netlist = spice.netlist(folder, CELLS)
        result = figures(spice.run(deck(header, netlist), folder, "tree"))
    except (spice.SimulationError, ValueError) as error:
        print(f"tree: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
