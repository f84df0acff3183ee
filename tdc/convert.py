# ------------------------------------------------------------------------------
# convert.py  a few conversions of the whole converter
# ------------------------------------------------------------------------------
"""Trim search, then the whole converter with the logic in the loop over a few
intervals given on the command line (ps), printing each code and its flags."""

import argparse
import concurrent.futures
import sys

from tdc import spice, transfer, trim
from tdc.converter import Period


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("intervals", nargs="*", type=float, default=[0.0, 100.0, 200.0, 300.0, 420.0])
    parser.add_argument("--code", type=int, help="trim code; searched at the corner when not given")
    options = parser.parse_args()

    folder = spice.run_folder("build/convert")
    code = options.code if options.code is not None else trim.run(folder)[0].code
    print(f"corner {spice.corner()}, trim code {code}")
    periods = [Period("single", value) for value in options.intervals]
    supply = spice.vdd()
    chunks = [periods[n::transfer.CHUNKS] for n in range(transfer.CHUNKS)]
    with concurrent.futures.ThreadPoolExecutor(transfer.CHUNKS) as pool:
        parts = list(pool.map(lambda item: transfer.convert(folder / f"part{item[0]}", f"part{item[0]}", item[1], code, supply),
                              [(n, chunk) for n, chunk in enumerate(chunks) if chunk]))
    for sample, _, (coarse, fine, _, _) in sorted((record for part in parts for record in part), key=lambda r: r[0].interval_ps):
        print(f"{sample.interval_ps:8.1f} ps  code {sample.code:3d}  valid {int(sample.valid)}  ovr {int(sample.ovr)}  "
              f"unr {int(sample.unr)}  (coarse {coarse}, fine {fine})")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.TrimError, ValueError) as error:
        sys.exit(f"convert: {error}")
