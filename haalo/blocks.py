# ==============================================================================
# blocks.py : block runs that parameterise the converter model
# ==============================================================================
import math
import pathlib

import numpy as np

from haalo import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

LSB        = 0.03125
VREFN      = 0.75
PERIOD     = 5e-9
TAPS       = range(1, 16)

# bisection of the comparator bank, first CLK fall at FIRST
# Six decisions over +-24 mV leave a 0.75 mV bracket. The span holds the
# ladder's own error (tap 15 sits about 5 mV low) and four sigma of offset.
FIRST      = 0.5e-9
SPAN       = 0.024
DECISIONS  = 6
READ       = 3.0e-9
WINDOW     = 0.35e-9
RAMP       = 50e-12

# front-end inputs, one conversion each, first CLK fall at FRONT_FALL
LEVELS     = [0.75, 1.25, 1.0]
FRONT_FALL = 2.8e-9

# VH settles on one pole from this long after the track start
SETTLE     = 0.6e-9


# ------------------------------------------------------------------------------
# Shared bench parts
# ------------------------------------------------------------------------------
def _bench_head(title):
    return f"""{title}
.include "{spice.header()}"
.include "{spice.setting('NETLIST')}"
.include "{ROOT / 'cells' / 'slice.spice'}"

* supplies and references through their 100 ohm sources
vdd    vdd    0 {{vdd}}
vbench vbench 0 {{vdd}}
vrefp_src refp_src 0 {{vrefp}}
rrefp_src refp_src vrefp_pin 100
vrefn_src refn_src 0 {{vrefn}}
rrefn_src refn_src vrefn_pin 100

* IBIAS from a pfet mirror on the bench supply
iref ibias_ref 0 20u
xbias_diode ibias_ref ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
xbias_out ibias_pin ibias_ref vbench vbench sky130_fd_pr__pfet_01v8 w=8 l=1
+ as=2.32 ad=2.32 ps=16.58 pd=16.58
vpd pd 0 0
xbias ibias_pin pd vbn vbp vbc ltop vrefp_pin vdd 0 bias
"""


def _clock(rise=None):
    """CLK through an inverter pair: high from the start and falling first at
    FIRST, or low from the start and rising first at rise."""
    if rise is None:
        source = f"pulse({{vdd}} 0 {FIRST} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})"
        label = f"first fall at {FIRST * 1e9:g} ns"
    else:
        source = f"pulse(0 {{vdd}} {rise} 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})"
        label = f"first rise at {rise * 1e9:g} ns"
    return f"""
* clock through an inverter pair, {label}
vclk_src clk_src 0 {source}
xclk_n1 clk_mid clk_src 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p1 clk_mid clk_src vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclk_n2 clk     clk_mid 0      0      sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclk_p2 clk     clk_mid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xclock clk vbn phi1 phi1b phi2 equalize equalize_b vdd 0 clock_gen

* phase buses, lumped: 200 um at 0.1 fF/um each
cbus_phi2 phi2       0 20f
cbus_eq   equalize   0 20f
cbus_eqb  equalize_b 0 20f
"""


def _ladder():
    return """
* ladder as in the converter: bottom unit, three segments, top units
xunit_bottom vrefn_pin tap1 0 sky130_fd_pr__res_high_po w=5.7 l=1.35
xsegment1 tap1 tap2 tap3 tap4 tap5 0 ladder
xsegment2 tap5 tap6 tap7 tap8 tap9 0 ladder
xsegment3 tap9 tap10 tap11 tap12 tap13 0 ladder
xunit13   tap13 tap14 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit14   tap14 tap15 0 sky130_fd_pr__res_high_po w=5.7 l=3.13
xunit_top tap15 ltop  0 sky130_fd_pr__res_high_po w=11.4 l=1.98
xdecap13 tap13 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap14 tap14 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
xdecap15 tap15 0 sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
"""


# ------------------------------------------------------------------------------
# Comparator bank
# ------------------------------------------------------------------------------
def center(tap):
    return VREFN + tap * LSB


