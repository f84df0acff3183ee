# ------------------------------------------------------------------------------
# ta_mismatch.py  amplifier gain of one mismatch sample, trim held
# ------------------------------------------------------------------------------
"""Trim search on nominal devices, then the sample's own gain with that code.

Run as python3 -m tdc.ta_mismatch under a header that selects the kit's _mm
section. Prints one 'name = value' figure a line and exits non-zero when a
simulation, the search or a measurement fails.

By hand, python3 -m tdc.ta_mismatch 1-8 runs the nominal search once and then
the samples of seeds 1 to 8 at SIGNOFF_CORNER, and prints their spread.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tdc import spice, trim

NOMINAL = ".param MC_MM_SWITCH=0"
# The sample's gain is taken as the search takes the gain of every code, from
# two conversions at x = -t_c/2 and +t_c/2, so it compares with the nominal
# gain of the held code as the search measured it, and no 13-point sweep runs.
PAIR = (-0.5, 0.5)


class MismatchError(ValueError):
    """A sample figure that is missing, not finite or has no nominal to compare with."""


# ------------------------------------------------------------------------------
# arithmetic
# ------------------------------------------------------------------------------

def deviation_pct(sample, nominal):
    """Sample gain against the nominal gain at the same code, in percent."""
    for label, value in (("sample", sample), ("nominal", nominal)):
        if value is None or not math.isfinite(value):
            raise MismatchError(f"the {label} gain is missing or not finite")
        if value <= 0:
            raise MismatchError(f"the {label} gain {value:g} is not positive")
    return (sample / nominal - 1) * 100


def spread(samples):
    """Mean and sample standard deviation of per-seed figures, which must differ."""
    values = [float(value) for value in samples]
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, at least 2 are needed for a spread")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a sample figure is not finite")
    if len({round(value, 9) for value in values}) < len(values):
        raise MismatchError("two samples gave the same figure, so the seeds did not draw apart")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def seeds(text):
    """Seed list from '1-8' or '1,3,5'."""
    try:
        if "-" in text:
            first, last = (int(part) for part in text.split("-"))
            found = list(range(first, last + 1))
        else:
            found = [int(part) for part in text.split(",")]
    except ValueError:
        raise MismatchError(f"seed list {text!r} is not understood") from None
    if not found or any(seed < 1 for seed in found):
        raise MismatchError(f"seed list {text!r} holds no seed or a seed below 1")
    return found


def pair_figures(found):
    """Gain and offsets of the two conversions that a sample session printed,
    in ps; the offset is the output at x = 0 and offset_in the input that
    gives zero output."""
    x = found.get("pair_x", [])
    d = found.get("pair_d", [])
    if len(x) != len(PAIR) or len(d) != len(PAIR):
        raise MismatchError(f"the sample printed {len(x)} inputs and {len(d)} outputs, {len(PAIR)} expected")
    if not all(math.isfinite(value) for value in x + d):
        raise MismatchError("a sample conversion did not resolve")
    if not x[1] - x[0] > 0:
        raise MismatchError(f"the sample's inputs {x} do not rise from the first conversion to the second")
    slope = (d[1] - d[0]) / (x[1] - x[0])
    if not slope > 0:
        raise MismatchError(f"the sample's gain {slope:g} is not positive")
    offset = d[0] - slope * x[0]
    return {"gain": slope, "offset_ps": offset * 1e12, "offset_in_ps": -offset / slope * 1e12}


def nominal_gain(result):
    """Gain of the held code on nominal devices, as the search measured it."""
    value = result.gains.get(result.code)
    if value is None or not math.isfinite(value):
        raise MismatchError(f"the search recorded no gain for its own code {result.code}")
    return value


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

def nominal(text, folder, header=None):
    """A deck on a copy of the header with mismatch switched off. The copy
    drops the seed, which nominal devices do not use, so every sample's
    nominal deck is the same and the runs are shared."""
    head = f".include {spice.header(folder)}\n"
    if head not in text:
        raise MismatchError("the trim deck does not include the header, so nominal devices cannot be set")
    source = Path(header or spice.header(folder))
    kept = [line for line in source.read_text().split("\n") if not line.lower().startswith(".option seed")]
    copy = Path(folder) / "header_nominal.spice"
    copy.write_text("\n".join(kept).rstrip("\n") + "\n" + NOMINAL + "\n")
    return text.replace(head, f".include {copy}\n", 1)


def nominal_delays(folder, header=None):
    """t_c and t_f of the nominal stage chains, in a session of their own."""
    text = nominal(trim.chains_deck(folder), folder, header)
    return trim.stages(spice.values(spice.run_shared(text, folder, "ta_nominal_chains")))


def nominal_deck(folder, header=None, delays=None):
    """The trim search on nominal devices, with the stage delays of a nominal
    chains run when given."""
    text = trim.deck(folder, title="ta mismatch, nominal devices", delays=delays)
    return nominal(text, folder, header)


def sample_deck(folder, code, t_c, header=None):
    """The sample's own pair of conversions with the trim code and t_c of the nominal run."""
    if not (0 <= code <= trim.LAST) or not (0 < t_c < 1e-9):
        raise MismatchError(f"code {code} or t_c {t_c:g} s is out of range")
    control = [".control", "set num_threads=1",
               "save v(in_a) v(in_b) v(out_a) v(out_b)",
               "let vsup = @vdd[dc]", "let level = 0",
               f"let t_c = {t_c:.6e}", f"let code = {code}",
               *trim._set_code("code"),
               *trim._pwl_vector("pair_a", ["0"] * len(PAIR)),
               *trim._pwl_vector("pair_b", [f"{share} * t_c" for share in PAIR]),
               "alter @vsa[pwl] = pair_a", "alter @vsb[pwl] = pair_b",
               f"tran {trim.STEP} {trim.START + len(PAIR) * trim.PERIOD:.6e}",
               *trim._edges(len(PAIR))]
    for index in range(1, len(PAIR) + 1):
        control += [f"let pair_x = x{index}", "print pair_x", f"let pair_d = d{index}", "print pair_d"]
    control += [".endc"]
    return (f"* ta mismatch, sample with code {code} held\n"
            f".include {header or spice.header(folder)}\n"
            f".include {spice.netlist(folder, trim.CELLS)}\n\n"
            + trim.bench_netlist(chains=False) + "\n" + "\n".join(control) + "\n.end\n")


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def measure(folder):
    found = spice.values(spice.run_shared(nominal_deck(folder, delays=nominal_delays(folder)), folder, "ta_nominal"))
    result = trim.read(found)
    reference = nominal_gain(result)

    found = spice.values(spice.run(sample_deck(folder, result.code, result.t_c), folder, "ta_sample"))
    sample = pair_figures(found)

    return {
        "gain": sample["gain"],
        "gain_dev_pct": deviation_pct(sample["gain"], reference),
        "offset_ps": sample["offset_ps"],
        "offset_in_ps": sample["offset_in_ps"],
        "gain_nominal": reference,
        "trim_code": result.code,
        "t_c_ps": result.t_c * 1e12,
    }


