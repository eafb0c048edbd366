# ==============================================================================
# kickback_post.py : tap 8 kickback and bounce figures
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

HELD = 5
CONVERSIONS = 4
SINE_START = 20.5


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    record = measure.read_record(folder / "kickback.txt",
                                 ["time", "clk", "xhaalo.tap8", "xhaalo.phi2"])
    time, tap = record["time"], record["xhaalo.tap8"]
    rises = measure.clock_edges(time, record["clk"], threshold, rising=True)
    period = float(np.median(np.diff(rises)))

    # held inputs, last two conversions of each
    ends = [(segment + 1) * CONVERSIONS * period + 0.5 * period for segment in range(HELD)]
    windows = [(end - 2 * period, end) for end in ends]
    kick = measure.worst_peak_to_peak(time, tap, windows)
    quiet = float(np.median([np.median(tap[(time >= start) & (time < stop)])
                             for start, stop in windows]))

    # full-scale sine
    sine = time >= (SINE_START + 1) * period
    if not np.any(sine):
        raise SystemExit("the sine is missing from the record")
    strobes = measure.clock_edges(time, record["xhaalo.phi2"], threshold, rising=True)
    strobes = strobes[strobes >= (SINE_START + 1) * period]
    if strobes.size == 0:
        raise SystemExit("no PHI2 edge during the sine")
    at_strobe = measure.sample_at(time, tap, strobes)

    print(f"kick_mv = {1e3 * kick:.4f}")
    print(f"bounce_mv = {1e3 * np.max(np.abs(tap[sine] - quiet)):.4f}")
    print(f"bounce_strobe_mv = {1e3 * np.max(np.abs(at_strobe - quiet)):.4f}")


if __name__ == "__main__":
    main()
