# ==============================================================================
# test_model.py : model parameters from synthetic block records
# ==============================================================================
import math
import pathlib
import re

import numpy as np
import pytest

from haalo import blocks, measure, model, model_check

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.8
LSB = blocks.LSB
PS = 1e-12


def write_record(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


def edge(at, rising, ramp=30 * PS, fraction=0.5):
    """Two vertices of a logic edge that crosses fraction * VDD at at."""
    if rising:
        start = at - fraction * ramp
        return [(start, 0.0), (start + ramp, VDD)]
    start = at - (1 - fraction) * ramp
    return [(start, VDD), (start + ramp, 0.0)]


def logic(time, edges):
    vertices = sorted(vertex for pair in edges for vertex in pair)
    times, values = zip(*vertices)
    return np.interp(time, times, values)


# ------------------------------------------------------------------------------
# Comparator bank
# ------------------------------------------------------------------------------
def bank_record(folder, offsets, direction=1):
    """Fifteen comparators flipping offsets[tap] from their taps, bisected as in
    the bank deck. A direction of -1 turns the search current round and 0 stops it."""
    reads = [blocks.FIRST + n * blocks.PERIOD + blocks.READ for n in range(blocks.DECISIONS)]
    time = np.arange(0, round((reads[-1] + 50 * PS) / (10 * PS)) + 1) * 10 * PS
    clock = [edge(blocks.FIRST + n * blocks.PERIOD, False) for n in range(blocks.DECISIONS)]
    clock += [edge(blocks.FIRST + (n + 0.5) * blocks.PERIOD, True) for n in range(blocks.DECISIONS)]
    columns = {"time": time, "clk": logic(time, clock)}

    for tap in blocks.TAPS:
        flip = blocks.center(tap) + offsets[tap]
        x, q = 0.0, 0.0
        x_points, q_points = [(0.0, 0.0)], [(0.0, 0.0)]
        for n, read in enumerate(reads):
            decided = blocks.FIRST + n * blocks.PERIOD + 0.4e-9
            high = blocks.center(tap) + x > flip
            q_points += [(decided, q), (decided + 20 * PS, VDD if high else 0.0)]
            q = VDD if high else 0.0
            if n < blocks.DECISIONS - 1:
                move = direction * (-1 if high else 1) * blocks.SPAN / 2 ** (n + 1)
                x_points += [(read + 20 * PS, x), (read + 20 * PS + blocks.WINDOW + blocks.RAMP, x + move)]
                x += move
        columns[f"q{tap}"] = np.interp(time, *zip(*q_points))
        columns[f"x{tap}"] = np.interp(time, *zip(*x_points))

    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / "bank.txt", columns)
    return columns


def spread():
    return {tap: (tap - 8) * 2.6e-3 + 0.37e-3 for tap in blocks.TAPS}


def test_thresholds_known_answer(tmp_path):
    offsets = spread()
    bank_record(tmp_path, offsets)
    levels = blocks.thresholds(tmp_path, VDD)
    assert sorted(levels) == list(blocks.TAPS)
    for tap in blocks.TAPS:
        assert levels[tap] == pytest.approx(blocks.center(tap) + offsets[tap],
                                            abs=blocks.SPAN / 2 ** blocks.DECISIONS)


def test_thresholds_keep_the_sign_of_the_flip_level(tmp_path):
    offsets = spread()
    bank_record(tmp_path / "plus", offsets)
    bank_record(tmp_path / "minus", {tap: -offset for tap, offset in offsets.items()})
    plus = blocks.thresholds(tmp_path / "plus", VDD)
    minus = blocks.thresholds(tmp_path / "minus", VDD)
    for tap in blocks.TAPS:
        above = plus[tap] - blocks.center(tap)
        below = minus[tap] - blocks.center(tap)
        assert np.sign(above) == np.sign(offsets[tap]) == -np.sign(below)
        assert above == pytest.approx(-below, abs=2 * blocks.SPAN / 2 ** blocks.DECISIONS)


@pytest.mark.parametrize("offset", [30e-3, -30e-3])
def test_thresholds_fail_a_level_beyond_the_span(tmp_path, offset):
    offsets = spread()
    offsets[4] = offset
    bank_record(tmp_path, offsets)
    with pytest.raises(measure.MeasureError, match="comparator 4 flips beyond"):
        blocks.thresholds(tmp_path, VDD)


@pytest.mark.parametrize("direction", [-1, 0])
def test_thresholds_fail_a_search_that_disagrees_with_its_decisions(tmp_path, direction):
    bank_record(tmp_path, spread(), direction)
    with pytest.raises(measure.MeasureError, match="the search moved its input"):
        blocks.thresholds(tmp_path, VDD)


