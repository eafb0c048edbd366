# ==============================================================================
# logic.py : encoder bench and reset test runs
# ==============================================================================
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"

BENCH_FIGURES = ["ramp_conversions", "ramp_codes", "range_conversions",
                 "single_bubble_conversions", "single_bubble_positions",
                 "beside_transition_conversions", "double_bubble_conversions",
                 "double_bubble_wrong", "reset_zero_checks", "reset_code_checks", "failures"]
RESET_FIGURES = ["held_samples", "running_samples", "unknown_in_reset",
                 "unknown_after_release", "unknown_outputs"]

# every code on the ramp and a bubble at every bit
BENCH_COVERAGE = {"ramp_codes": 16, "single_bubble_positions": 15}


class LogicError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------
def summary(text, names):
    """Counts printed as 'name = N', each name exactly once."""
    found = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match is None or match[1] not in names:
            raise LogicError(f"unexpected line: {line.strip()}")
        name, value = match[1], match[2]
        if name in found:
            raise LogicError(f"{name} printed twice")
        if not value.isdigit():
            raise LogicError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError("missing from the log: " + ", ".join(missing))
    return found


def check_bench(figures):
    short = [f"{name} {figures[name]} of {count}" for name, count in BENCH_COVERAGE.items()
             if figures[name] != count]
    empty = [name for name in BENCH_FIGURES
             if name.endswith(("conversions", "checks")) and figures[name] == 0]
    if short or empty:
        raise LogicError("bench fell short: " + ", ".join(short + [f"{name} 0" for name in empty]))


def check_reset(figures):
    if figures["held_samples"] == 0 or figures["running_samples"] < 32:
        raise LogicError(f"reset test sampled {figures['held_samples']} times in reset and "
                         f"{figures['running_samples']} after it, against at least 1 and 32")
    total = figures["unknown_in_reset"] + figures["unknown_after_release"]
    if figures["unknown_outputs"] != total:
        raise LogicError(f"unknown_outputs {figures['unknown_outputs']} is not the sum {total}")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, folder, log_name, timeout=600):
    if shutil.which(command[0]) is None:
        raise LogicError(f"{command[0]} is not on PATH")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise LogicError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, "
                         f"see {folder / log_name}")
    return result.stdout


def encoder_bench(root, folder):
    """Builds the bench from root's RTL in folder, runs it, returns log and figures."""
    root, folder = pathlib.Path(root), pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(folder / "obj", ignore_errors=True)

    # The model's real-valued delays draw ZERODLY warnings; they are never zero.
    sources = [root / "benches" / "logic" / "encoder_bench.sv", root / "model" / "haalo_model.sv",
               root / "rtl" / "haalo_encoder.sv"]
    run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-ZERODLY",
         "--top-module", "encoder_bench", "-Mdir", "obj", *map(str, sources)],
        folder, "verilator.log")
    log = run([str(folder / "obj" / "Vencoder_bench")], folder, "bench.log")
    figures = summary(log, BENCH_FIGURES)
    check_bench(figures)
    return log, figures


def reset_test(rtl, folder, bench=BENCHES / "reset_test.sv"):
    """Compiles the reset test on rtl's encoder in folder with Icarus, runs it."""
    rtl, folder = pathlib.Path(rtl), pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run(["iverilog", "-g2012", "-s", "reset_test", "-o", "reset_test.vvp",
         str(bench), str(rtl / "haalo_encoder.sv")], folder, "iverilog.log")
    log = run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log")
    figures = summary(log, RESET_FIGURES)
    check_reset(figures)
    return log, figures


def bench_lines(log):
    """The bench's own lines, without the simulator's closing report."""
    return [line for line in log.splitlines()
            if line.strip() and not line.startswith("- ") and "$finish" not in line]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m haalo.logic")
    parser.add_argument("bench", choices=["encoder", "reset"])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        parser.error("no run folder: give --out or run through signoff sim")
    try:
        if args.bench == "encoder":
            log, _ = encoder_bench(ROOT, pathlib.Path(args.out))
        else:
            log, _ = reset_test(ROOT / "rtl", pathlib.Path(args.out))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print("\n".join(bench_lines(log)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
