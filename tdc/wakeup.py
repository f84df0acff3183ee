# ------------------------------------------------------------------------------
# wakeup.py  power-down release to the first valid code
# ------------------------------------------------------------------------------
"""The whole converter, logic in the loop, woken from power-down at every corner
and from reset at tt. Prints wake_ns, the slowest time from the release of pd
(or rst_n) to valid, and checks each first valid code against the code of the
conversion after it."""

import concurrent.futures
import sys

from tdc import converter, spice
from tdc.converter import Period

LOGIC = spice.ROOT / "circuit/tdc_logic_cosim.sp"
INTERVAL_PS = 150.0
TRIM_CODE = 32       # the wake-up time does not depend on the gain

# pd falls this long after the falling edge of ref that ends conversion 0:
# just past it is the worst phase, a whole period before the next release.
# Other phases are covered by the Icarus power-down bench.
RELEASES_NS = {"pd_late": 0.2}

# Periods of each run. From pd: conversion 0 is dropped, 1 runs while the
# synchroniser still holds the clear, 2 is the first valid code and 3 the one
# it is checked against. From reset: 0 is the first valid code, 1 the next.
PD_PERIODS = 4
RESET_PERIODS = 2
PD_IDLE = (0, 1)     # no code of these periods is read, so they run without the fine grid


def pd_points(phase_ns):
    """pd rises 5 ns into conversion 0, which must drop that code, then falls."""
    rise = converter.start(0) + 5e-9
    fall = converter.start(0) + converter.HALF + phase_ns * 1e-9
    return [(0.0, 0.0), (rise, 0.0), (rise + converter.EDGE, "vdd"), (fall, "vdd"), (fall + converter.EDGE, 0.0)], fall


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def first_valid(outputs, released):
    """Index of the first conversion read as valid after the release, or None."""
    return next((k for k, out in enumerate(outputs) if out[1] and converter.read_time(k) > released), None)


def wake_time_ns(valid_rise, released):
    """Release to valid, in ns; valid must rise after the release."""
    if not valid_rise > released:
        raise spice.SimulationError(f"valid rose at {valid_rise:.4e} s, not after the release at {released:.4e} s")
    return (valid_rise - released) * 1e9


def summary(results):
    """Figures from {case: (wake time ns, first code, next code, interrupted code kept)}.
    A wrong first code or a kept interrupted code means no valid code in time."""
    if not results:
        raise ValueError("no wake-up case ran")
    values = {}
    wrong = 0
    for name, (time, first, after, kept) in results.items():
        values[f"wake_{name}_ns"] = time
        values[f"first_code_{name}"] = first
        values[f"next_code_{name}"] = after
        wrong += abs(first - after) > 1
        wrong += bool(kept)
    values["wake_errors"] = wrong
    values["wake_ns"] = max(result[0] for result in results.values()) if not wrong else 1000.0
    return values


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def wake(folder, name, phase_ns, supply):
    count = RESET_PERIODS if phase_ns is None else PD_PERIODS
    periods = [Period("dco", INTERVAL_PS)] * count
    half = supply / 2
    lines = [converter.tran(periods), f"meas tran rst_release when v(rst_n)={half} rise=1"]
    pd = None
    idle = ()
    if phase_ns is None:
        lines.append(f"meas tran valid_rise when v(valid)={half} rise=1")
    else:
        points, fall = pd_points(phase_ns)
        pd = converter._pwl(points)
        idle = PD_IDLE
        lines += [f"meas tran pd_release when v(pd)={half} fall=1 td={fall - 0.5e-9:.6e}",
                  f"meas tran valid_rise when v(valid)={half} rise=1 td={fall:.6e}"]
    for k in range(count):
        lines += converter.output_probes(k)
    text = converter.deck(f"wakeup: {name}", periods, TRIM_CODE, folder, LOGIC, lines, pd_pwl=pd, idle=idle)
    found = spice.values(spice.run(text, folder, name))

    released = spice.figure(found, "rst_release" if phase_ns is None else "pd_release")
    outputs = [converter.read_outputs(found, k, supply) for k in range(count)]
    first = first_valid(outputs, released)
    if first is None or first + 1 >= count:
        raise spice.SimulationError(f"{name}: no valid code, or none after it, by the end of the run")
    dropped = phase_ns is not None and outputs[0][1]
    if dropped:
        print(f"* {name}: the conversion that pd interrupted was reported valid")
    return wake_time_ns(spice.figure(found, "valid_rise"), released), outputs[first][0], outputs[first + 1][0], dropped


def main():
    folder = spice.run_folder("build/wakeup")
    supply = spice.vdd()
    # The start from reset is the same at every corner as far as the logic goes,
    # and transfer's first conversion after reset is judged at every corner.
    cases = ({"reset": None} if spice.corner() == "tt" else {}) | RELEASES_NS
    with concurrent.futures.ThreadPoolExecutor(len(cases)) as pool:
        jobs = {name: pool.submit(wake, folder / name, name, phase, supply) for name, phase in cases.items()}
        results = {name: job.result() for name, job in jobs.items()}

    for name, value in summary(results).items():
        print(f"{name} = {value:.2f}" if name.endswith("_ns") else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"wakeup: {error}")
