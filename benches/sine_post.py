# ==============================================================================
# sine_post.py : bad codes, SNDR and tap 8 bounce of the sine bench
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

SAMPLES = 64
CYCLES = 31
COLUMNS = ["time", "clk", "d3", "d2", "d1", "d0", "xhaalo.tap8", "xhaalo.phi2"]


def tap_window(record, sampled, threshold):
    """PHI2 rise of each sampled conversion, and the whole clock periods from the
    CLK rise before the first conversion to the one after the last."""
    time = record["time"]
    rises = measure.clock_edges(time, record["clk"], threshold, rising=True)
    before, after = rises[rises < sampled[0]], rises[rises > sampled[-1]]
    if before.size == 0 or after.size == 0:
        raise measure.MeasureError("the record does not hold whole periods around the codes")
    phi2 = measure.clock_edges(time, record["xhaalo.phi2"], threshold, rising=True)
    return measure.strobes_after(sampled, rises, phi2), before[-1], after[0]


def measure_sine(folder, threshold):
    record = measure.read_record(folder / "sine.txt", COLUMNS)

    # codes
    codes, sampled, _ = measure.output_codes(record, threshold)
    if codes.size < SAMPLES:
        raise measure.MeasureError(f"only {codes.size} codes in the record, {SAMPLES} needed")
    codes, sampled = codes[-SAMPLES:], sampled[-SAMPLES:]
    amplitude, _, offset = measure.sine_fit(codes, CYCLES)
    bad = measure.bad_codes(codes, CYCLES)
    sndr = measure.sndr_db(codes, CYCLES)
    (folder / "sine_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")

    # tap 8 over the same conversions
    strobes, start, stop = tap_window(record, sampled, threshold)
    mean, bounce, at_strobe = measure.tap_bounce(record["time"], record["xhaalo.tap8"],
                                                 strobes, start, stop)

    print(f"fit_amplitude_codes = {amplitude:.4f}")
    print(f"fit_offset_codes = {offset:.4f}")
    print(f"bad_codes = {bad}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"tap8_mean_mv = {1e3 * mean:.4f}")
    print(f"bounce_mv = {1e3 * bounce:.4f}")
    print(f"bounce_strobe_mv = {1e3 * at_strobe:.4f}")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        measure_sine(folder, threshold)
    except measure.MeasureError as error:
        raise SystemExit(f"sine_post: {error}")


if __name__ == "__main__":
    main()
