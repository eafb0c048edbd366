# ==============================================================================
# model.py : block runs, then the converter model on a sine
# ==============================================================================
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np

from haalo import blocks, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "haalo_model.sv", ROOT / "rtl" / "haalo_encoder.sv",
           ROOT / "benches" / "model" / "model_sine.sv"]

# records: the long sine of the sndr row, and the sine bench's own 64 codes
LONG   = (1024, 497)
RECORD = (64, 31)

# parameters handed to the model, in its own names
MODEL_KEYS = ["hold_ps", "track_ps", "release_ps", "strobe_ps", "tau_track_ps", "start_share",
              "dip", "tau_pre_ps", "gain", "pedestal", "curvature", "bounce_mid", "noise", "seed"]


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
def block_runs(folder, vdd):
    """Bank, front end and preamplifier decks at this corner and sample."""
    # one after another, as the sign-off run gives each bench run one core
    decks = {"bank": blocks.bank_deck(), "front": blocks.front_deck(),
             "preamp": blocks.preamp_deck()}
    logs = {name: spice.run(deck, folder / name) for name, deck in decks.items()}

    parameters = {}
    parameters.update(blocks.front_end(folder / "front", vdd))
    parameters.update(blocks.preamp(logs["preamp"]))
    levels = blocks.thresholds(folder / "bank", vdd)
    for tap, level in levels.items():
        parameters[f"threshold_{tap}"] = level
    return parameters


def write_parameters(parameters, path, seed):
    lines = [f"{name} {parameters[name]:.9g}" for name in MODEL_KEYS if name != "seed"]
    lines.append(f"seed {seed}")
    lines += [f"threshold_{tap} {parameters[f'threshold_{tap}']:.9g}" for tap in blocks.TAPS]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def compile_model(folder, sources, top):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("iverilog and vvp must be on PATH")
    image = folder / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)]
                            + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_model(image, folder, arguments):
    result = subprocess.run(["vvp", "-n", str(image)] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log.upper() or "error" in log.lower():
        raise ModelError(f"the model failed:\n{log}")
    return log


def read_codes(path, count):
    try:
        codes = np.loadtxt(path, dtype=int, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"unreadable codes in {path}: {error}") from error
    if codes.shape != (count, 1):
        raise ModelError(f"{path} holds {codes.shape[0]} lines of {codes.shape[1]} numbers, "
                         f"{count} lines of one code expected")
    codes = codes[:, 0]
    if codes.min() < 0 or codes.max() > 15:
        raise ModelError(f"{path} holds codes from {codes.min()} to {codes.max()}, 0 to 15 "
                         "expected")
    return codes


def sine(image, folder, parameters_path, delay_ps, record, name):
    samples, cycles = record
    out = folder / name
    run_model(image, folder, [f"+params={parameters_path}", f"+samples={samples}",
                              f"+cycles={cycles}", f"+delay_ps={delay_ps:.3f}", f"+out={out}"])
    codes = read_codes(out, samples)
    return measure.sndr_db(codes, cycles)


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def main():
    folder = pathlib.Path(spice.setting("DIR"))
    vdd = float(spice.setting("VDD"))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    parameters = block_runs(folder, vdd)
    parameters_path = folder / "model_parameters.txt"
    write_parameters(parameters, parameters_path, seed)

    image = compile_model(folder, SOURCES, "model_sine")
    long_sndr = sine(image, folder, parameters_path, parameters["clock_delay_ps"], LONG,
                     "model_sine.txt")
    record_sndr = sine(image, folder, parameters_path, parameters["clock_delay_ps"], RECORD,
                       "model_record.txt")

    for name in ["hold_ps", "release_ps", "strobe_ps", "track_ps", "clock_delay_ps",
                 "tau_track_ps", "tau_pre_ps", "gain_dc"]:
        print(f"{name} = {parameters[name]:.4f}")
    print(f"track_start_share = {parameters['start_share']:.4f}")
    print(f"track_dip_mv = {parameters['dip'] * 1e3:.3f}")
    print(f"hold_gain = {parameters['gain']:.5f}")
    print(f"hold_offset_mv = {parameters['pedestal'] * 1e3:.4f}")
    for index, step in enumerate(parameters["hold_steps_mv"], start=1):
        print(f"hold_step_{index}_mv = {step:.4f}")
    print(f"bounce_tap8_mv_per_v = {parameters['bounce_mid'] * 1e3:.4f}")
    print(f"noise_estimate_mv = {parameters['noise'] * 1e3:.4f}")
    for tap in blocks.TAPS:
        offset = parameters[f"threshold_{tap}"] - blocks.center(tap)
        print(f"threshold_{tap}_mv = {offset * 1e3:.4f}")
    print(f"sndr_record_db = {record_sndr:.3f}")
    print(f"sndr_db = {long_sndr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
