# ==============================================================================
# ramp_post.py : missing codes and DNL of the ramp bench
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

POINTS = 144
FIRST_FALL_PERIODS = 4


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    record = measure.read_record(folder / "ramp.txt",
                                 ["time", "clk", "vin_src", "d3", "d2", "d1", "d0"])
    codes, instants, _ = measure.output_codes(record, threshold)
    falls = measure.clock_edges(record["time"], record["clk"], threshold, rising=False)
    if falls.size < FIRST_FALL_PERIODS:
        raise SystemExit("the record ends before the ramp starts")
    start = falls[FIRST_FALL_PERIODS - 1] - 0.25 * np.median(np.diff(falls))
    keep = instants > start
    codes, instants = codes[keep], instants[keep]
    if codes.size < POINTS:
        raise SystemExit(f"only {codes.size} ramp points in the record, {POINTS} needed")
    codes, instants = codes[:POINTS], instants[:POINTS]
    inputs = measure.sample_at(record["time"], record["vin_src"], instants)

    with open(folder / "ramp_codes.txt", "w") as handle:
        for value, code in zip(inputs, codes):
            handle.write(f"{value:.6f} {code}\n")
    print(f"missing_codes = {measure.missing_codes(inputs, codes)}")
    print(f"dnl_max_lsb = {measure.dnl_max(inputs, codes):.4f}")


if __name__ == "__main__":
    main()