def bank_deck():
    """Fifteen comparators on the real ladder, each searched from its own input.

    Input k is its ideal tap plus x_k, the charge on a 1 nF bench capacitor.
    While CLK is high after each decision, a current pulse moves x_k down if the
    comparator said 1 and up if it said 0, by half the last move, so one
    transient runs the fifteen bisections side by side.
    """
    times, rates = [0.0], [0.0]
    area = WINDOW
    for step in range(DECISIONS - 1):
        start = FIRST + step * PERIOD + READ + 20e-12
        move = SPAN / 2 ** (step + 1)
        rate = move * 1e-9 / area
        times += [start, start + RAMP, start + WINDOW, start + WINDOW + RAMP]
        rates += [0.0, rate, rate, 0.0]
    stop = FIRST + (DECISIONS - 1) * PERIOD + READ + 50e-12
    pwl = " ".join(f"{t:.4e} {r:.6g}" for t, r in zip(times, rates))

    lines = [_bench_head("bank: fifteen comparators on the ladder, bisected side by side"),
             _clock(), _ladder(), "\n* search", f"vrate rate 0 pwl({pwl})"]
    for tap in TAPS:
        lines += [
            f"cx{tap} x{tap} 0 1n",
            f"rx{tap} x{tap} 0 1e15",
            f"bx{tap} 0 x{tap} i = v(rate) * ((v(q{tap}) > {{vdd / 2}}) ? -1 : 1)",
            f"bin{tap} in{tap} 0 v = {center(tap):.6f} + v(x{tap})",
            f"xslice{tap} in{tap} tap{tap} phi2 equalize equalize_b q{tap} vbn vbp vbc vdd 0 slice",
            f"cq{tap} q{tap} 0 5f",
        ]
    saves = " ".join(f"q{tap} x{tap}" for tap in TAPS)
    lines += [".option klu", ".control", "set num_threads=1", f"save clk {saves}",
              f"tran 20p {stop:.4e}", "set wr_singlescale", "set wr_vecnames",
              "linearize", f"wrdata bank.txt clk {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(folder, vdd):
    """Flip level of each comparator from its six decisions."""
    columns = ["time", "clk"] + [f"{kind}{tap}" for tap in TAPS for kind in ("q", "x")]
    record = measure.read_record(pathlib.Path(folder) / "bank.txt", columns)
    time = record["time"]
    reads = [FIRST + step * PERIOD + READ for step in range(DECISIONS)]
    if time[-1] < reads[-1]:
        raise measure.MeasureError("the bank record ends before its last decision")
    levels = {}
    for tap in TAPS:
        decided = measure.sample_at(time, record[f"q{tap}"], reads) > vdd / 2
        x = 0.0
        for step, high in enumerate(decided):
            x += (-1 if high else 1) * SPAN / 2 ** (step + 1)
        simulated = float(measure.sample_at(time, record[f"x{tap}"], reads[-1:])[0])
        walked = x - (-1 if decided[-1] else 1) * SPAN / 2 ** DECISIONS
        if abs(simulated - walked) > 1e-5:
            raise measure.MeasureError(f"comparator {tap}: the search moved its input to "
                                       f"{simulated * 1e3:.3f} mV, not {walked * 1e3:.3f} mV")
        # six equal decisions leave x half a step inside the span
        if abs(x) > SPAN - 1.5 * SPAN / 2 ** DECISIONS:
            raise measure.MeasureError(f"comparator {tap} flips beyond +-{SPAN * 1e3:.0f} mV "
                                       "of its ideal tap")
        levels[tap] = center(tap) + x
    return levels


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
def front_deck():
    """Track-and-hold with the fifteen comparators on VH, three held inputs.

    CLK starts low, so the operating point finds the bootstrap precharged as
    in any hold phase, and VH starts at the first level. VIN steps to the next
    level 0.5 ns after each hold, so the later conversions hold after a full-
    and a half-scale step.
    """
    points = [(0.0, LEVELS[0])]
    for index, level in enumerate(LEVELS[1:]):
        start = FRONT_FALL + index * PERIOD + 0.5e-9
        points += [(start, LEVELS[index]), (start + 50e-12, level)]
    stop = FRONT_FALL + (len(LEVELS) - 1) * PERIOD + 1.4e-9
    pwl = " ".join(f"{t:.5e} {v:.5f}" for t, v in points)
    rise = FRONT_FALL - PERIOD / 2

    lines = [_bench_head("front end: track-and-hold and fifteen comparators on VH"),
             _clock(rise), _ladder(),
             "\n* input through its 1 kohm source", f"vin_src vin_src 0 pwl({pwl})",
             "rvin_src vin_src vin_pin 1k",
             "xtrack vin_pin vh phi1 phi1b vdd 0 track_hold",
             "* VH bus, 200 um at 0.1 fF/um", "cbus_vh vh 0 20f"]
    for tap in TAPS:
        lines += [f"xslice{tap} vh tap{tap} phi2 equalize equalize_b q{tap} vbn vbp vbc vdd 0 slice",
                  f"cq{tap} q{tap} 0 5f"]
    # The equalizer net is not called eq, which wrdata reads as an operator.
    nodes = "clk_src clk phi1 phi2 equalize vh vin_src tap8"
    # time steps as in the converter benches, whose sine the model must match
    lines += [f".ic v(vh)={LEVELS[0]}", ".option klu", ".control", "set num_threads=1",
              f"save {nodes}", f"tran 20p {stop:.4e} 0 100p", "set wr_singlescale",
              "set wr_vecnames", f"wrdata front.txt {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _first_crossing(time, values, level, after, rising):
    edges = measure.clock_edges(time, values, level, rising=rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} crossing of "
                                   f"{level:.3f} V after {after * 1e9:.3f} ns")
    return float(edges[0])


def front_end(folder, vdd):
    """Timing, hold map, track pole and start share, and tap bounce."""
    record = measure.read_record(pathlib.Path(folder) / "front.txt",
                                 ["time", "clk_src", "clk", "phi1", "phi2", "equalize", "vh",
                                  "vin_src", "tap8"])
    time = record["time"]
    half = vdd / 2
    sample = lambda name, instant: float(measure.sample_at(time, record[name], [instant])[0])

    falls, holds, strobes, releases, clock_delay = [], [], [], [], []
    before, at_strobe, tap_strobe, track_starts = [], [], [], []
    for index in range(len(LEVELS)):
        nominal = FRONT_FALL + index * PERIOD
        fall = _first_crossing(time, record["clk"], half, nominal - 0.2e-9, False)
        source_fall = _first_crossing(time, record["clk_src"], half, nominal - 0.2e-9, False)
        hold = _first_crossing(time, record["phi1"], 0.9 * vdd, fall - 0.1e-9, False)
        rise = _first_crossing(time, record["clk"], half, fall - PERIOD * 0.75, True)
        start = _first_crossing(time, record["phi1"], half, rise - 0.1e-9, True)
        falls.append(fall)
        holds.append(hold)
        releases.append(_first_crossing(time, record["equalize"], half, fall - 0.3e-9, False))
        strobes.append(_first_crossing(time, record["phi2"], half, fall, True))
        clock_delay.append(fall - source_fall)
        before.append(sample("vh", hold))
        at_strobe.append(sample("vh", strobes[-1]))
        tap_strobe.append(sample("tap8", strobes[-1]))
        track_starts.append((rise, start, sample("vh", start)))

    # hold map: VH at the strobe against VH as PHI1 starts to fall
    # PHI1B's edge kicks VH by some 20 mV for 0.2 ns as the switch opens, so
    # VH is read ahead of that edge.
    # The switch opens later at low VH, so the equalizer releases land on a
    # tracking node there and on a floating one at the top of the range. A
    # parabola through the three held levels carries that.
    curvature, slope, intercept = np.polyfit(np.array(before) - 1.0,
                                             np.array(at_strobe) - 1.0, 2)

    # track pole, start share and dip, from the settling of the held steps
    # Within 0.3 ns of the track start the bootstrap shares its charge with
    # the pin and VH and pulls both down, which slows a rising step and helps
    # a falling one. From then on VH settles through the source and the switch
    # with one pole. The pole's line drawn back to the track start leaves
    # start_share of each step, less the dip, which the first conversion,
    # with no step, shows alone.
    windows = []
    for index in range(len(LEVELS)):
        _, start, start_vh = track_starts[index]
        inside = (time > start + SETTLE) & (time < holds[index] - 50e-12)
        windows.append((time[inside] - start, (record["vh"] - record["vin_src"])[inside],
                        start_vh - LEVELS[index]))
    best = None
    for tau in np.geomspace(100e-12, 4e-9, 400):
        amplitudes, error = [], 0.0
        for elapsed, deficit, _ in windows:
            shape = np.exp(-elapsed / tau)
            amplitude = float(np.dot(shape, deficit) / np.dot(shape, shape))
            amplitudes.append(amplitude)
            error += float(np.sum((deficit - amplitude * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, amplitudes)
    _, tau, amplitudes = best
    if tau in (100e-12, 4e-9):
        raise measure.MeasureError("VH settles with no pole between 0.1 and 4 ns")
    steps = np.array([step for _, _, step in windows])
    (share, dip), *_ = np.linalg.lstsq(np.column_stack([steps, -np.ones(steps.size)]),
                                       np.array(amplitudes), rcond=None)

    # tap 8 bounce at the strobe against the VH step from the last sample
    # one step per conversion after the first, so the line runs through both
    steps_vh = np.diff(at_strobe)
    bounce, _ = np.polyfit(steps_vh, np.array(tap_strobe[1:]), 1)

    return {
        "hold_ps":        np.mean(np.subtract(holds, falls)) * 1e12,
        "release_ps":     np.mean(np.subtract(releases, falls)) * 1e12,
        "strobe_ps":      np.mean(np.subtract(strobes, falls)) * 1e12,
        "track_ps":       np.mean([(start - rise) for rise, start, _ in track_starts]) * 1e12,
        "clock_delay_ps": np.mean(clock_delay) * 1e12,
        "tau_track_ps":   tau * 1e12,
        "start_share":    float(share),
        "dip":            float(dip),
        "gain":           float(slope),
        "pedestal":       float(intercept),
        "curvature":      float(curvature),
        "hold_steps_mv":  [1e3 * (after - vh) for vh, after in zip(before, at_strobe)],
        "bounce_mid":     float(bounce),
    }


# ------------------------------------------------------------------------------
# Preamplifier response and noise
# ------------------------------------------------------------------------------
def preamp_deck():
    """One preamplifier, equalizer open, loaded by its latch in reset, at tap 8."""
    return f"""{_bench_head("preamplifier: open-loop response and output noise at tap 8").rstrip()}

vtap tap 0 {center(8):.6f}
vinp inp 0 dc {center(8):.6f} ac 1
veq  equalize   0 0
veqb equalize_b 0 {{vdd}}
vclk clk 0 0
xpreamp inp tap outp outn vbn vbp vbc equalize equalize_b vdd 0 preamp
xlatch  outp outn clk q vdd 0 latch

.control
set num_threads=1
ac dec 20 1k 100g
let gain = abs(v(outp) - v(outn))
meas ac gain_dc find gain at=1k
let corner = gain_dc / sqrt(2)
meas ac pole when gain=$&corner fall=1
echo "gain_dc = $&gain_dc"
echo "pole_hz = $&pole"
noise v(outp, outn) vinp dec 20 1k 100g
setplot noise2
echo "output_noise_v = $&onoise_total"
.endc
.end
"""


def preamp(log):
    figures = spice.figures(log)
    missing = [name for name in ("gain_dc", "pole_hz", "output_noise_v") if name not in figures]
    if missing:
        raise measure.MeasureError(f"the preamplifier run printed no {', '.join(missing)}")
    gain, pole, output = figures["gain_dc"], figures["pole_hz"], figures["output_noise_v"]
    if gain <= 1 or pole <= 0 or output <= 0:
        raise measure.MeasureError(f"preamplifier gain {gain}, pole {pole} Hz, noise {output} V")
    return {"gain_dc": gain, "tau_pre_ps": 1e12 / (2 * math.pi * pole),
            "noise": output / gain}
