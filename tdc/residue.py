# ------------------------------------------------------------------------------
# residue.py  residue pair offset and front current
# ------------------------------------------------------------------------------
"""Front, coarse line, arbiters, tree and amplifier inputs, driven as in the
converter. Prints the residue offset, the lowest level of stop_residue and
the front's supply current converting. The power bench reads the front's
power-down current.

Run as python3 -m tdc.residue; prints one 'name = value' figure a line and
exits non-zero when a simulation or a measurement fails. With --taps it
prints instead, for single stops at mid-step of each given tap, the offset,
the W2, the margin of sf over the second edge and the stop latency there.
"""

import argparse
import math
import sys

from tdc import converter, spice
from tdc.converter import Period

TRIM_CODE = 32
TAPS = 13
FRACTIONS = [0.2, 0.45, 0.7]   # stop positions across one coarse step
TARGET_TAP = 5
LATE_STOP_PS = 300.0
UPPER_LEVELS = ["cdl"]


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

def bench_lines(code):
    taps = [f"tap{i}" for i in range(TAPS)]
    lines = [
        "* supplies; the front has its own so that its current can be read",
        "vdda vdda 0 {vdd}", "vfront vfront 0 {vdd}", "vbench vbench 0 {vdd}", "",
        "* pins through drivers, as in the converter benches",
        "xbref ref_src ref vbench bench_drive",
        "xbstop stop_src stop vbench bench_drive",
        "xbpd pd_src pd vbench bench_drive",
        "xbsl pd_src sleep vbench bench_drive",
        *converter.BENCH_DRIVE,
        *converter.trim_sources(code), "",
        "* the core's front half, wired as in tdc_core",
        "xfront ref stop pd sleep start stop_level stop_residue clear vfront 0 front",
        f"xcdl start {' '.join(taps)} vdda 0 cdl",
    ]
    lines += [f"xarb{i} tap{i} stop_level clear c{i} cb{i} sf{i} vdda 0 arb" for i in range(TAPS)]
    tree = " ".join(taps[:12]) + " " + " ".join(f"sf{i}" for i in range(12))
    tree += " " + " ".join(f"c{i}" for i in range(1, 12)) + " " + " ".join(f"cb{i}" for i in range(1, 12))
    lines += [f"xcmux {tree} stop_residue residue_a residue_b vdda 0 cmux",
              "xta residue_a residue_b trim0 trim1 trim2 trim3 trim4 trim5 amp_a amp_b vdda 0 ta_core",
              "* fine line inputs, about two fine stages",
              "camp_a amp_a 0 10f", "camp_b amp_b 0 10f"]
    lines += [f"cw_tap{i} tap{i} 0 2f" for i in range(TAPS)]
    lines += ["cw_ra residue_a 0 5f", "cw_rb residue_b 0 5f"]
    lines += [f"cc{i} c{i} 0 5f" for i in range(TAPS)]
    return lines


