# ==============================================================================
# test_measure.py : measurement code on known codes
# ==============================================================================
import math
import pathlib

import numpy as np
import pytest

from haalo import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = 0.5 / 16


def ramp_inputs():
    return 0.75 + (np.arange(-8, 136) + 0.5) * LSB / 8


def ideal_codes(inputs, levels=None):
    if levels is None:
        levels = 0.75 + np.arange(1, 16) * LSB
    return np.searchsorted(levels, inputs, side="right")


def ideal_levels():
    return 0.75 + np.arange(1, 16) * LSB


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
def test_ideal_quantizer_has_eight_points_a_code_and_no_dnl():
    inputs = ramp_inputs()
    codes = ideal_codes(inputs)
    counts = np.bincount(codes, minlength=16)
    assert list(counts[1:15]) == [8] * 14
    assert measure.missing_codes(inputs, codes) == 0
    assert measure.dnl_max(inputs, codes) == 0


def test_transition_levels_are_first_points_reaching_each_code():
    inputs = ramp_inputs()
    levels = measure.transition_levels(inputs, ideal_codes(inputs))
    assert np.allclose(levels, ideal_levels() + LSB / 16)


def test_transition_moved_by_1_9_mv_reads_zero():
    inputs = ramp_inputs()
    levels = ideal_levels()
    levels[6] += 1.9e-3
    assert measure.dnl_max(inputs, ideal_codes(inputs, levels)) == 0


def test_transition_moved_by_2_0_mv_reads_one_eighth():
    inputs = ramp_inputs()
    levels = ideal_levels()
    levels[6] += 2.0e-3
    dnl = measure.dnl(inputs, ideal_codes(inputs, levels))
    assert max(abs(dnl)) == pytest.approx(0.125, abs=0.002)
    # level 7 late: code 6 wider, code 7 narrower
    assert dnl[5] > 0 > dnl[6]


def test_dnl_worst_found_in_either_order():
    inputs = ramp_inputs()
    wide_first = ideal_levels()
    wide_first[3] += 6.0e-3
    wide_first[10] -= 2.0e-3
    narrow_first = ideal_levels()
    narrow_first[3] -= 2.0e-3
    narrow_first[10] += 6.0e-3
    first = measure.dnl_max(inputs, ideal_codes(inputs, wide_first))
    second = measure.dnl_max(inputs, ideal_codes(inputs, narrow_first))
    assert first == pytest.approx(second)
    assert first == pytest.approx(0.25, abs=0.01)


def test_swapped_codes_read_one_missing_code():
    inputs = np.array([1.0, 1.1, 1.2, 1.3])
    codes = np.array([12, 14, 13, 15])
    levels = measure.transition_levels(inputs, codes)
    assert levels[12] == levels[13] == 1.1
    full_inputs = ramp_inputs()
    full_codes = ideal_codes(full_inputs)
    at_12 = np.nonzero(full_codes == 12)[0][0]
    full_codes[at_12:at_12 + 8] = 13
    full_codes[at_12 + 8:at_12 + 16] = 12
    assert measure.missing_codes(full_inputs, full_codes) == 1


def test_halved_lsb_is_not_read_as_ideal():
    inputs = ramp_inputs()
    codes = np.minimum(ideal_codes(inputs) * 2, 15)
    assert measure.missing_codes(inputs, codes) > 0


