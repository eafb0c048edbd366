# ==============================================================================
# sine_post.py : bad codes of the sine bench
# ==============================================================================
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import measure  # noqa: E402

SAMPLES = 64
CYCLES = 31


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    threshold = float(os.environ["SIGNOFF_VDD"]) / 2
    record = measure.read_record(folder / "sine.txt", ["time", "clk", "d3", "d2", "d1", "d0"])
    codes, _, _ = measure.output_codes(record, threshold)
    if codes.size < SAMPLES:
        raise SystemExit(f"only {codes.size} codes in the record, {SAMPLES} needed")
    codes = codes[-SAMPLES:]
    amplitude, _, offset = measure.sine_fit(codes, CYCLES)
    (folder / "sine_codes.txt").write_text(" ".join(str(code) for code in codes) + "\n")
    print(f"fit_amplitude_codes = {amplitude:.4f}")
    print(f"fit_offset_codes = {offset:.4f}")
    print(f"bad_codes = {measure.bad_codes(codes, CYCLES)}")


if __name__ == "__main__":
    main()
