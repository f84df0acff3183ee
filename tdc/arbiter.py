# ------------------------------------------------------------------------------
# arbiter.py  arbiter regeneration constant and miss rate
# ------------------------------------------------------------------------------
"""Fit t_res = t0 - tau ln|dt| to the arbiter's resolution times and give the miss rate.

dt is the stop's distance from the balance point. The rate per conversion of an output
that is still unresolved after the available time T is (T0 / t_c) exp(-T / tau), where T0
is the width of the window of stop times, summed over both sides, that resolves at t = 0.
"""

import argparse
import math
import sys
from pathlib import Path

from tdc import spice

DECADES = [1e-12, 1e-13, 1e-14, 1e-15]
BISECTIONS = 26
WINDOW = 60e-12


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def points(found):
    """[(dt, t_res, side)] from the figures dt, t_res and side, in printed order."""
    every = [found.get(name, []) for name in ("dt", "t_res", "side")]
    if not every[0] or len(set(map(len, every))) != 1:
        raise spice.SimulationError("resolution points missing or unpaired (dt, t_res, side)")
    rows = list(zip(*every))
    for dt, t_res, side in rows:
        if not (math.isfinite(dt) and 0 < t_res < 1e-7) or dt == 0 or side not in (-1.0, 1.0):
            raise spice.SimulationError(f"bad resolution point dt={dt} t_res={t_res} side={side}")
        if (dt > 0) != (side > 0):
            raise spice.SimulationError(f"point dt={dt} resolved to the wrong side")
    return rows


def fit(rows):
    """Common tau and one intercept per side, by least squares. Returns (tau, {side: t0})."""
    sides = {}
    for dt, t_res, side in rows:
        sides.setdefault(side, []).append((math.log(abs(dt)), t_res))
    if any(len(group) < 2 for group in sides.values()):
        raise ValueError("each side needs at least two points")
    sxy = sxx = 0.0
    for group in sides.values():
        mx = sum(x for x, _ in group) / len(group)
        my = sum(y for _, y in group) / len(group)
        sxy += sum((x - mx) * (y - my) for x, y in group)
        sxx += sum((x - mx) ** 2 for x, _ in group)
    if sxx == 0:
        raise ValueError("all points at one dt")
    tau = -sxy / sxx
    if not tau > 0:
        raise ValueError(f"resolution time does not grow as dt shrinks (tau = {tau:.3g} s)")
    intercepts = {}
    for side, group in sides.items():
        intercepts[side] = sum(y + tau * x for x, y in group) / len(group)

    # a point off the line by more than tau is a garbled figure, not regeneration
    for side, group in sides.items():
        worst = max(abs(y - (intercepts[side] - tau * x)) for x, y in group)
        if worst > tau:
            raise ValueError(f"point {worst:.3g} s off the fitted line on side {side:+.0f}")
    return tau, intercepts


def window(tau, intercepts):
    """T0, the stop window in seconds that is unresolved at t = 0; one side is doubled."""
    total = sum(math.exp(t0 / tau) for t0 in intercepts.values())
    return total * 2 / len(intercepts)


def miss_rate(tau, intercepts, available, step):
    """Probability per conversion that an arbiter is unresolved after the available time."""
    if available <= 0 or step <= 0:
        raise ValueError("available time and coarse step must be positive")
    return window(tau, intercepts) / step * math.exp(-available / tau)


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def deck(header, netlist):
    """Bisection to the balance point, then the stop at the decades either side of it."""
    decades = " ".join(f"{d:g}" for d in DECADES)
    return f"""arbiter regeneration
.include {header}
.include {netlist}
.param dstop=0
.option reltol=1e-6 abstol=1e-14 vntol=1e-8

* start, stop, clear through two coarse stages each, as on the line
vdrv vdd 0 {{vdd}}
vtap  tin  0 pwl(0 0 1n 0 1.04n {{vdd}})
vstop sin  0 pwl(0 0 '1n+dstop' 0 '1.04n+dstop' {{vdd}})
vclr  clin 0 pwl(0 {{vdd}} 0.3n {{vdd}} 0.34n 0)
xdt1 tin  tmid  vdd 0 cdl_stage
xdt2 tmid tap   vdd 0 cdl_stage
xds1 sin  smid  vdd 0 cdl_stage
xds2 smid stop  vdd 0 cdl_stage
xdc1 clin cmid  vdd 0 cdl_stage
xdc2 cmid clear vdd 0 cdl_stage
xdut tap stop clear c cb sf vdd 0 arb

* loads as in the macro
xnext tap tnext vdd 0 cdl_stage
xgtn gt1 tap gt2 0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgtp gt1 tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgsn gt2 sf  0  0    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgsp gt1 sf  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cstop stop 0 12f
csf   sf   0 2f
cc    c    0 10f
ccb   cb   0 10f

.control
set num_threads=1
save v(vdd) v(tap) v(c) v(sf)

* balance point by bisection, c high means the tap won
* Shell variables carry the bracket, because each run opens a new plot that hides
* the vectors of the last.
set low = {-WINDOW}
set high = {WINDOW}
let k = 0
while k lt {BISECTIONS}
  let mid = ($low + $high)/2
  alterparam dstop = $&mid
  reset
  tran 1p 4n
  let last = length(v(c)) - 1
  if v(c)[last] gt v(vdd)[0]/2
    set high = "$&mid"
  else
    set low = "$&mid"
  end
  let k = k + 1
end
let dt_bal = ($low + $high)/2
print dt_bal
set balance = "$&dt_bal"

* resolution time of the filtered outputs from the tap crossing
foreach sign 1 -1
  foreach step {decades}
    let at = $balance + $sign*$step
    alterparam dstop = $&at
    reset
    tran 1p 4.5n
    let dt = $sign*$step
    let half = v(vdd)[0]/2
    let last = length(v(c)) - 1
    meas tran t_tap when v(tap)=$&half rise=1
    meas tran t_stop when v(stop)=$&half rise=1
    if v(c)[last] gt half
      let side = 1
      meas tran t_out when v(c)=$&half rise=1
    else
      let side = -1
      meas tran t_out when v(sf)=$&half rise=1
    end
    let t_res = t_out - t_tap
    let offset = t_stop - t_tap - dt
    print offset
    print dt
    print t_res
    print side
  end
end
.endc
.end
"""