def measure_seeds(folder, chosen, parallel=2):
    """One nominal search, then every seed's own gain with its code held."""
    corner = spice.corner()
    header = spice.dev_header(folder, corner, seed=chosen[0])
    found = spice.values(spice.run_shared(nominal_deck(folder, header, nominal_delays(folder, header)), folder, "ta_nominal"))
    result = trim.read(found)
    reference = nominal_gain(result)

    def sample(seed):
        place = Path(folder) / f"seed_{seed}"
        place.mkdir(parents=True, exist_ok=True)
        deck = sample_deck(place, result.code, result.t_c, spice.dev_header(place, corner, seed=seed))
        return pair_figures(spice.values(spice.run(deck, place, "ta_sample")))

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        samples = list(pool.map(sample, chosen))

    values = {"trim_code": result.code, "gain_nominal": reference}
    for seed, figures in zip(chosen, samples):
        values[f"gain_dev_pct_{seed}"] = deviation_pct(figures["gain"], reference)
        values[f"offset_in_ps_{seed}"] = figures["offset_in_ps"]
    values["gain_dev_mean_pct"], values["gain_sigma_pct"] = spread(
        [values[f"gain_dev_pct_{seed}"] for seed in chosen])
    values["offset_in_mean_ps"], values["offset_in_sigma_ps"] = spread(
        [values[f"offset_in_ps_{seed}"] for seed in chosen])
    return values


def main(arguments=()):
    folder = spice.run_folder("/tmp/tdc_ta_mismatch")
    try:
        values = measure_seeds(folder, seeds(arguments[0])) if arguments else measure(folder)
    except (spice.SimulationError, trim.TrimError, MismatchError) as failure:
        print(f"ta mismatch bench failed: {failure}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
