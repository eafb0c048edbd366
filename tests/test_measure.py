# ==============================================================================
# test_measure.py : measurement code on known codes
# ==============================================================================
import importlib.util
import math
import pathlib

import numpy as np
import pytest

from haalo import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def test_sndr_of_64_codes_matches_the_spectrum():
    codes = sine_codes(phase=0.7)
    codes[9] += 2
    spectrum = np.abs(np.fft.fft(codes)) ** 2
    signal = spectrum[31] + spectrum[33]
    noise = spectrum[1:].sum() - signal
    assert measure.sndr_db(codes, 31) == pytest.approx(10 * math.log10(signal / noise), abs=1e-9)


def test_sndr_falls_6_db_when_the_error_doubles():
    n = np.arange(64)
    clean = 7.5 + 7.5 * np.sin(2 * math.pi * 31 / 64 * n + 0.4)
    error = np.where(n % 5 == 0, 0.5, -0.125)
    error -= error.mean()
    first = measure.sndr_db(clean + error, 31)
    second = measure.sndr_db(clean + 2 * error, 31)
    assert first - second == pytest.approx(6.02, abs=0.05)


def test_sine_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.bad_codes(np.full(64, 16), 31)
    with pytest.raises(measure.MeasureError):
        measure.bad_codes([], 31)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(np.zeros(64), 40)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([1.0, float("nan")] * 16, 3)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db([], 31)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(["7"] * 63 + ["x"], 31)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.ones((2, 64)), 31)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(64, 7.0), 31)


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
# Tap bounce
# ------------------------------------------------------------------------------
PERIOD = 5e-9
STROBES = np.array([1.4e-9, 6.4e-9, 11.4e-9, 16.4e-9])


def tap_trace(strobe_mv, spike_mv):
    """1 V with a triangle of each given height at each strobe and one spike
    at 3 ns, each followed by a triangle of equal area and opposite sign, so
    the clocked mean stays 1 V. Vertices lie on the grid, so the areas are exact."""
    time = np.round(np.arange(0, 20e-9 + 1e-13, 10e-12), 14)
    tap = np.ones(time.size)

    def triangle(centre, half_width, height):
        tap[:] += height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)

    for strobe, height in zip(STROBES, strobe_mv):
        triangle(strobe, 0.1e-9, 1e-3 * height)
        triangle(strobe + 1.5e-9, 0.1e-9, -1e-3 * height)
    triangle(3.0e-9, 0.1e-9, 1e-3 * spike_mv)
    triangle(3.5e-9, 0.15e-9, -1e-3 * spike_mv * 2 / 3)
    return time, tap


def test_clocked_mean_of_a_duty_cycle():
    time = np.linspace(0, 4 * PERIOD, 4001)
    pulse = np.where(np.mod(time, PERIOD) < 0.3 * PERIOD, 1.0, 0.0)
    assert measure.clocked_mean(time, pulse, 0, 4 * PERIOD) == pytest.approx(0.3, abs=2e-3)
    ramp = 2 * time / PERIOD
    assert measure.clocked_mean(time, ramp, PERIOD, 3 * PERIOD) == pytest.approx(4.0)


def test_tap_bounce_known_answer():
    time, tap = tap_trace([2, -5, 1, 3], 9)
    mean, bounce, at_strobe = measure.tap_bounce(time, tap, STROBES, 0, 20e-9)
    assert mean == pytest.approx(1.0, abs=1e-9)
    assert bounce == pytest.approx(9e-3, abs=1e-9)
    assert at_strobe == pytest.approx(5e-3, abs=1e-9)


def test_tap_bounce_measures_from_the_time_average():
    time = np.round(np.arange(0, 20e-9 + 1e-13, 10e-12), 14)
    tap = np.where(np.mod(time, PERIOD) < 0.3 * PERIOD, 1.010, 1.0)
    mean, bounce, at_strobe = measure.tap_bounce(time, tap, STROBES - 0.4e-9, 0, 20e-9)
    assert mean == pytest.approx(1.003, abs=2e-5)
    assert bounce == pytest.approx(7e-3, abs=2e-5)
    assert at_strobe == pytest.approx(7e-3, abs=2e-5)


def test_tap_bounce_worst_in_either_order_and_sign():
    for strobe_mv, spike_mv in (([5, -2, 1, 3], -9), ([-2, 1, 3, 5], 9), ([2, -1, -3, -5], -9)):
        time, tap = tap_trace(strobe_mv, spike_mv)
        _, bounce, at_strobe = measure.tap_bounce(time, tap, STROBES, 0, 20e-9)
        assert bounce == pytest.approx(9e-3, abs=1e-9)
        assert at_strobe == pytest.approx(5e-3, abs=1e-9)


def test_tap_bounce_reads_the_strobe_not_its_neighbour():
    time, tap = tap_trace([2, -5, 1, 3], 9)
    _, _, late = measure.tap_bounce(time, tap, STROBES + 0.2e-9, 0, 20e-9)
    assert late == pytest.approx(0, abs=1e-9)