def deck(title, periods, pd_pwl, folder, control):
    header = spice.header(folder)
    netlist = spice.netlist(folder, ["cdl_stage", "arb", "cmux", "ta_core", "front"])
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {spice.CIRCUIT / (name + '.sp')}" for name in UPPER_LEVELS]
    lines += ["", f"vref_src ref_src 0 {converter.ref_pwl(periods)}",
              f"vstop_src stop_src 0 {converter.stop_pwl(periods)}",
              f"vpd_src pd_src 0 {pd_pwl}", ""]
    lines += bench_lines(TRIM_CODE)
    lines += ["", "* time-step control only", *converter.grid_source(periods), "",
              ".option klu", ".control", "set num_threads=1", converter.saves(control), *control,
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# probes
# ------------------------------------------------------------------------------

def tap_probes(k, half):
    """First rise of every tap and of stop_level in conversion k."""
    begin = converter.start(k)
    lines = [f"meas tran k{k}_tap{i} when v(tap{i})={half} rise=1 td={begin:.6e}" for i in range(TAPS)]
    return lines + [f"meas tran k{k}_stop_level when v(stop_level)={half} rise=1 td={begin:.6e}"]


def stop_probe(k, half, interval_ps):
    """Fall of the arming input s_n for the stop edge of conversion k."""
    edge = converter.start(k) + interval_ps * 1e-12
    return [f"meas tran k{k}_s_n when v(xfront.s_n)={half} fall=1 td={edge:.6e}"]


def edge_probes(k, half):
    """Tap probes, the residues, the held thermometer code and the lowest
    level of stop_residue in conversion k."""
    begin = converter.start(k)
    held = begin + converter.HALF - 0.5e-9
    lines = tap_probes(k, half)
    lines += [f"meas tran k{k}_{name} when v({name})={half} rise=1 td={begin:.6e}" for name in ["residue_a", "residue_b"]]
    lines += [f"meas tran k{k}_c{i} find v(c{i}) at={held:.6e}" for i in range(TAPS)]
    lines += [f"meas tran k{k}_tap0_second when v(tap0)={half} rise=2 td={begin:.6e}"]
    lines += [f"meas tran k{k}_low min v(stop_residue) from={begin:.6e} to={begin + converter.HALF:.6e}"]
    return lines


def current_probe(name, first, last):
    return [f"meas tran {name} avg i(vfront) from={converter.start(first):.6e} to={converter.start(last):.6e}"]


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def conversion(found, k, supply):
    """(j, r, x, t_c) of conversion k in seconds; r is stop_level less tap j,
    x is residue_b less residue_a, t_c the mean tap step of tap 0 to tap 11."""
    c = [spice.figure(found, f"k{k}_c{i}") > supply / 2 for i in range(TAPS)]
    if not c[0] or c[12]:
        raise spice.SimulationError(f"conversion {k} is out of range (c = {''.join('1' if bit else '0' for bit in c)})")
    j = converter.coarse_index(c)
    taps = [spice.figure(found, f"k{k}_tap{i}") for i in range(TAPS)]
    t_c = (taps[11] - taps[0]) / 11
    if not t_c > 0:
        raise spice.SimulationError(f"conversion {k}: taps do not rise in order")
    r = spice.figure(found, f"k{k}_stop_level") - taps[j]
    x = spice.figure(found, f"k{k}_residue_b") - spice.figure(found, f"k{k}_residue_a")
    if abs(x - r) > 3 * t_c:
        raise spice.SimulationError(f"conversion {k}: residues {x * 1e12:.1f} ps apart for r = {r * 1e12:.1f} ps, "
                                    "so a residue edge did not come from its tap or stop")
    return j, r, x, t_c


def offset(r, x, t_c):
    """Residue offset x - (r - t_c/2), in seconds and in fine codes (t_c / 16)."""
    if not (math.isfinite(r) and math.isfinite(x) and t_c > 0):
        raise ValueError(f"residue offset needs finite r, x and a positive t_c (r={r}, x={x}, t_c={t_c})")
    shift = x - (r - t_c / 2)
    return shift, shift / (t_c / 16)


def stop_intervals(taps, stop_level, late_stop, t_c, fractions=FRACTIONS, target=TARGET_TAP):
    """Stop intervals (ps after ref) that place stop_level at each fraction of
    the step after a tap near target. taps and stop_level are times after ref
    from a conversion with its stop at late_stop; all in seconds."""
    latency = stop_level - late_stop
    order = sorted(range(len(taps) - 1), key=lambda j: abs(j - target))
    for j in order:
        intervals = [(taps[j] + fraction * t_c - latency) * 1e12 for fraction in fractions]
        if 30 < min(intervals) and max(intervals) < converter.DCO_PERIOD * 1e12 - 30:
            return j, intervals
    raise ValueError("no tap places every stop inside one DCO period after ref")


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def locate(folder, half):
    """One conversion on a single stop, for the arming lead, then one on a
    DCO whose first edge after ref lands past the middle of the line, for
    the tap times and the stop latency."""
    periods = [Period("single", LATE_STOP_PS), Period("run", LATE_STOP_PS), Period("none")]
    control = [converter.tran(periods, last=1), *tap_probes(1, half), *stop_probe(0, half, LATE_STOP_PS),
               f"meas tran k0_armed when v(xfront.armed)={half} rise=1 td={converter.start(0) - 1e-9:.6e}",
               f"meas tran k0_stop_level when v(stop_level)={half} rise=1 td={converter.start(0):.6e}"]
    text = spice.run(deck("residue: tap times", periods, "0", folder, control), folder, "residue_locate")
    found = spice.values(text)
    begin = converter.start(1)
    taps = [spice.figure(found, f"k1_tap{i}") - begin for i in range(TAPS)]
    stop_level = spice.figure(found, "k1_stop_level") - begin
    t_c = (taps[11] - taps[0]) / 11
    single = spice.figure(found, "k0_stop_level") - converter.start(0) - LATE_STOP_PS * 1e-12
    return taps, stop_level, t_c, arming_lead(found, 0, LATE_STOP_PS), single


def measure(folder, half, intervals):
    """A settling period, then one DCO conversion per interval."""
    converting = [Period("run", interval) for interval in intervals]
    periods = [Period("run", intervals[0])] + converting
    control = [converter.tran(periods, last=len(periods) - 1)]
    for k in range(1, len(converting) + 1):
        control += edge_probes(k, half)
    control += current_probe("front_conv", 1, len(converting) + 1)
    text = spice.run(deck("residue: offset and front current", periods, "0", folder, control), folder, "residue")
    return spice.values(text)


def arming_lead(found, k, interval_ps):
    """How far ahead of a stop at ref the latch is armed: the stop path
    delay to s_n less the arming time, both from ref, in seconds. Only a
    conversion whose stop is low when ref rises arms at once."""
    begin = converter.start(k)
    path = spice.figure(found, f"k{k}_s_n") - begin - interval_ps * 1e-12
    return path - (spice.figure(found, f"k{k}_armed") - begin)


def figures(found, count, supply):
    values = {}
    offsets_ps, offsets_lsb, lows = [], [], []
    for k in range(1, count + 1):
        j, r, x, t_c = conversion(found, k, supply)
        shift, codes = offset(r, x, t_c)
        offsets_ps.append(shift * 1e12)
        offsets_lsb.append(codes)
        lows.append(spice.figure(found, f"k{k}_low") * 1e3)
        values |= {f"tap_{k}": j, f"r_ps_{k}": r * 1e12, f"x_ps_{k}": x * 1e12,
                   f"offset_ps_{k}": shift * 1e12, f"offset_lsb_{k}": codes}
        values["t_c_ps"] = t_c * 1e12
    values["offset_ps"] = sum(offsets_ps) / count
    values["offset_lsb"] = sum(offsets_lsb) / count
    values["offset_lsb_spread"] = max(offsets_lsb) - min(offsets_lsb)
    values["residue_low_mv"] = min(lows)
    values["w2_ps"] = (spice.figure(found, "k1_tap0_second") - spice.figure(found, "k1_tap0")) * 1e12
    values["front_idd_ua"] = -spice.figure(found, "front_conv") * 1e6
    return values


# ------------------------------------------------------------------------------
# offset tap by tap
# ------------------------------------------------------------------------------

def tap_intervals(taps, latency, t_c, chosen):
    """Single-stop intervals (ps after ref) that place stop_level at mid-step
    after each chosen tap; taps and latency in seconds."""
    intervals = []
    for j in chosen:
        if not 0 <= j < TAPS - 1:
            raise ValueError(f"tap {j} has no step after it")
        interval = (taps[j] + t_c / 2 - latency) * 1e12
        if interval < 30:
            raise ValueError(f"tap {j} needs a stop {interval:.1f} ps after ref, too close to arming")
        intervals.append(interval)
    return intervals


def path_probes(k, half, interval_ps):
    """Stop pin, stop_residue, every sf and every tap's second edge of
    conversion k."""
    begin = converter.start(k)
    lines = [f"meas tran k{k}_stop when v(stop)={half} rise=1 td={begin + interval_ps * 1e-12 - 0.1e-9:.6e}",
             f"meas tran k{k}_stop_residue when v(stop_residue)={half} rise=1 td={begin:.6e}"]
    lines += [f"meas tran k{k}_sf{i} when v(sf{i})={half} rise=1 td={begin:.6e}" for i in range(TAPS - 1)]
    lines += [f"meas tran k{k}_second{i} when v(tap{i})={half} rise=2 td={begin:.6e}" for i in range(TAPS - 1)]
    return lines


def measure_taps(folder, half, intervals):
    """A settling period, then one single-stop conversion per interval."""
    periods = [Period("single", intervals[0])] + [Period("single", interval) for interval in intervals]
    control = [converter.tran(periods, last=len(periods) - 1)]
    for k, interval in enumerate(intervals, start=1):
        control += edge_probes(k, half) + path_probes(k, half, interval)
    text = spice.run(deck("residue: offset tap by tap", periods, "0", folder, control), folder, "residue_taps")
    return spice.values(text)


def tap_figures(found, k, supply):
    """Figures of conversion k in ps: the offset, the W2 and the margin of
    sf over the second edge at the selected tap, both tree paths, the stop
    replica and the stop latency."""
    j, r, x, t_c = conversion(found, k, supply)
    shift, codes = offset(r, x, t_c)
    first = spice.figure(found, f"k{k}_tap{j}")
    second = spice.figure(found, f"k{k}_second{j}")
    stop_level = spice.figure(found, f"k{k}_stop_level")
    stop_residue = spice.figure(found, f"k{k}_stop_residue")
    return {"tap": j, "offset_lsb": codes, "offset_ps": shift * 1e12, "r_ps": r * 1e12,
            "w2_ps": (second - first) * 1e12,
            "sf_margin_ps": (second - spice.figure(found, f"k{k}_sf{j}")) * 1e12,
            "path_a_ps": (spice.figure(found, f"k{k}_residue_a") - second) * 1e12,
            "path_b_ps": (spice.figure(found, f"k{k}_residue_b") - stop_residue) * 1e12,
            "replica_ps": (stop_residue - stop_level) * 1e12,
            "latency_ps": (stop_level - spice.figure(found, f"k{k}_stop")) * 1e12}


def by_tap(chosen):
    folder = spice.run_folder("/tmp/tdc_residue")
    supply = spice.vdd()
    half = f"{supply / 2:.4f}"
    try:
        taps, _, t_c, _, latency = locate(folder, half)
        intervals = tap_intervals(taps, latency, t_c, chosen)
        found = measure_taps(folder, half, intervals)
        rows = [tap_figures(found, k, supply) for k in range(1, len(intervals) + 1)]
    except (spice.SimulationError, ValueError) as failure:
        print(f"residue bench failed: {failure}", file=sys.stderr)
        return 1
    print(f"t_c_ps = {t_c * 1e12:.4f}")
    for row in rows:
        j = row.pop("tap")
        for name, value in row.items():
            print(f"tap{j}_{name} = {value:.4f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="residue offset and front current")
    parser.add_argument("--taps", type=int, nargs="+", help="offset at mid-step of each tap, single stops")
    options = parser.parse_args()
    if options.taps:
        return by_tap(options.taps)
    folder = spice.run_folder("/tmp/tdc_residue")
    supply = spice.vdd()
    half = f"{supply / 2:.4f}"
    try:
        taps, stop_level, t_c, lead, _ = locate(folder, half)
        target, intervals = stop_intervals(taps, stop_level, LATE_STOP_PS * 1e-12, t_c)
        found = measure(folder, half, intervals)
        values = figures(found, len(intervals), supply)
        values["arm_lead_ps"] = lead * 1e12
    except (spice.SimulationError, ValueError) as failure:
        print(f"residue bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
