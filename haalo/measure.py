# ==============================================================================
# measure.py : transition levels, DNL, sine fit and SNDR
# ==============================================================================
import itertools
import math

import numpy as np

BITS = 4
CODES = 1 << BITS
MID_SCALE = (CODES - 1) / 2


class MeasureError(ValueError):
    pass


def _codes(codes):
    array = np.asarray(codes, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("codes must be a non-empty sequence")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise MeasureError("codes must be whole numbers")
    if array.min() < 0 or array.max() > CODES - 1:
        raise MeasureError(f"codes must lie in 0 to {CODES - 1}")
    return array.astype(int)


# ------------------------------------------------------------------------------
# Ramp: transition levels, missing codes, DNL
# ------------------------------------------------------------------------------
def transition_levels(inputs, codes):
    """Level k is the first ramp point whose code reaches k, for k = 1 .. 15."""
    inputs = np.asarray(inputs, dtype=float)
    codes = _codes(codes)
    if inputs.shape != codes.shape:
        raise MeasureError("inputs and codes differ in length")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("ramp inputs must rise")
    levels = np.full(CODES - 1, np.nan)
    for k in range(1, CODES):
        reached = np.nonzero(codes >= k)[0]
        if reached.size:
            levels[k - 1] = inputs[reached[0]]
    return levels


def code_widths(inputs, codes):
    """Widths of codes 1 .. 14 between successive transition levels."""
    levels = transition_levels(inputs, codes)
    if np.any(np.isnan(levels)):
        raise MeasureError("the ramp does not reach every code")
    return np.diff(levels)


def missing_codes(inputs, codes):
    """Inner codes of zero width; a code that is never reached counts too."""
    levels = transition_levels(inputs, codes)
    unreached = int(np.sum(np.isnan(levels)))
    widths = np.diff(levels[~np.isnan(levels)])
    return unreached + int(np.sum(widths <= 0))


def dnl(inputs, codes):
    """DNL of codes 1 .. 14 against the average width between the end transitions."""
    widths = code_widths(inputs, codes)
    average = widths.mean()
    if average <= 0:
        raise MeasureError("the end transitions coincide")
    return widths / average - 1


def dnl_max(inputs, codes):
    return float(np.max(np.abs(dnl(inputs, codes))))


# ------------------------------------------------------------------------------
# Sine: best fit, bad codes, SNDR
# ------------------------------------------------------------------------------
def sine_fit(codes, cycles):
    """Three-parameter least-squares fit at a known frequency of cycles/len(codes).

    Returns amplitude, phase and offset of offset + amplitude*cos(w n + phase).
    """
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 8:
        raise MeasureError("too few samples for a sine fit")
    if not 0 < cycles < count / 2:
        raise MeasureError("the cycle count must lie between 0 and half the record")
    phase_step = 2 * math.pi * cycles / count
    n = np.arange(count)
    basis = np.column_stack([np.cos(phase_step * n), np.sin(phase_step * n), np.ones(count)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    amplitude = math.hypot(a, b)
    phase = math.atan2(-b, a)
    return amplitude, phase, offset


def bad_codes(codes, cycles, amplitude_range=(7.2, 8.5), offset_tolerance=0.5):
    """Codes more than one code from the ideal code of the best-fit sine.

    A fit whose amplitude lies outside amplitude_range, or whose offset is more
    than offset_tolerance from mid-scale, counts every sample as bad, because a
    stuck or attenuated converter fits its own output.
    """
    codes = _codes(codes)
    amplitude, phase, offset = sine_fit(codes, cycles)
    if not amplitude_range[0] <= amplitude <= amplitude_range[1]:
        return codes.size
    if abs(offset - MID_SCALE) > offset_tolerance:
        return codes.size
    n = np.arange(codes.size)
    fitted = offset + amplitude * np.cos(2 * math.pi * cycles / codes.size * n + phase)
    ideal = np.clip(np.round(fitted), 0, CODES - 1)
    return int(np.sum(np.abs(codes - ideal) > 1))


def sndr_db(samples, cycles):
    """SNDR of a coherent record: fitted sine power over the residual power."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"samples must be numbers: {error}") from error
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasureError("samples must be a finite sequence")
    if samples.size and np.ptp(samples) == 0:
        raise MeasureError("the record is constant, so it holds no sine")
    amplitude, phase, offset = sine_fit(samples, cycles)
    n = np.arange(samples.size)
    fitted = offset + amplitude * np.cos(2 * math.pi * cycles / samples.size * n + phase)
    noise = np.mean((samples - fitted) ** 2)
    if noise <= 1e-24 * amplitude ** 2:
        raise MeasureError("the record has no error to measure")
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


# ------------------------------------------------------------------------------
# Held inputs and taps: settling and disturbance
# ------------------------------------------------------------------------------
def _trace(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a trace must be numbers: {error}") from error
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise MeasureError("a trace needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("the trace holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("trace time must rise")
    return time, values


def settled_at(codes, expected):
    """Index of the first code from which every later code equals the expected one."""
    codes = _codes(codes)
    if expected not in range(CODES):
        raise MeasureError(f"the expected code must be a whole number in 0 to {CODES - 1}")
    if codes[-1] != expected:
        raise MeasureError(f"the record ends at code {codes[-1]}, not {expected}")
    first = codes.size - 1
    while first > 0 and codes[first - 1] == expected:
        first -= 1
    return first


def clocked_mean(time, values, start, stop):
    """Time average of values over [start, stop], by the trapezoid rule."""
    time, values = _trace(time, values)
    if not start < stop:
        raise MeasureError("the averaging window must have a positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the record does not cover {start} to {stop}")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]])
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2) / (stop - start))


def tap_bounce(time, tap, strobes, start, stop):
    """Clocked mean of a tap over [start, stop], its largest deviation from that
    mean, and its largest deviation at the strobes.

    Returns mean, bounce and strobe bounce.
    """
    time, tap = _trace(time, tap)
    strobes = np.asarray(strobes, dtype=float)
    if strobes.ndim != 1 or strobes.size == 0:
        raise MeasureError("no strobes given")
    if not np.all(np.isfinite(strobes)):
        raise MeasureError("strobe times must be finite")
    if np.any(strobes < start) or np.any(strobes > stop):
        raise MeasureError("every strobe must lie inside the window")
    mean = clocked_mean(time, tap, start, stop)
    inside = (time >= start) & (time <= stop)
    bounce = float(np.max(np.abs(tap[inside] - mean)))
    at_strobe = float(np.max(np.abs(sample_at(time, tap, strobes) - mean)))
    return mean, bounce, at_strobe


def worst_peak_to_peak(time, values, windows):
    """Largest peak-to-peak value over the given (start, stop) windows."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    worst = None
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        if not np.any(inside):
            raise MeasureError(f"no samples between {start} and {stop}")
        spread = float(np.ptp(values[inside]))
        worst = spread if worst is None else max(worst, spread)
    if worst is None:
        raise MeasureError("no windows given")
    return worst


def largest_drop(time, values, starts, span):
    """Largest fall below the value at each start within the span after it."""
    time, values = _trace(time, values)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise MeasureError("no start given")
    if not span > 0:
        raise MeasureError("the span must be positive")
    worst = 0.0
    for start in starts:
        if start < time[0] or start + span > time[-1]:
            raise MeasureError(f"the record does not cover {start} to {start + span}")
        inside = (time >= start) & (time <= start + span)
        lowest = min(float(values[inside].min()) if np.any(inside) else np.inf,
                     float(np.interp(start + span, time, values)))
        worst = max(worst, float(np.interp(start, time, values)) - lowest)
    return worst


def terminal_stress(time, nodes, devices, start):
    """Largest voltage between two terminals of one device from start on.

    nodes maps a node to its waveform, devices maps a device to its terminal
    nodes. Returns the voltage, the device, the two nodes and the instant.
    """
    time = np.asarray(time, dtype=float)
    inside = time >= start
    if not np.any(inside):
        raise MeasureError(f"no samples after {start}")
    if not devices:
        raise MeasureError("no device given")
    worst = None
    window = {}
    for device, terminals in devices.items():
        missing = sorted({node for node in terminals if node not in nodes})
        if missing:
            raise MeasureError(f"{device} has no waveform for {', '.join(missing)}")
        if len(terminals) < 2:
            raise MeasureError(f"{device} has fewer than two terminals")
        for node in terminals:
            if node not in window:
                window[node] = np.asarray(nodes[node], dtype=float)[inside]
        for first, second in itertools.combinations(terminals, 2):
            across = np.abs(window[first] - window[second])
            index = int(np.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), device, first, second, float(time[inside][index]))
    return worst


# ------------------------------------------------------------------------------
# Records written by the benches
# ------------------------------------------------------------------------------
def read_record(path, columns):
    """A wrdata file with a header of vector names; returns name -> array.

    Lines starting with # ahead of the header are skipped.
    """
    try:
        with open(path) as handle:
            line = handle.readline()
            while line.startswith("#"):
                line = handle.readline()
            header = line.split()
            data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"garbled record {path}: {error}") from error
    if data.size == 0:
        raise MeasureError(f"empty record {path}")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in header]
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def clock_edges(time, clock, threshold, rising=True):
    """Times at which the clock crosses the threshold, interpolated."""
    above = clock > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def strobes_after(falls, rises, strobe_rises):
    """For every CLK fall, the one strobe rise between it and the next CLK rise."""
    falls, rises, strobe_rises = (np.asarray(edges, dtype=float)
                                  for edges in (falls, rises, strobe_rises))
    if falls.size == 0:
        raise MeasureError("no CLK falls given")
    strobes = []
    for fall in falls:
        next_rise = rises[rises > fall]
        if next_rise.size == 0:
            raise MeasureError(f"no CLK rise after the fall at {fall:.4g} s")
        inside = strobe_rises[(strobe_rises > fall) & (strobe_rises < next_rise[0])]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} strobe rises after the CLK fall at {fall:.4g} s, "
                               "one expected")
        strobes.append(inside[0])
    return np.array(strobes)


def sample_at(time, values, instants):
    return np.interp(instants, time, values)


def output_codes(record, threshold, bits=("d3", "d2", "d1", "d0")):
    """Codes read just before every falling CLK edge, with the fall that sampled
    each and the time at which each was read.

    The encoder captures Q on the fall that starts the next conversion and
    registers D on the fall after it, so the code read just before fall j was
    registered at fall j-1 and belongs to the conversion sampled at fall j-3.
    """
    time, clock = record["time"], record["clk"]
    falls = clock_edges(time, clock, threshold, rising=False)
    if falls.size < 4:
        raise MeasureError("fewer than four clock periods in the record")
    period = float(np.median(np.diff(falls)))
    codes, sampled, read_times = [], [], []
    for j in range(3, falls.size):
        read = falls[j] - 0.1 * period
        value = 0
        for bit in bits:
            level = sample_at(time, record[bit], read)
            value = 2 * value + int(level > threshold)
        codes.append(value)
        sampled.append(falls[j - 3])
        read_times.append(read)
    return np.array(codes, dtype=int), np.array(sampled), np.array(read_times)
