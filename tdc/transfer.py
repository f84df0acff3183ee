# ------------------------------------------------------------------------------
# transfer.py  whole-converter transfer bench
# ------------------------------------------------------------------------------
"""Trim search, then the whole converter with the logic in the loop over a set
of intervals. Prints range_ps, lsb_ps and fit_err_lsb, and every code."""

import concurrent.futures
import itertools
import math
import sys

from tdc import converter, spice, trim
from tdc.converter import Period
from tdc.linefit import Sample, assess

# A running DCO puts its previous edge 417 ps earlier, so intervals past
# about 300 ps are driven as single pulses to keep that edge before arming.
DCO_PS = [0, 70, 150, 230, 300]
SINGLE_PS = [380, 420]
PAST_LAST_TAP = [0.5, 2, 6, 10, 15]       # in t_c, at tt and ff_cold
PAST_LAST_TAP_SHORT = [0.5, 6, 15]        # at the other corners
# A stop this far past the last tap, in t_c, is about 1 t_c past the end tap
# at every corner and only has to read full scale with ovr.
COARSE_ONLY_PAST = 2
LOGIC = spice.ROOT / "circuit/tdc_logic_cosim.sp"
CHUNKS = 2


def plan(t_c_ps):
    """The periods of one run: in-range intervals on a running DCO, single
    pulses past the last tap, a period with no stop and one with a stop
    that ends before ref."""
    last_tap = 10.5 * t_c_ps
    steps = PAST_LAST_TAP if spice.corner() in ("tt", "ff_cold") else PAST_LAST_TAP_SHORT
    over = [Period("single", round(last_tap + n * t_c_ps, 1)) for n in steps]
    inside = [Period("dco", float(t)) for t in DCO_PS] + [Period("single", float(t)) for t in SINGLE_PS]
    # Each run must show that a bad stop does not upset the next conversion, so
    # the two runs alternate bad and good periods once dealt round-robin.
    def alternate(one, other):
        return [period for pair in itertools.zip_longest(one, other) for period in pair if period]

    first = [inside[0], Period("none"), inside[2], *alternate(over[0::2], inside[4::2])]
    second = [inside[1], Period("before"), inside[3], *alternate(over[1::2], inside[5::2] + [Period("dco", 200.0)])]
    if len(first) - len(second) not in (0, 1):
        raise ValueError("the two runs of the plan differ by more than one period")
    return alternate(first, second)


def coarse_only(periods, t_c_ps):
    """Indices of the periods that only have to read full scale with ovr: no
    stop in the window, or one well past the end tap. They run without the
    fine grid, and their tap times do not enter t_unr and t_ovr."""
    beyond = (10.5 + COARSE_ONLY_PAST) * t_c_ps
    return {k for k, period in enumerate(periods)
            if period.kind in ("none", "before") or (period.kind == "single" and period.interval_ps >= beyond)}


def control(periods, supply):
    half = supply / 2
    lines = [converter.tran(periods)]
    for k, period in enumerate(periods):
        begin = converter.start(k)
        lines += [f"meas tran ref{k} when v(ref)={half} rise=1 td={begin - 0.5e-9:.6e}"]
        if period.kind in ("dco", "single"):
            lines += [f"meas tran stop{k} when v(stop)={half} rise=1 td={converter.stop_time(period, k) - 0.1e-9:.6e}",
                      f"meas tran tap0_{k} when v(xtop.xcore.tap0)={half} rise=1 td={begin:.6e}",
                      f"meas tran tap12_{k} when v(xtop.xcore.tap12)={half} rise=1 td={begin:.6e}",
                      f"meas tran level{k} when v(xtop.xcore.stop_level)={half} rise=1 td={begin:.6e}"]
        lines += converter.output_probes(k) + converter.core_probes(k)
    return lines


def convert(folder, name, periods, code, supply, idle=()):
    """One ngspice run over periods; returns a record for each period."""
    text = converter.deck(f"transfer: {name}, logic in the loop", periods, code, folder, LOGIC, control(periods, supply),
                          idle=idle)
    found = spice.values(spice.run(text, folder, name))
    records = []
    for k, period in enumerate(periods):
        out = converter.read_outputs(found, k, supply)
        interval = edges = None
        if period.kind in ("dco", "single"):
            interval = (spice.figure(found, f"stop{k}") - spice.figure(found, f"ref{k}")) * 1e12
        if period.kind in ("dco", "single") and k not in idle:
            level = spice.figure(found, f"level{k}")
            edges = (interval - (level - spice.figure(found, f"tap0_{k}")) * 1e12,
                     interval - (level - spice.figure(found, f"tap12_{k}")) * 1e12)
        records.append((Sample(interval, *out), edges, converter.read_core(found, k, supply)))
    return records


def measure(folder, code, t_c_ps):
    """The plan's periods, dealt round-robin to CHUNKS runs that go in parallel,
    each from its own reset."""
    periods = plan(t_c_ps)
    idle = coarse_only(periods, t_c_ps)
    supply = spice.vdd()
    chunks = [list(range(len(periods)))[n::CHUNKS] for n in range(CHUNKS)]
    with concurrent.futures.ThreadPoolExecutor(CHUNKS) as pool:
        jobs = [pool.submit(convert, folder / f"part{n}", f"part{n}", [periods[k] for k in chunk], code, supply,
                            {index for index, k in enumerate(chunk) if k in idle})
                for n, chunk in enumerate(chunks)]
        parts = [job.result() for job in jobs]
    records = [None] * len(periods)
    for chunk, part in zip(chunks, parts):
        for k, record in zip(chunk, part):
            records[k] = record

    for k, (sample, _, (coarse, fine, _, _)) in enumerate(records):
        interval = math.nan if sample.interval_ps is None else sample.interval_ps
        print(f"* {periods[k].kind:6s} {interval:8.2f} ps  code {sample.code:3d}  valid {int(sample.valid)} "
              f"ovr {int(sample.ovr)} unr {int(sample.unr)}  coarse {coarse:2d} fine {fine:2d}")
        print(f"code{k} = {sample.code}")
    edges = [edge for _, edge, _ in records if edge]
    t_unr = sum(edge[0] for edge in edges) / len(edges)
    t_ovr = sum(edge[1] for edge in edges) / len(edges)
    return assess([sample for sample, _, _ in records], t_unr, t_ovr, guard_ps=0.5 * t_c_ps), t_unr, t_ovr


def coarse_step(t_unr, t_ovr):
    """The converter's own coarse step: tap 0 to the end tap 12 is twelve steps."""
    if not t_ovr > t_unr:
        raise ValueError(f"the end tap ({t_ovr:.1f} ps) does not follow tap 0 ({t_unr:.1f} ps)")
    return (t_ovr - t_unr) / 12


def main():
    folder = spice.run_folder("build/transfer")
    found, _ = trim.run(folder)
    result, t_unr, t_ovr = measure(folder, found.code, found.t_c * 1e12)
    print(f"trim_code = {found.code}")
    print(f"t_unr_ps = {t_unr:.2f}")
    print(f"t_ovr_ps = {t_ovr:.2f}")
    print(f"* worst sample: {result.worst}")
    print(f"range_ps = {result.range_ps:.2f}")
    print(f"lsb_ps = {result.lsb_ps:.4f}")
    print(f"fit_err_lsb = {result.fit_err_lsb:.3f}")
    print(f"t_c_ps = {coarse_step(t_unr, t_ovr):.3f}")
    print(f"codes_per_step = {coarse_step(t_unr, t_ovr) / result.lsb_ps:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        sys.exit(f"transfer: {error}")
