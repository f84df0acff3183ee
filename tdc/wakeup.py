# ------------------------------------------------------------------------------
# wakeup.py  power-down release to the first valid code
# ------------------------------------------------------------------------------
"""The whole converter, logic in the loop, woken from reset and from power-down
at several phases of ref. Prints wake_ns, the slowest time from the release of
pd (or rst_n) to valid, and checks each first valid code against the code that
the same interval gives once the converter has settled."""

import sys

from tdc import converter, spice
from tdc.converter import Period

LOGIC = spice.ROOT / "circuit/tdc_logic_cosim.sp"
INTERVAL_PS = 150.0
TRIM_CODE = 32       # the wake-up time does not depend on the gain

# pd release, in ns after a falling edge of ref: just past it (the worst
# phase, a whole period to the next release), then 1, 5 and 9 ns before the next
RELEASES_NS = [0.2, 31.25 - 1.0, 31.25 - 5.0, 31.25 - 9.0]
PERIODS_PER_CASE = 5


def plan():
    """Periods, and the pd PWL points, for a reset start then one wake-up per release phase."""
    periods = [Period("dco", INTERVAL_PS) for _ in range(PERIODS_PER_CASE * (len(RELEASES_NS) + 1))]
    points, releases = [(0.0, 0.0)], []
    for case, phase in enumerate(RELEASES_NS, start=1):
        first = case * PERIODS_PER_CASE
        # pd rises 5 ns into a conversion, which must drop that code
        rise = converter.start(first - 1) + 5e-9
        fall = converter.start(first - 1) + converter.HALF + phase * 1e-9
        points += [(rise, 0.0), (rise + converter.EDGE, "vdd"), (fall, "vdd"), (fall + converter.EDGE, 0.0)]
        releases.append((first - 1, fall))
    return periods, points, releases


def control(periods, releases, supply):
    half = supply / 2
    lines = [converter.tran(periods),
             f"meas tran rst_release when v(rst_n)={half} rise=1",
             f"meas tran valid_reset when v(valid)={half} rise=1 td=0"]
    for case, (_, fall) in enumerate(releases, start=1):
        lines += [f"meas tran pd_release{case} when v(pd)={half} fall=1 td={fall - 0.5e-9:.6e}",
                  f"meas tran valid_wake{case} when v(valid)={half} rise=1 td={fall:.6e}"]
    for k in range(len(periods)):
        lines += converter.output_probes(k)
    return lines


def main():
    folder = spice.run_folder("build/wakeup")
    supply = spice.vdd()
    periods, points, releases = plan()
    text = converter.deck("wakeup: release from reset and power-down", periods, TRIM_CODE, folder, LOGIC,
                          control(periods, releases, supply), pd_pwl=converter._pwl(points))
    found = spice.values(spice.run(text, folder, "wakeup"))

    def first_valid_after(time):
        for k in range(len(periods)):
            code, valid, _, _ = converter.read_outputs(found, k, supply)
            if valid and converter.read_time(k) > time:
                return k, code
        raise spice.SimulationError(f"no valid code after {time * 1e9:.1f} ns")

    steady = [converter.read_outputs(found, k, supply)[0] for k in range(len(periods))
              if (k + 1) % PERIODS_PER_CASE == PERIODS_PER_CASE - 1]
    reference = sorted(steady)[len(steady) // 2]
    print(f"steady_code = {reference}")

    times = [(spice.figure(found, "valid_reset") - spice.figure(found, "rst_release"), spice.figure(found, "rst_release"))]
    times += [(spice.figure(found, f"valid_wake{case}") - spice.figure(found, f"pd_release{case}"), spice.figure(found, f"pd_release{case}"))
              for case in range(1, len(releases) + 1)]
    worst, wrong = 0.0, 0
    for case, (wake, released) in enumerate(times):
        k, code = first_valid_after(released)
        print(f"wake{case}_ns = {wake * 1e9:.2f}")
        print(f"first_code{case} = {code}")
        wrong += abs(code - reference) > 1
        worst = max(worst, wake * 1e9)
    print(f"wrong_first_codes = {wrong}")
    # a wrong first code means that no valid code was made in time
    print(f"wake_ns = {worst if not wrong else 1000.0:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"wakeup: {error}")
