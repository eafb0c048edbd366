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


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    record = measure.read_record(folder / "wakeup.txt",
                                 ["time", "clk", "pd", "xhaalo.vbn", "d3", "d2", "d1", "d0"])
    time = record["time"]
    releases = measure.clock_edges(time, record["pd"], threshold, rising=False)
    if releases.size != 1:
        raise SystemExit(f"expected one power-down release, found {releases.size}")
    release = releases[0]

    codes, sampled, read = measure.output_codes(record, threshold)
    after = sampled > release
    codes, read = codes[after], read[after]
    if codes.size < 4:
        raise SystemExit("too few codes after the release")
    settled = codes[-1]
    first = measure.settled_from(codes)

    vbn = record["xhaalo.vbn"]
    final = vbn[-1]
    outside = np.nonzero((time > release) & (np.abs(vbn - final) > 0.01 * final))[0]
    vbn_ns = (time[outside[-1]] - release) * 1e9 if outside.size else 0.0

    print(f"wake_ns = {(read[first] - release) * 1e9:.3f}")
    print(f"settled_error_codes = {abs(int(settled) - HELD_CODE)}")
    print(f"vbn_settle_ns = {vbn_ns:.3f}")


if __name__ == "__main__":
    main()