def timing_deck(header, netlist):
    """W2 and t_c of this corner: the front's start pulse down a coarse chain
    whose taps carry an arbiter, a tree gate and the tap wire, as in tdc_core."""
    taps = 6
    lines = ["arbiter timing: W2 and t_c",
             f".include {header}", f".include {netlist}", "",
             "vdrv vdd 0 {vdd}", "vlow low 0 0",
             "vref rsrc 0 pwl(0 0 1n 0 1.04n {vdd} 8n {vdd} 8.04n 0)",
             "xdr1 rsrc rmid vdd 0 cdl_stage", "xdr2 rmid ref vdd 0 cdl_stage",
             "xfront ref low low low start stop_level stop_residue clear vdd 0 front",
             "cstop_level stop_level 0 40f", "cstop_residue stop_residue 0 5f",
             "xhead start t0 vdd 0 cdl_stage"]
    for tap in range(1, taps + 1):
        lines += [f"xs{tap} t{tap - 1} t{tap} vdd 0 cdl_stage",
                  f"xa{tap} t{tap} low clear c{tap} cb{tap} sf{tap} vdd 0 arb",
                  f"xg{tap} t{tap} sf{tap} g{tap} vdd 0 cmux_gate",
                  f"cw{tap} t{tap} 0 2f"]
    lines += [f"xtail t{taps} tail vdd 0 cdl_stage", "",
              ".control", "set num_threads=1", "save v(vdd) v(t2) v(t4)", "tran 2p 4n",
              "let half = v(vdd)[0] / 2",
              "meas tran t2_first when v(t2)=$&half rise=1",
              "meas tran t2_second when v(t2)=$&half rise=2",
              "meas tran t4_first when v(t4)=$&half rise=1",
              "let w2_s = t2_second - t2_first", "print w2_s",
              "let t_c_s = (t4_first - t2_first) / 2", "print t_c_s",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def available(found):
    """(available time, t_c) in seconds: the arbiter has W2 less one coarse step,
    because the next tap's decision must settle before this tap's second edge."""
    w2 = spice.figure(found, "w2_s")
    t_c = spice.figure(found, "t_c_s")
    if not (0 < t_c < w2 < 10e-9):
        raise spice.SimulationError(f"W2 {w2:g} s and t_c {t_c:g} s are not plausible")
    return w2 - t_c, t_c


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.arbiter", description=__doc__.splitlines()[0])
    parser.add_argument("--available-ps", type=float,
                        help="time from the tap edge at the arbiter to the latest valid output; measured when not given")
    parser.add_argument("--tc-ps", type=float, help="coarse step t_c; measured when not given")
    parser.add_argument("--folder", default="/tmp/tdc_arbiter", help="run folder without signoff")
    parser.add_argument("--log", help="read this ngspice log instead of simulating")
    args = parser.parse_args(argv)

    try:
        if (args.available_ps is None) != (args.tc_ps is None):
            raise ValueError("give both --available-ps and --tc-ps, or neither")
        if args.log:
            text = Path(args.log).read_text()
        else:
            folder = spice.run_folder(args.folder)
            cells = spice.netlist(folder, ["arb", "cdl_stage", "front", "cmux"])
            text = spice.run(deck(spice.header(folder), cells), folder, "arbiter")
        if args.available_ps is None:
            if args.log:
                raise ValueError("a log alone gives no W2 and t_c; give --available-ps and --tc-ps")
            timing = spice.values(spice.run(timing_deck(spice.header(folder), cells), folder, "timing"))
            span, step = available(timing)
        else:
            span, step = args.available_ps * 1e-12, args.tc_ps * 1e-12
        found = spice.values(text)
        if abs(spice.figure(found, "dt_bal")) > 0.95 * WINDOW:
            raise spice.SimulationError(f"balance point at the edge of the +-{WINDOW * 1e12:g} ps search")
        rows = points(found)
        tau, intercepts = fit(rows)
        rate = miss_rate(tau, intercepts, span, step)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("    dt (fs)   t_res (ps)")
    for dt, t_res, _ in rows:
        print(f"{dt * 1e15:11.3f} {t_res * 1e12:12.2f}")
    if "offset" in found:
        print(f"offset_ps = {spice.figure(found, 'offset') * 1e12:.4f}")
    print(f"available_ps = {span * 1e12:.2f}")
    print(f"t_c_ps = {step * 1e12:.2f}")
    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"window_fs = {window(tau, intercepts) * 1e15:.4g}")
    print(f"miss_rate = {rate:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
