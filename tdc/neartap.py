# ------------------------------------------------------------------------------
# neartap.py  stop stepped across one coarse tap
# ------------------------------------------------------------------------------
"""The stop stepped by 0.1 ps over +-2 ps around coarse tap 6, with the logic
in the loop. Every code must lie within 1 LSB of the line whose slope is the
converter's own LSB, and none may be flagged. Too long for CI: run by
`make neartap`, and the result is recorded in the design review."""

import concurrent.futures
import statistics
import sys

from tdc import converter, spice, transfer
from tdc.converter import Period

TAP = 6
SPAN_PS = 2.0
STEP_PS = 0.1
CHUNKS = 2


def locate(folder, code):
    """Interval at the pins at which the stop meets tap TAP, the LSB, and the
    skew that the bench drivers add between the requested and the pin interval."""
    periods = [Period("single", 200.0), Period("single", 330.0)]
    supply = spice.vdd()
    lines = transfer.control(periods, supply)
    lines += [f"meas tran tap{TAP}_{k} when v(xtop.xcore.tap{TAP})={supply / 2} rise=1 td={converter.start(k):.6e}"
              for k in range(len(periods))]
    text = converter.deck("neartap: locate the tap", periods, code, folder, transfer.LOGIC, lines)
    found = spice.values(spice.run(text, folder, "locate"))
    crossings, codes, intervals, skews = [], [], [], []
    for k in range(len(periods)):
        interval = (spice.figure(found, f"stop{k}") - spice.figure(found, f"ref{k}")) * 1e12
        level = spice.figure(found, f"level{k}")
        crossings.append(interval - (level - spice.figure(found, f"tap{TAP}_{k}")) * 1e12)
        codes.append(converter.read_outputs(found, k, supply)[0])
        intervals.append(interval)
        skews.append(periods[k].interval_ps - interval)
    lsb = (intervals[1] - intervals[0]) / (codes[1] - codes[0])
    return statistics.mean(crossings), lsb, statistics.mean(skews)


def convert(folder, name, intervals, code):
    periods = [Period("single", value) for value in intervals]
    supply = spice.vdd()
    text = converter.deck(f"neartap: {name}", periods, code, folder, transfer.LOGIC, transfer.control(periods, supply))
    found = spice.values(spice.run(text, folder, name))
    results = []
    for k in range(len(periods)):
        interval = (spice.figure(found, f"stop{k}") - spice.figure(found, f"ref{k}")) * 1e12
        results.append((interval, *converter.read_outputs(found, k, supply)))
    return results


def main():
    from tdc import trim
    folder = spice.run_folder("build/neartap")
    code = trim.run(folder)[0].code
    crossing, lsb, skew = locate(folder, code)
    print(f"tap_interval_ps = {crossing:.2f}")
    print(f"lsb_ps = {lsb:.3f}")
    print(f"driver_skew_ps = {skew:.2f}")

    # requested intervals carry the driver skew, so that the pins straddle the tap
    count = int(round(2 * SPAN_PS / STEP_PS)) + 1
    intervals = [round(crossing + skew - SPAN_PS + n * STEP_PS, 2) for n in range(count)]
    chunks = [intervals[n::CHUNKS] for n in range(CHUNKS)]
    with concurrent.futures.ThreadPoolExecutor(CHUNKS) as pool:
        parts = pool.map(lambda args: convert(folder / f"part{args[0]}", f"part{args[0]}", args[1], code), enumerate(chunks))
    results = sorted(sum(parts, []))

    flagged = [r for r in results if r[3] or r[4] or not r[2]]
    offset = statistics.median(r[1] - r[0] / lsb for r in results)
    worst = max(abs(r[1] - (offset + r[0] / lsb)) for r in results)
    for interval, value, valid, over, under in results:
        print(f"* {interval - crossing:+6.2f} ps from the tap  code {value:3d}  valid {int(valid)} ovr {int(over)} unr {int(under)}")
    print(f"flagged = {len(flagged)}")
    print(f"neartap_err_lsb = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"neartap: {error}")
