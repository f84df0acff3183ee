# ------------------------------------------------------------------------------
# residue_pair.py  W2 chain against its stop replica, mismatch
# ------------------------------------------------------------------------------
"""Two copies of the front's W2 path (chain, pulse NANDs, coarse stage), each
driven and loaded alike, in mismatch samples. Prints the delay difference of
each sample and their sigma. Run by hand:
python3 -m tdc.residue_pair [corner] [folder]
Under signoff, which runs it once for each sample, it prints pair_diff_ps.
"""

import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tdc import spice

SEEDS = range(1, 9)


def deck(header, netlist=spice.CIRCUIT / "front.sp"):
    return f"""residue pair: W2 path and its replica
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vin in 0 pwl(0 0 1n 0 1.04n {{vdd}} 6n {{vdd}} 6.04n 0)

* drivers, as rd and stop_q feed the two sides
xda in ia vdd 0 front_inv wn=1.0 wp=2.0
xdb ia a  vdd 0 front_inv wn=1.0 wp=2.0
xdc in ib vdd 0 front_inv wn=1.0 wp=2.0
xdd ib b  vdd 0 front_inv wn=1.0 wp=2.0

* the pair, each into a coarse stage loaded by the next
xpa a 0 ya vdd 0 front_pulse
xpb b 0 yb vdd 0 front_pulse
xsa ya za vdd 0 front_stage
xsb yb zb vdd 0 front_stage
xla za la vdd 0 front_stage
xlb zb lb vdd 0 front_stage

.control
set num_threads=1
save v(vdd) v(a) v(b) v(za) v(zb)
tran 2p 4n
let half = v(vdd)[0]/2
meas tran t_a when v(a)=$&half rise=1
meas tran t_b when v(b)=$&half rise=1
meas tran t_za when v(za)=$&half rise=1
meas tran t_zb when v(zb)=$&half rise=1
let delay_a = (t_za - t_a)*1e12
let delay_b = (t_zb - t_b)*1e12
print delay_a delay_b
.endc
.end
"""


def sample(folder, corner, seed):
    """(delay_a, delay_b) in ps for one mismatch sample."""
    where = Path(folder) / f"seed{seed}"
    where.mkdir(parents=True, exist_ok=True)
    found = spice.values(spice.run(deck(spice.dev_header(where, corner, seed=seed)), where, "pair"))
    return spice.figure(found, "delay_a"), spice.figure(found, "delay_b")


def spread(delays):
    """Mean and sigma of the differences; samples that repeat one another fail."""
    differences = [a - b for a, b in delays]
    for first in range(len(delays)):
        for second in range(first + 1, len(delays)):
            if abs(delays[first][0] - delays[second][0]) < 1e-3 and abs(delays[first][1] - delays[second][1]) < 1e-3:
                raise ValueError(f"samples {first + 1} and {second + 1} are the same draw")
    if len(differences) < 2:
        raise ValueError("sigma needs at least two samples")
    return statistics.mean(differences), statistics.stdev(differences)


def one_sample():
    """Under signoff, which gives the sample's own header: pair_diff_ps of it."""
    folder = spice.run_folder("/tmp/tdc_residue_pair/sample")
    try:
        found = spice.values(spice.run(deck(spice.header(folder), spice.netlist(folder, ["front"])), folder, "pair"))
        difference = spice.figure(found, "delay_a") - spice.figure(found, "delay_b")
    except spice.SimulationError as failure:
        print(f"residue pair failed: {failure}", file=sys.stderr)
        return 1
    print(f"pair_delay_ps = {spice.figure(found, 'delay_a'):.2f}")
    print(f"pair_diff_ps = {difference:.3f}")
    return 0


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        return one_sample()
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else f"/tmp/tdc_residue_pair/{corner}")
    try:
        with ThreadPoolExecutor(2) as pool:
            delays = list(pool.map(lambda seed: sample(folder, corner, seed), SEEDS))
        mean, sigma = spread(delays)
    except (spice.SimulationError, ValueError) as failure:
        print(f"residue pair failed: {failure}", file=sys.stderr)
        return 1
    for seed, (a, b) in zip(SEEDS, delays):
        print(f"pair_diff_ps_{seed} = {a - b:.3f}")
    print(f"pair_delay_ps = {statistics.mean(a for a, _ in delays):.2f}")
    print(f"pair_mean_ps = {mean:.3f}")
    print(f"pair_sigma_ps = {sigma:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
