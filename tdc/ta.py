# ------------------------------------------------------------------------------
# ta.py  time amplifier bench, trimmed gain and gain error
# ------------------------------------------------------------------------------
"""Trim search, then a 13-point sweep of x over +-0.6 t_c with the code found.

Run as python3 -m tdc.ta; prints one 'name = value' figure a line and exits
non-zero when a simulation, the search or a measurement fails.
"""

import sys

from tdc import gain, spice, trim

POINTS = range(-6, 7)       # x in tenths of t_c
FREQUENCY = 32e6            # one conversion a reference period
# The sweep runs on a finer step than the search, because at 5 ps the input
# edges moved by up to 0.15 ps, which put 2 % on an incremental gain at tt.
STEP = "2p"


def sweep_tail(step=STEP):
    """Nutmeg lines that sweep x with the chosen code and print every point."""
    lines = ["", "* sweep of x with the chosen code"]
    lines += trim._pwl_vector("sweep_a", ["0"] * len(POINTS))
    lines += trim._pwl_vector("sweep_b", [f"{step / 10} * t_c" for step in POINTS])
    stop = trim.START + len(POINTS) * trim.PERIOD
    lines += ["alter @vsa[pwl] = sweep_a", "alter @vsb[pwl] = sweep_b",
              f"tran {step} {stop:.6e}"]
    lines += trim._edges(len(POINTS))
    for index in range(1, len(POINTS) + 1):
        lines += [f"let sweep_x = x{index}", "print sweep_x", f"let sweep_d = d{index}", "print sweep_d"]

    # one whole period around every conversion, so the recharge is counted
    begin = trim.START - 1e-9
    lines += [f"meas tran sweep_charge integ vdda#branch from={begin:.6e} to={begin + len(POINTS) * trim.PERIOD:.6e}"]
    return lines


def sweep_deck(folder, result):
    """The sweep in a session of its own, on the code and t_c of the search.
    The search deck is then the one that the transfer bench runs at the same
    corner, so the two benches share it."""
    control = [".control", "set num_threads=1", "save v(in_a) v(in_b) v(out_a) v(out_b) vdda#branch",
               "let vsup = @vdd[dc]", "let level = 0",
               f"let t_c = {result.t_c:.6e}", f"let code = {result.code}",
               *trim._set_code("code"), *sweep_tail(), ".endc"]
    return (f"* ta sweep with code {result.code}\n"
            f".include {spice.header(folder)}\n"
            f".include {spice.netlist(folder, trim.CELLS)}\n\n"
            + trim.bench_netlist(chains=False) + "\n" + "\n".join(control) + "\n.end\n")


def figures(found, result):
    """Every printed figure of the bench, from the session's values."""
    x = found.get("sweep_x", [])
    dout = found.get("sweep_d", [])
    if len(x) != len(POINTS) or len(dout) != len(POINTS):
        raise spice.SimulationError(f"sweep printed {len(x)} inputs and {len(dout)} outputs, {len(POINTS)} expected")
    x_ps = [value * 1e12 for value in x]
    dout_ps = [value * 1e12 for value in dout]
    sweep = gain.analyse(x_ps, dout_ps)

    charge = -spice.figure(found, "sweep_charge") / len(POINTS)
    values = {"gain_err_pct": sweep["gain_err_pct"], "gain": sweep["slope"]}
    values.update({f"gain_{index}": step for index, step in enumerate(sweep["gains"], start=1)})
    values.update({
        "trim_code": result.code,
        "gain_code_below": result.neighbour(-1),
        "gain_code_above": result.neighbour(1),
        "target_gain": result.target,
        "t_c_ps": result.t_c * 1e12,
        "t_f_ps": result.t_f * 1e12,
        "alpha_ps": sweep["alpha"],
        "alpha_tc": sweep["alpha"] / (result.t_c * 1e12),
        "tau_ps": sweep["tau"],
        "offset_ps": sweep["offset"],
        "idd_ua": charge * FREQUENCY * 1e6,
    })
    return values


def main():
    folder = spice.run_folder("/tmp/tdc_ta")
    try:
        result, _ = trim.run(folder)
        text = spice.run(sweep_deck(folder, result), folder, "ta")
        values = figures(spice.values(text), result)
    except (spice.SimulationError, trim.TrimError, gain.GainError) as failure:
        print(f"ta bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