def test_tap_bounce_rejects_bad_input():
    time, tap = tap_trace([2, -5, 1, 3], 9)
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, tap, [], 0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, tap, STROBES, 2e-9, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, tap, STROBES, 0, 25e-9)
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, tap[:-1], STROBES, 0, 20e-9)
    broken = tap.copy()
    broken[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, broken, STROBES, 0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.tap_bounce(time, ["1.0"] * (time.size - 1) + ["x"], STROBES, 0, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.clocked_mean(time, tap, 5e-9, 5e-9)


def test_strobes_after_each_fall():
    falls = [5e-9, 10e-9, 15e-9]
    rises = [2.5e-9, 7.5e-9, 12.5e-9, 17.5e-9]
    strobes = measure.strobes_after(falls, rises, [0.4e-9, 5.4e-9, 10.4e-9, 15.4e-9])
    assert np.allclose(strobes, [5.4e-9, 10.4e-9, 15.4e-9])


def test_strobes_after_rejects_a_missing_or_doubled_strobe():
    falls = [5e-9, 10e-9]
    rises = [2.5e-9, 7.5e-9, 12.5e-9]
    with pytest.raises(measure.MeasureError):
        measure.strobes_after(falls, rises, [5.4e-9])
    with pytest.raises(measure.MeasureError):
        measure.strobes_after(falls, rises, [5.4e-9, 6.0e-9, 10.4e-9])
    with pytest.raises(measure.MeasureError):
        measure.strobes_after(falls, [2.5e-9, 7.5e-9], [5.4e-9, 10.4e-9])
    with pytest.raises(measure.MeasureError):
        measure.strobes_after([], rises, [5.4e-9])


def test_clock_edges_tell_rises_from_falls():
    time = np.arange(0, 10e-9, 10e-12)
    phi2 = np.where((time > 1.0e-9) & (time < 3.0e-9), 1.8, 0.0)
    assert np.allclose(measure.clock_edges(time, phi2, 0.9, rising=True), [1.005e-9], atol=1e-12)
    assert np.allclose(measure.clock_edges(time, phi2, 0.9, rising=False), [2.995e-9], atol=1e-12)


def test_largest_drop_takes_the_worst_start_in_either_order():
    time = np.arange(0, 20, 1.0)
    values = np.ones_like(time)
    values[3] = 0.9
    values[13] = 0.6
    assert measure.largest_drop(time, values, [2, 12], 4) == pytest.approx(0.4)
    assert measure.largest_drop(time, values, [12, 2], 4) == pytest.approx(0.4)
    values[3], values[13] = 0.6, 0.9
    assert measure.largest_drop(time, values, [2, 12], 4) == pytest.approx(0.4)


def test_largest_drop_is_measured_from_the_start_not_from_zero():
    time = np.arange(0, 10, 1.0)
    values = np.full_like(time, 2.0)
    values[5] = 1.5
    assert measure.largest_drop(time, values, [4], 3) == pytest.approx(0.5)


def test_largest_drop_ignores_rises_and_later_dips():
    time = np.arange(0, 20, 1.0)
    values = np.ones_like(time)
    values[4] = 1.5
    values[9] = 0.2
    assert measure.largest_drop(time, values, [2], 4) == 0.0


def test_largest_drop_rejects_missing_input():
    time = np.arange(0, 10, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_drop(time, time, [8], 4)
    with pytest.raises(measure.MeasureError):
        measure.largest_drop(time, time, [], 2)
    with pytest.raises(measure.MeasureError):
        measure.largest_drop(time, time[:-1], [2], 2)


def test_terminal_stress_finds_the_worst_pair_in_either_order():
    time = np.arange(0, 4, 1.0)
    nodes = {"a": np.array([0.0, 1.0, 2.0, 0.0]),
             "b": np.array([0.0, 0.0, 0.0, 0.0]),
             "c": np.array([0.0, -1.5, 0.0, 0.0])}
    devices = {"m1": ["a", "b"], "m2": ["b", "c", "a"]}
    assert measure.terminal_stress(time, nodes, devices, 0.0) == (2.5, "m2", "c", "a", 1.0)
    devices = {"m2": ["a", "c", "b"], "m1": ["b", "a"]}
    assert measure.terminal_stress(time, nodes, devices, 0.0) == (2.5, "m2", "a", "c", 1.0)


def test_terminal_stress_counts_only_time_after_start():
    time = np.arange(0, 4, 1.0)
    nodes = {"a": np.array([3.0, 1.0, 1.5, 0.0]), "b": np.zeros(4)}
    assert measure.terminal_stress(time, nodes, {"m1": ["a", "b"]}, 1.0)[0] == 1.5


def test_terminal_stress_rejects_a_missing_node():
    time = np.arange(0, 4, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(time, {"a": time}, {"m1": ["a", "b"]}, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(time, {"a": time}, {}, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.terminal_stress(time, {"a": time, "b": time}, {"m1": ["a", "b"]}, 9.0)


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


# ------------------------------------------------------------------------------
# Bench scripts on written records
# ------------------------------------------------------------------------------
VDD = 1.8


def bench_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def converter_record(codes, periods, step=10e-12):
    """CLK falling at whole periods, and D holding the code sampled at fall
    j - 2 between falls j and j + 1, as the encoder registers it."""
    time = np.round(np.arange(0, periods * PERIOD + step / 2, step), 14)
    phase = time / PERIOD
    columns = {"time": time, "clk": np.where(np.mod(phase, 1) >= 0.5, VDD, 0.0)}
    fall = np.floor(phase)
    sampled = (fall - 2).astype(int)
    value = np.where((sampled >= 1) & (sampled <= len(codes)),
                     np.asarray(list(codes) + [0])[np.clip(sampled - 1, 0, len(codes))], 0)
    for bit, name in zip((3, 2, 1, 0), ("d3", "d2", "d1", "d0")):
        columns[name] = VDD * ((value >> bit) & 1)
    return columns


def write_record(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_sine_script_reads_bounce_at_the_phi2_rise(tmp_path, capsys):
    n = np.arange(1, 67)
    codes = np.clip(np.floor(8 + 8 * np.sin(2 * math.pi * 31 / 64 * n + 0.3)), 0, 15).astype(int)
    record = converter_record(codes, 68)
    time = record["time"]
    phase = np.mod(time / PERIOD, 1)
    record["xhaalo.phi2"] = np.where((phase >= 0.08) & (phase < 0.5), VDD, 0.0)
    tap = np.ones(time.size)

    def pulse(centre, half_width, height):
        return height * np.clip((half_width - np.abs(time - centre)) / 0.05e-9, 0, 1)

    # a pulse at every PHI2 rise and its opposite 1.5 ns later, and one spike
    # pair of equal area, so the clocked mean stays 1 V
    for fall in range(1, 68):
        height = 3e-3 if fall % 7 else -6e-3
        tap += pulse((fall + 0.08) * PERIOD, 0.1e-9, height)
        tap -= pulse((fall + 0.08) * PERIOD + 1.5e-9, 0.1e-9, height)
    tap += pulse(43.0e-9, 0.1e-9, 9e-3)
    tap -= pulse(44.0e-9, 0.1375e-9, 6e-3)
    record["xhaalo.tap8"] = tap
    write_record(tmp_path / "sine.txt", record)

    bench_script("sine_post").measure_sine(tmp_path, VDD / 2)
    values = figures(capsys.readouterr().out)
    assert values["bad_codes"] == 0
    assert values["sndr_db"] == pytest.approx(measure.sndr_db(codes[-64:], 31), abs=1e-3)
    assert values["bounce_strobe_mv"] == pytest.approx(6.0, abs=0.02)
    assert values["bounce_mv"] == pytest.approx(9.0, abs=0.02)
    assert values["tap8_mean_mv"] == pytest.approx(1000.0, abs=0.01)


def test_sine_script_fails_without_strobes(tmp_path):
    n = np.arange(1, 67)
    codes = np.clip(np.floor(8 + 8 * np.sin(2 * math.pi * 31 / 64 * n)), 0, 15).astype(int)
    record = converter_record(codes, 68)
    record["xhaalo.phi2"] = np.zeros(record["time"].size)
    record["xhaalo.tap8"] = np.ones(record["time"].size)
    write_record(tmp_path / "sine.txt", record)
    with pytest.raises(measure.MeasureError):
        bench_script("sine_post").measure_sine(tmp_path, VDD / 2)


def wakeup_record(codes, periods):
    record = converter_record(codes, periods)
    record["pd"] = np.where(record["time"] < 50e-9, VDD, 0.0)
    record["xhaalo.vbn"] = np.full(record["time"].size, 0.7)
    return record


def test_wakeup_script_times_the_first_held_code(tmp_path, capsys):
    codes = [0] * 13 + [13, 14, 15] + [14] * 10
    write_record(tmp_path / "wakeup.txt", wakeup_record(codes, 29.1))
    bench_script("wakeup_post").measure_wakeup(tmp_path, VDD / 2)
    values = figures(capsys.readouterr().out)
    # the first of the last ten codes was sampled at fall 17, read 2.9 periods later
    assert values["wake_ns"] == pytest.approx((17 + 2.9) * 5 - 50, abs=0.05)
    assert values["settled_error_codes"] == 0


def test_wakeup_script_fails_a_run_stopped_early(tmp_path):
    codes = [0] * 13 + [14] * 6
    write_record(tmp_path / "wakeup.txt", wakeup_record(codes, 22.1))
    with pytest.raises(measure.MeasureError):
        bench_script("wakeup_post").measure_wakeup(tmp_path, VDD / 2)


def test_wakeup_script_takes_a_late_wake_at_the_latest_end(tmp_path, capsys):
    codes = [0] * 36 + [14] * 3
    write_record(tmp_path / "wakeup.txt", wakeup_record(codes, 42))
    bench_script("wakeup_post").measure_wakeup(tmp_path, VDD / 2)
    values = figures(capsys.readouterr().out)
    assert values["wake_ns"] == pytest.approx((37 + 2.9) * 5 - 50, abs=0.05)
