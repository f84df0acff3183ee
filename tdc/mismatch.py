# ------------------------------------------------------------------------------
# mismatch.py  coarse stage delays and arbiter offsets of one sample
# ------------------------------------------------------------------------------
"""One mismatch sample of the coarse line and of one coarse and one fine arbiter.

Prints stage_dev_lsb, the largest deviation of one of the 12 coarse stage delays
from their mean in LSB (t_c / 16), arb_offset_ps and farb_offset_ps, the stop
lead at the arbiter pins that balances each arbiter. signoff runs it once for
each sample; by hand it takes the sample's seed from --seed.
"""

import argparse
import statistics
import sys

from tdc import spice

TAPS = 12
BISECTIONS = 20
SPAN = 60e-12
CELLS = ["cdl_stage", "arb", "farb", "cmux"]


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def stage_deviation(delays):
    """(mean stage delay, largest deviation from it in LSB of mean / 16)."""
    if len(delays) != TAPS:
        raise ValueError(f"{len(delays)} stage delays, {TAPS} expected")
    if not all(0 < delay < 1e-9 for delay in delays):
        raise ValueError(f"stage delays {delays} are not plausible")
    mean = statistics.fmean(delays)
    return mean, max(abs(delay - mean) for delay in delays) / (mean / 16)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def line_deck(header, netlist):
    """The coarse line with every tap loaded as in tdc_core."""
    lines = ["mismatch: coarse stage delays", f".include {header}", f".include {netlist}",
             f".include {spice.CIRCUIT / 'cdl.sp'}", "",
             "vdrv vdd 0 {vdd}", "vlow low 0 0",
             "vstart ssrc 0 pwl(0 0 0.3n 0 0.34n {vdd})",
             "xd1 ssrc smid vdd 0 cdl_stage", "xd2 smid start vdd 0 cdl_stage",
             "xline start " + " ".join(f"tap{tap}" for tap in range(TAPS + 1)) + " vdd 0 cdl"]
    for tap in range(TAPS + 1):
        lines += [f"xa{tap} tap{tap} low low c{tap} cb{tap} sf{tap} vdd 0 arb",
                  f"xg{tap} tap{tap} sf{tap} g{tap} vdd 0 cmux_gate",
                  f"cw{tap} tap{tap} 0 2f"]
    saves = " ".join(f"v(tap{tap})" for tap in range(TAPS + 1))
    lines += ["", ".control", "set num_threads=1", f"save v(vdd) {saves}", "tran 1p 3n",
              "let half = v(vdd)[0] / 2"]
    for tap in range(TAPS):
        lines += [f"meas tran stage{tap} trig v(tap{tap}) val=$&half rise=1 targ v(tap{tap + 1}) val=$&half rise=1"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_deck(header, netlist, kind):
    """Bisection of the stop lead that balances one arbiter, then the arrival
    difference at its pins at that lead. Both inputs come through equal drivers."""
    dut = {"arb": "xdut tap stop low c cb sf vdd 0 arb",
           "farb": "xdut tap stop low c vdd 0 farb"}[kind]
    # stop_level and sample are strong buffers into about 40 fF of wire and
    # their other arbiters; the fixed part of the offset moves every arbiter alike
    load = "cstop stop 0 60f"
    return f"""mismatch: {kind} offset
.include {header}
.include {netlist}
.param lead=0
vdrv vdd 0 {{vdd}}
vlow low 0 0
vtap  tin 0 pwl(0 0 1n 0 1.04n {{vdd}})
vstop sin 0 pwl(0 0 '1n-lead' 0 '1.04n-lead' {{vdd}})
xdt1 tin  tmid vdd 0 mismatch_stage
xdt2 tmid tap  vdd 0 mismatch_stage
xds1 sin  smid vdd 0 mismatch_stage
xds2 smid stop vdd 0 mismatch_buffer
{dut}
xnext tap tnext vdd 0 mismatch_stage
{load}

* The drivers and the next stage are nominal, so that the figure is the
* arbiter's own offset. The subcircuit's own MC_MM_SWITCH turns off the
* kit's mismatch for the devices inside it.
.subckt mismatch_stage a y vdd vss
.param MC_MM_SWITCH=0
xs a y vdd vss cdl_stage
.ends mismatch_stage

.subckt mismatch_buffer a y vdd vss
.param MC_MM_SWITCH=0
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends mismatch_buffer

.control
set num_threads=1
save v(vdd) v(tap) v(stop) v(c)
set low = {-SPAN}
set high = {SPAN}
let k = 0
while k lt {BISECTIONS}
  let mid = ($low + $high) / 2
  alterparam lead = $&mid
  reset
  tran 2p 3n
  let last = length(v(c)) - 1
  if v(c)[last] gt v(vdd)[0] / 2
    set low = "$&mid"
  else
    set high = "$&mid"
  end
  let k = k + 1
end
let balance = ($low + $high) / 2
alterparam lead = $&balance
reset
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran t_tap when v(tap)=$&half rise=1
meas tran t_stop when v(stop)=$&half rise=1
let {kind}_offset_s = t_tap - t_stop
print {kind}_offset_s
{device_lines(kind)}
.endc
.end
"""


def device_lines(kind):
    """For the coarse arbiter, the threshold shifts that the sample drew for
    its input pair and its cross pair (tap side less stop side, in mV), so a
    spread of offsets that looks too small can be checked against the
    devices themselves."""
    if kind != "arb":
        return ""
    pairs = {"arb_input_dvth_mv": ("xn1a", "xn2a", "nfet_01v8"),
             "arb_cross_dvth_mv": ("xn1b", "xn2b", "nfet_01v8_lvt")}
    lines = []
    for name, (tap_side, stop_side, model) in pairs.items():
        probe = "@m.xdut.{}.msky130_fd_pr__" + model + "[delvto]"
        lines += [f"let {name} = ({probe.format(tap_side)} - {probe.format(stop_side)}) * 1000", f"print {name}"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.mismatch", description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int, help="mismatch seed for a run by hand (signoff gives its own header)")
    parser.add_argument("--folder", default="build/mismatch", help="run folder without signoff")
    args = parser.parse_args(argv)
    try:
        folder = spice.run_folder(args.folder)
        header = spice.header(folder) if args.seed is None else spice.dev_header(folder, spice.corner(), seed=args.seed)
        netlist = spice.netlist(folder, CELLS)
        found = spice.values(spice.run(line_deck(header, netlist), folder, "line"))
        delays = [spice.figure(found, f"stage{tap}") for tap in range(TAPS)]
        mean, deviation = stage_deviation(delays)
        offsets = {}
        for kind in ("arb", "farb"):
            found = spice.values(spice.run(offset_deck(header, netlist, kind), folder, kind))
            offsets[kind] = spice.figure(found, f"{kind}_offset_s")
            if kind == "arb":
                shifts = {name: spice.figure(found, name) for name in ("arb_input_dvth_mv", "arb_cross_dvth_mv")}
            if abs(offsets[kind]) > 0.9 * SPAN:
                raise spice.SimulationError(f"{kind} balance at the edge of the +-{SPAN * 1e12:g} ps search")
    except (spice.SimulationError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    for tap, delay in enumerate(delays):
        print(f"stage{tap}_ps = {delay * 1e12:.3f}")
    print(f"t_c_ps = {mean * 1e12:.3f}")
    print(f"stage_dev_lsb = {deviation:.4f}")
    for kind, offset in offsets.items():
        print(f"{kind}_offset_ps = {offset * 1e12:.4f}")
    for name, shift in shifts.items():
        print(f"{name} = {shift:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