def test_ramp_rejects_bad_input():
    inputs = ramp_inputs()
    codes = ideal_codes(inputs)
    with pytest.raises(measure.MeasureError):
        measure.dnl(inputs[:-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.dnl(inputs[::-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.dnl(inputs, codes + 0.5)
    with pytest.raises(measure.MeasureError):
        measure.dnl(inputs, np.minimum(codes, 9))
    with pytest.raises(measure.MeasureError):
        measure.dnl([], [])


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------
def sine_codes(amplitude=8.0, offset=8.0, phase=0.3, count=64, cycles=31):
    n = np.arange(count)
    x = offset + amplitude * np.sin(2 * math.pi * cycles / count * n + phase)
    return np.clip(np.floor(x), 0, 15).astype(int)


def test_full_scale_sine_fits_eight_codes_at_mid_scale():
    amplitude, _, offset = measure.sine_fit(sine_codes(), 31)
    assert amplitude == pytest.approx(8.0, abs=0.3)
    assert offset == pytest.approx(7.5, abs=0.1)
    assert measure.bad_codes(sine_codes(), 31) == 0


def test_sine_fit_sign_and_phase():
    n = np.arange(64)
    codes = 7.5 + 4 * np.cos(2 * math.pi * 31 / 64 * n + 1.0)
    amplitude, phase, _ = measure.sine_fit(codes, 31)
    assert amplitude == pytest.approx(4.0)
    assert phase == pytest.approx(1.0)
    _, inverted, _ = measure.sine_fit(-codes, 31)
    assert abs(math.remainder(inverted - 1.0, 2 * math.pi)) == pytest.approx(math.pi)


def test_stuck_output_counts_every_sample():
    assert measure.bad_codes(np.full(64, 7), 31) == 64


def test_half_scale_output_counts_every_sample():
    assert measure.bad_codes(sine_codes(amplitude=4.0), 31) == 64


def test_offset_output_counts_every_sample():
    assert measure.bad_codes(sine_codes(offset=9.0), 31) == 64


def test_two_wrong_codes_are_counted():
    codes = sine_codes()
    codes[5] = np.clip(codes[5] + 3, 0, 15) if codes[5] < 12 else codes[5] - 3
    codes[40] = np.clip(codes[40] + 3, 0, 15) if codes[40] < 12 else codes[40] - 3
    assert measure.bad_codes(codes, 31) == 2


def test_sndr_of_ideal_quantizer():
    n = np.arange(1024)
    x = 8 * np.sin(2 * math.pi * 511 / 1024 * n + 0.2) + 8
    codes = np.clip(np.floor(x), 0, 15)
    assert measure.sndr_db(codes, 511) == pytest.approx(25.8, abs=0.6)


def test_sndr_tracks_noise_power():
    rng = np.random.default_rng(1)
    n = np.arange(4096)
    clean = np.sin(2 * math.pi * 1021 / 4096 * n)
    noisy = clean + rng.normal(0, 0.01, n.size)
    noisier = clean + rng.normal(0, 0.02, n.size)
    assert measure.sndr_db(noisy, 1021) == pytest.approx(37.0, abs=0.2)
    assert measure.sndr_db(noisy, 1021) - measure.sndr_db(noisier, 1021) == pytest.approx(6.0, abs=0.3)


def test_sine_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.bad_codes(np.full(64, 16), 31)
    with pytest.raises(measure.MeasureError):
        measure.bad_codes([], 31)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(np.zeros(64), 40)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([1.0, float("nan")] * 16, 3)


# ------------------------------------------------------------------------------
# Held inputs
# ------------------------------------------------------------------------------
def test_settled_at_finds_the_run_of_the_expected_code():
    assert measure.settled_at([0, 0, 13, 14, 14, 14], 14) == 3
    assert measure.settled_at([14, 13, 14, 14], 14) == 2
    assert measure.settled_at([14, 14, 14, 14], 14) == 0
    assert measure.settled_at([14, 14, 13, 13], 13) == 2


def test_settled_at_fails_a_record_that_ends_on_another_code():
    with pytest.raises(measure.MeasureError):
        measure.settled_at([0, 14, 14, 13], 14)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([13, 13, 13, 13], 14)


def test_settled_at_rejects_garbled_codes():
    with pytest.raises(measure.MeasureError):
        measure.settled_at([], 14)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([3, 17], 14)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([14, 14.5, 14], 14)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([14, float("nan"), 14], 14)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([14, 14], 16)
    with pytest.raises(measure.MeasureError):
        measure.settled_at([14, 14], 14.5)


def test_worst_peak_to_peak_in_either_order():
    time = np.arange(0, 20, 1.0)
    small_first = np.where(time < 10, np.where(time % 2 == 0, 1.0, -1.0), np.where(time % 2 == 0, 3.0, -3.0))
    large_first = small_first[::-1]
    windows = [(0, 10), (10, 20)]
    assert measure.worst_peak_to_peak(time, small_first, windows) == 6.0
    assert measure.worst_peak_to_peak(time, large_first, windows) == 6.0


def test_worst_peak_to_peak_rejects_empty_windows():
    time = np.arange(0, 10, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_peak_to_peak(time, time, [(20, 30)])
    with pytest.raises(measure.MeasureError):
        measure.worst_peak_to_peak(time, time, [])


# ------------------------------------------------------------------------------
# Bench records
# ------------------------------------------------------------------------------
def test_record_codes_follow_the_pipeline():
    table = measure.read_record(CASES / "encoder_record.txt",
                                ["time", "clk", "d3", "d2", "d1", "d0"])
    codes, sampled, read = measure.output_codes(table, 0.9)
    assert list(codes) == [3, 5, 9, 12]
    assert np.allclose(sampled, [5e-9, 10e-9, 15e-9, 20e-9], atol=0.1e-9)
    assert np.all(read > sampled + 10e-9)


def test_missing_or_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "no_such_record.txt", ["time"])
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "garbled_record.txt", ["time", "clk"])
    with pytest.raises(measure.MeasureError):
        measure.read_record(CASES / "encoder_record.txt", ["time", "q7"])