def test_thresholds_fail_a_short_missing_or_garbled_record(tmp_path):
    columns = bank_record(tmp_path / "short", spread())
    kept = columns["time"] < blocks.FIRST + 5 * blocks.PERIOD
    write_record(tmp_path / "short" / "bank.txt", {name: values[kept] for name, values in columns.items()})
    with pytest.raises(measure.MeasureError, match="ends before its last decision"):
        blocks.thresholds(tmp_path / "short", VDD)

    with pytest.raises(measure.MeasureError):
        blocks.thresholds(tmp_path / "none", VDD)

    columns = bank_record(tmp_path / "no_x15", spread())
    del columns["x15"]
    write_record(tmp_path / "no_x15" / "bank.txt", columns)
    with pytest.raises(measure.MeasureError, match="no column x15"):
        blocks.thresholds(tmp_path / "no_x15", VDD)

    bank_record(tmp_path / "garbled", spread())
    lines = (tmp_path / "garbled" / "bank.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / "garbled" / "bank.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        blocks.thresholds(tmp_path / "garbled", VDD)


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
FRONT = {
    "clock_delay_ps": 62,
    "track_ps":       48,
    "hold_ps":        34,
    "release_ps":     126,
    "strobe_ps":      212,
    "tau_track_ps":   310,
    "start_share":    0.37,
    "dip":            6e-3,
    "gain":           0.985,
    "pedestal":       -4.2e-3,
    "curvature":      0.031,
    "bounce_mid":     7e-3,
}


def front_record(folder, known, drop=None):
    """Three held inputs with the timing, track, hold map and tap bounce of
    known; returns the hold steps in mV."""
    count = len(blocks.LEVELS)
    delay = known["clock_delay_ps"] * PS
    stop = blocks.FRONT_FALL + (count - 1) * blocks.PERIOD + 1.4e-9
    time = np.arange(0, round(stop / PS) + 1) * PS

    # clock edges, pulse ramps of 30 ps from CLK low
    source_rises = [blocks.FRONT_FALL + (n - 0.5) * blocks.PERIOD + 15 * PS for n in range(count + 1)]
    source_falls = [blocks.FRONT_FALL + n * blocks.PERIOD + 15 * PS for n in range(count)]
    rises = [t + delay for t in source_rises]
    falls = [t + delay for t in source_falls]
    starts = [t + known["track_ps"] * PS for t in rises]
    holds = [t + known["hold_ps"] * PS for t in falls]
    strobes = [t + known["strobe_ps"] * PS for t in falls]

    columns = {"time": time}
    columns["clk_src"] = logic(time, [edge(t, True) for t in source_rises] + [edge(t, False) for t in source_falls])
    columns["clk"] = logic(time, [edge(t, True) for t in rises] + [edge(t, False) for t in falls])
    columns["phi1"] = logic(time, [edge(t, True, 40 * PS) for t in starts]
                            + [edge(t, False, 40 * PS, 0.9) for t in holds])
    columns["phi2"] = logic(time, [edge(t + 30 * PS, False) for t in rises] + [edge(t, True) for t in strobes])
    columns["equalize"] = logic(time, [edge(t + 100 * PS, True) for t in rises]
                                + [edge(t + known["release_ps"] * PS, False) for t in falls])

    # VIN steps 0.5 ns after each hold
    points = [(0.0, blocks.LEVELS[0])]
    for n, level in enumerate(blocks.LEVELS[1:]):
        change = blocks.FRONT_FALL + n * blocks.PERIOD + 0.5e-9
        points += [(change, blocks.LEVELS[n]), (change + 50 * PS, level)]
    columns["vin_src"] = np.interp(time, *zip(*points))

    # VH: start share and dip, one pole, then the hold map up to the strobe
    tau = known["tau_track_ps"] * PS
    vh = np.full(time.size, blocks.LEVELS[0])
    held, at_strobe, hold_steps = blocks.LEVELS[0], [], []
    for n, level in enumerate(blocks.LEVELS):
        amplitude = known["start_share"] * (held - level) - known["dip"]
        settled = lambda t: level + amplitude * np.exp(-(t - starts[n]) / tau)
        blend = np.clip((time - starts[n]) / 0.3e-9, 0, 1)
        tracking = (time >= starts[n]) & (time <= holds[n])
        vh[tracking] = ((1 - blend) * held + blend * settled(time))[tracking]

        before = float(settled(holds[n]))
        offset = before - 1.0
        after = 1.0 + known["pedestal"] + known["gain"] * offset + known["curvature"] * offset ** 2
        holding = time > holds[n]
        vh[holding] = np.interp(time[holding], [holds[n] + 20 * PS, strobes[n] - 30 * PS], [before, after])
        held = after
        at_strobe.append(after)
        hold_steps.append(1e3 * (after - before))

    # tap 8 at each strobe from the VH step since the last one
    tap = np.full(time.size, 1.0)
    for n in range(1, count):
        height = known["bounce_mid"] * (at_strobe[n] - at_strobe[n - 1])
        bump = np.interp(time, [strobes[n] - 40 * PS, strobes[n] - 20 * PS, strobes[n] + 100 * PS,
                                strobes[n] + 120 * PS], [0, height, height, 0])
        tap += bump
    columns["vh"] = vh
    columns["tap8"] = tap

    if drop:
        del columns[drop]
    folder.mkdir(parents=True, exist_ok=True)
    write_record(folder / "front.txt", columns)
    return hold_steps


@pytest.fixture(scope="module")
def front(tmp_path_factory):
    folder = tmp_path_factory.mktemp("front")
    hold_steps = front_record(folder, FRONT)
    return blocks.front_end(folder, VDD), hold_steps


@pytest.mark.parametrize("name", ["hold_ps", "release_ps", "strobe_ps", "track_ps", "clock_delay_ps"])
def test_front_end_timing(front, name):
    found, _ = front
    assert found[name] == pytest.approx(FRONT[name], abs=0.5)


def test_front_end_track_pole_start_share_and_dip(front):
    found, _ = front
    assert found["tau_track_ps"] == pytest.approx(FRONT["tau_track_ps"], rel=0.01)
    assert found["start_share"] == pytest.approx(FRONT["start_share"], rel=0.03)
    assert found["dip"] == pytest.approx(FRONT["dip"], abs=0.3e-3)


def test_front_end_hold_map_and_bounce(front):
    found, hold_steps = front
    assert found["gain"] == pytest.approx(FRONT["gain"], abs=1e-4)
    assert found["pedestal"] == pytest.approx(FRONT["pedestal"], abs=1e-5)
    assert found["curvature"] == pytest.approx(FRONT["curvature"], abs=1e-3)
    assert found["bounce_mid"] == pytest.approx(FRONT["bounce_mid"], abs=1e-5)
    assert found["hold_steps_mv"] == pytest.approx(hold_steps, abs=0.01)


def test_front_end_fails_a_track_with_no_pole(tmp_path):
    front_record(tmp_path, dict(FRONT, tau_track_ps=40000))
    with pytest.raises(measure.MeasureError, match="no pole"):
        blocks.front_end(tmp_path, VDD)


def test_front_end_fails_a_missing_column_or_file(tmp_path):
    front_record(tmp_path / "no_phi2", FRONT, drop="phi2")
    with pytest.raises(measure.MeasureError, match="no column phi2"):
        blocks.front_end(tmp_path / "no_phi2", VDD)
    with pytest.raises(measure.MeasureError):
        blocks.front_end(tmp_path / "none", VDD)


# ------------------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------------------
PREAMP_LOG = """Circuit: preamplifier: open-loop response and output noise at tap 8
gain_dc             =  1.250000e+01
pole                =  1.200000e+09
gain_dc = 12.5
pole_hz = 1.2e+09
output_noise_v = 3.0e-04
"""


def test_preamp_known_answer():
    found = blocks.preamp(PREAMP_LOG)
    assert found["gain_dc"] == pytest.approx(12.5)
    assert found["tau_pre_ps"] == pytest.approx(1e12 / (2 * math.pi * 1.2e9))
    assert found["noise"] == pytest.approx(3.0e-4 / 12.5)


@pytest.mark.parametrize("name", ["gain_dc", "pole_hz", "output_noise_v"])
def test_preamp_fails_a_missing_line(name):
    log = "\n".join(line for line in PREAMP_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(measure.MeasureError, match=name):
        blocks.preamp(log)


@pytest.mark.parametrize("line", ["gain_dc = 0", "gain_dc = -12.5", "pole_hz = 0",
                                  "pole_hz = -1.2e9", "output_noise_v = 0", "output_noise_v = -3e-4"])
def test_preamp_fails_a_value_that_is_not_positive(line):
    with pytest.raises(measure.MeasureError):
        blocks.preamp(PREAMP_LOG + line + "\n")


# ------------------------------------------------------------------------------
# Codes and parameters
# ------------------------------------------------------------------------------
def test_read_codes_passes_a_full_record(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n15\n7\n8\n")
    assert list(model.read_codes(path, 4)) == [0, 15, 7, 8]


@pytest.mark.parametrize("text, count", [("0\n15\n7\n", 4), ("0\n15\n7\n8\n9\n", 4),
                                         ("0\n16\n7\n8\n", 4), ("0\n-1\n7\n8\n", 4),
                                         ("0\n15\nx\n8\n", 4), ("0\n15\n7.5\n8\n", 4)])
def test_read_codes_fails_a_wrong_record(tmp_path, text, count):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_codes(path, count)


def test_read_codes_fails_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "codes.txt", 4)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_codes_fails_an_empty_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 4)


def test_read_codes_fails_two_codes_a_line(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(model.ModelError):
        model.read_codes(path, 4)


def block_parameters():
    parameters = {name: 0.5 + 0.01 * index for index, name in enumerate(model.MODEL_KEYS)}
    parameters.update(pedestal=-4.2e-3, dip=6e-3, noise=1.5e-4, seed=99, gain_dc=12.5,
                      clock_delay_ps=62.0, hold_steps_mv=[1.0, 2.0, 3.0])
    for tap in blocks.TAPS:
        parameters[f"threshold_{tap}"] = blocks.center(tap) + 1e-4 * (tap - 8)
    return parameters


def model_names():
    source = (ROOT / "model" / "haalo_model.sv").read_text()
    return set(re.findall(r'name == "(\w+)"', source))


def test_write_parameters_writes_every_name_once(tmp_path):
    parameters = block_parameters()
    path = tmp_path / "model_parameters.txt"
    model.write_parameters(parameters, path, 7)

    lines = [line.split() for line in path.read_text().splitlines()]
    assert all(len(fields) == 2 for fields in lines)
    names = [name for name, _ in lines]
    thresholds = [f"threshold_{tap}" for tap in blocks.TAPS]
    assert sorted(names) == sorted(model.MODEL_KEYS + thresholds)
    assert len(set(names)) == len(names)

    values = dict(lines)
    assert values["seed"] == "7"
    for name in names:
        if name != "seed":
            assert float(values[name]) == pytest.approx(parameters[name], rel=1e-8)


def test_write_parameters_writes_only_names_the_model_reads(tmp_path):
    path = tmp_path / "model_parameters.txt"
    model.write_parameters(block_parameters(), path, 1)
    known = model_names()
    for line in path.read_text().splitlines():
        name = line.split()[0]
        assert name in known or re.fullmatch(r"threshold_([1-9]|1[0-5])", name)


# ------------------------------------------------------------------------------
# Transition levels
# ------------------------------------------------------------------------------
def quantizer(moves):
    """Ideal quantizer with level k moved by moves[k] LSB; its code counts the
    levels at or below the input. Keeps each call for inspection."""
    levels = np.array([blocks.center(k) + moves.get(k, 0.0) * LSB for k in model_check.LEVELS])
    calls = []

    def convert(step, inputs):
        calls.append((step, list(inputs)))
        return [int(np.sum(value >= levels)) for value in inputs]

    return convert, calls


def test_levels_found_within_a_64th_of_an_lsb():
    moves = {k: 0.45 * math.sin(2.1 * k) for k in model_check.LEVELS}
    moves.update({3: 0.95, 5: 0.0, 9: 0.0, 10: -0.95})
    convert, calls = quantizer(moves)
    found = model_check.levels(convert)
    for k in model_check.LEVELS:
        expected = blocks.center(k) + moves[k] * LSB
        assert abs(found[k] - expected) <= LSB / 64 + 1e-12

    assert [step for step, _ in calls] == list(range(model_check.STEPS))
    assert all(np.all(np.diff(inputs) >= 0) for _, inputs in calls)


@pytest.mark.parametrize("move", [1.2, -1.2])
def test_levels_fail_a_level_beyond_one_lsb(move):
    convert, _ = quantizer({5: move})
    with pytest.raises(measure.MeasureError, match=r"levels \[5\]"):
        model_check.levels(convert)


@pytest.mark.parametrize("moves, worst", [({4: -0.40, 11: 0.20}, 4), ({4: 0.20, 11: -0.40}, 11)])
def test_levels_worst_error_found_in_either_order(moves, worst):
    modelled = model_check.levels(quantizer(moves)[0])
    measured = model_check.levels(quantizer({})[0])
    errors = {k: (modelled[k] - measured[k]) / LSB for k in model_check.LEVELS}
    found = max(model_check.LEVELS, key=lambda k: abs(errors[k]))
    assert found == worst
    assert abs(errors[found]) == pytest.approx(0.40, abs=1 / 32)
