# ==============================================================================
# test_logic.py : encoder bench logs and the Icarus reset test
# ==============================================================================
import pathlib
import shutil
import subprocess

import pytest

from haalo import logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BENCH_LOG = """\
double bubble on code 3 at bits 1 and 2: encoder gives 0, not counted, since three-input majority gates cannot correct two bubbles within three bits
miss: ramp, conversion 24, vin 0.9414 V, bubbles 000000000000000, model encoder: D 5, expected 6
ramp_conversions = 64
ramp_codes = 16
range_conversions = 8
single_bubble_conversions = 182
single_bubble_positions = 15
beside_transition_conversions = 28
double_bubble_conversions = 50
double_bubble_wrong = 47
reset_zero_checks = 6
reset_code_checks = 11
failures = 1
- Verilator: $finish at 2us; walltime 0.061 s; speed 28.673 us/s
"""


def without(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------
def test_bench_log_gives_every_count():
    figures = logic.summary(BENCH_LOG, logic.BENCH_FIGURES)
    assert figures["failures"] == 1
    assert figures["single_bubble_conversions"] == 182
    assert figures["double_bubble_wrong"] == 47
    logic.check_bench(figures)


@pytest.mark.parametrize("name", ["failures", "ramp_codes", "reset_zero_checks"])
def test_missing_line_fails(name):
    with pytest.raises(logic.LogicError, match=name):
        logic.summary(without(BENCH_LOG, name), logic.BENCH_FIGURES)


@pytest.mark.parametrize("line", ["failures = 1.5", "failures = -1", "failures = x",
                                  "failure = 0", "failures = 0 codes"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.summary(without(BENCH_LOG, "failures") + "\n" + line, logic.BENCH_FIGURES)


def test_line_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.summary(BENCH_LOG + "failures = 0\n", logic.BENCH_FIGURES)


@pytest.mark.parametrize("name, value", [("ramp_codes", 15), ("single_bubble_positions", 14),
                                         ("range_conversions", 0), ("reset_zero_checks", 0)])
def test_short_bench_fails(name, value):
    figures = logic.summary(BENCH_LOG, logic.BENCH_FIGURES)
    figures[name] = value
    with pytest.raises(logic.LogicError, match=name):
        logic.check_bench(figures)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
RESET_LOG = """\
held_samples = 17
running_samples = 36
unknown_in_reset = 40
unknown_after_release = 0
unknown_outputs = 40
"""


def test_reset_log_sum_must_hold():
    figures = logic.summary(RESET_LOG, logic.RESET_FIGURES)
    logic.check_reset(figures)
    figures["unknown_outputs"] = 20
    with pytest.raises(logic.LogicError, match="sum"):
        logic.check_reset(figures)


def test_reset_log_without_samples_fails():
    figures = logic.summary(RESET_LOG, logic.RESET_FIGURES)
    figures["held_samples"] = 0
    with pytest.raises(logic.LogicError, match="sampled"):
        logic.check_reset(figures)


def copy_rtl(tmp_path, patch=None):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    if patch is not None:
        subprocess.run(["git", "apply", str(patch)], cwd=tmp_path, check=True)
    return tmp_path / "rtl"


def test_reset_test_passes_clean_encoder(tmp_path):
    _, figures = logic.reset_test(copy_rtl(tmp_path), tmp_path / "run")
    assert figures["unknown_outputs"] == 0
    assert figures["held_samples"] == 17
    assert figures["running_samples"] == 36


# The stopped clock leaves D without its reset unknown for ten samples of
# four bits, up to the first CLK fall.
def test_reset_test_counts_output_register_without_reset(tmp_path):
    rtl = copy_rtl(tmp_path, CASES / "encoder_no_reset.patch")
    assert "negedge rst_n) begin\n        if (!rst_n) d" not in (rtl / "haalo_encoder.sv").read_text()
    _, figures = logic.reset_test(rtl, tmp_path / "run")
    assert figures["unknown_in_reset"] == 40
    assert figures["unknown_after_release"] == 0
    assert figures["unknown_outputs"] == 40
