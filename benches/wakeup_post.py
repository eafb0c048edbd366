# ==============================================================================
# wakeup_post.py : wake-up time and settled code after power-down
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

HELD_CODE = 14
HELD_CONVERSIONS = 10
LATEST = 160e-9


def measure_wakeup(folder, threshold):
    record = measure.read_record(folder / "wakeup.txt",
                                 ["time", "clk", "pd", "xhaalo.vbn", "d3", "d2", "d1", "d0"])
    time = record["time"]
    releases = measure.clock_edges(time, record["pd"], threshold, rising=False)
    if releases.size != 1:
        raise measure.MeasureError(f"expected one power-down release, found {releases.size}")
    release = releases[0]

    codes, sampled, read = measure.output_codes(record, threshold)
    after = sampled > release
    codes, read = codes[after], read[after]
    if codes.size < 4:
        raise measure.MeasureError("too few codes after the release")

    vbn = record["xhaalo.vbn"]
    final = vbn[-1]
    outside = np.nonzero((time > release) & (np.abs(vbn - final) > 0.01 * final))[0]
    vbn_ns = (time[outside[-1]] - release) * 1e9 if outside.size else 0.0
    print(f"settled_error_codes = {abs(int(codes[-1]) - HELD_CODE)}")
    print(f"vbn_settle_ns = {vbn_ns:.3f}")

    # A record that does not end on the held code has no wake-up time, so it fails here.
    first = measure.settled_at(codes, HELD_CODE)

    # The deck stops once ten codes in a row read the held code, or at its latest end.
    if codes.size - first < HELD_CONVERSIONS and time[-1] < release + LATEST - 0.01 * LATEST:
        raise measure.MeasureError(f"the run stopped {(time[-1] - release) * 1e9:.1f} ns after "
                                   f"the release with {codes.size - first} held codes")
    print(f"wake_ns = {(read[first] - release) * 1e9:.3f}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        measure_wakeup(folder, threshold)
    except measure.MeasureError as error:
        raise SystemExit(f"wakeup_post: no wake-up time, because {error}")


if __name__ == "__main__":
    main()
