# ==============================================================================
# kickback_post.py : tap 8 kickback with held inputs
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

HELD = 5
CONVERSIONS = 3


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    record = measure.read_record(folder / "kickback.txt", ["time", "clk", "xhaalo.tap8"])
    time, tap = record["time"], record["xhaalo.tap8"]
    rises = measure.clock_edges(time, record["clk"], threshold, rising=True)
    period = float(np.median(np.diff(rises)))

    # last two conversions of each held input
    ends = [(segment + 1) * CONVERSIONS * period + 0.5 * period for segment in range(HELD)]
    if time[-1] < ends[-1] - 0.01 * period:
        raise SystemExit(f"the record ends at {time[-1] * 1e9:.2f} ns, before the last held input")
    windows = [(end - 2 * period, end) for end in ends]
    kick = measure.worst_peak_to_peak(time, tap, windows)
    print(f"kick_mv = {1e3 * kick:.4f}")


if __name__ == "__main__":
    main()
