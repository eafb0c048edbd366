# ==============================================================================
# model_check.py : transition levels, transistors against the model
# ==============================================================================
import pathlib
import sys

import numpy as np

from haalo import blocks, measure, model, spice

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LSB    = blocks.LSB
LEVELS = blocks.TAPS
PERIOD = blocks.PERIOD
CHANGE = 0.5e-9

# Six halvings of a two-LSB bracket about each ideal level leave 1/32 LSB.
BRACKET = 2 * LSB
STEPS   = 6

STEP_SOURCES = [ROOT / "model" / "haalo_model.sv", ROOT / "rtl" / "haalo_encoder.sv",
                ROOT / "benches" / "model" / "model_steps.sv"]


# ------------------------------------------------------------------------------
# Whole converter on transistors
# ------------------------------------------------------------------------------
def converter_deck(inputs):
    """One conversion of each input, in order, with the sine bench's clock.

    Input n is held at CLK fall n + 1 and replaced 0.5 ns after it.
    """
    bench = (ROOT / "benches" / "converter.spice").read_text().replace("$ROOT", str(ROOT))
    points = [(0.0, inputs[0])]
    for index, value in enumerate(inputs[1:], start=1):
        change = index * PERIOD + CHANGE
        points += [(change, inputs[index - 1]), (change + 50e-12, value)]
    pwl = " ".join(f"{t:.5e} {v:.6f}" for t, v in points)
    stop = (len(inputs) + 3) * PERIOD + 0.1e-9
    return f"""model_check: whole converter, one conversion for each input
.include "{spice.header()}"
.include "{spice.setting('NETLIST')}"
{bench}
.param fs_mhz=200
.param period={{1u/fs_mhz}}
vclk_src clk_src 0 pulse(0 {{vdd}} {{period/2}} 30p 30p {{period/2-30p}} {{period}})
vpd_src  pd_src  0 0
vrst_src rst_src 0 pwl(0 0 {{1.8*period}} 0 {{1.8*period+30p}} {{vdd}})
vin_src  vin_src 0 pwl({pwl})
.option klu
.control
set num_threads=1
set xtrtol=7
save clk d3 d2 d1 d0
tran 20p {stop:.5e} 0 100p
set wr_singlescale
set wr_vecnames
linearize
wrdata codes.txt clk d3 d2 d1 d0
.endc
.end
"""


def transistor_codes(inputs, folder, vdd):
    spice.run(converter_deck(inputs), folder)
    record = measure.read_record(folder / "codes.txt", ["time", "clk", "d3", "d2", "d1", "d0"])
    codes, sampled, _ = measure.output_codes(record, vdd / 2)
    # the fall that holds input n lies one clock delay after (n + 1) periods
    index = np.rint(sampled / PERIOD).astype(int) - 1
    found = {n: int(code) for n, code in zip(index, codes) if 0 <= n < len(inputs)}
    missing = [n for n in range(len(inputs)) if n not in found]
    if missing:
        raise measure.MeasureError(f"no code for inputs {missing} in {folder}")
    return [found[n] for n in range(len(inputs))]


# ------------------------------------------------------------------------------
# The model on the same inputs
# ------------------------------------------------------------------------------
def model_codes(image, inputs, folder, parameters_path):
    source = folder / "inputs.txt"
    out = folder / "codes.txt"
    folder.mkdir(parents=True, exist_ok=True)
    source.write_text("".join(f"{value:.9f}\n" for value in inputs))
    model.run_model(image, folder, [f"+params={parameters_path}", f"+inputs={source}",
                                    f"+out={out}"])
    return list(model.read_codes(out, len(inputs)))


# ------------------------------------------------------------------------------
# Bisection of all fifteen levels
# ------------------------------------------------------------------------------
def levels(convert):
    """Level k is the input at which the code reaches k.

    Each step converts the midpoints of all fifteen brackets in one run, in
    level order, so an input lies about one LSB from the last one.
    """
    low = {k: blocks.center(k) - BRACKET / 2 for k in LEVELS}
    high = {k: blocks.center(k) + BRACKET / 2 for k in LEVELS}
    moved = {k: [False, False] for k in LEVELS}
    for step in range(STEPS):
        inputs = [(low[k] + high[k]) / 2 for k in LEVELS]
        codes = convert(step, inputs)
        for k, value, code in zip(LEVELS, inputs, codes):
            if code >= k:
                high[k] = value
                moved[k][1] = True
            else:
                low[k] = value
                moved[k][0] = True
    stuck = [k for k in LEVELS if not all(moved[k])]
    if stuck:
        raise measure.MeasureError(f"levels {stuck} lie outside +-1 LSB of ideal")
    return {k: (low[k] + high[k]) / 2 for k in LEVELS}


def main():
    folder = pathlib.Path(spice.setting("DIR"))
    vdd = float(spice.setting("VDD"))

    # model from its own block runs
    parameters = model.block_runs(folder / "model", vdd)
    parameters_path = folder / "model_parameters.txt"
    model.write_parameters(parameters, parameters_path, 1)
    image = model.compile_model(folder, STEP_SOURCES, "model_steps")
    modelled = levels(lambda step, inputs: model_codes(image, inputs, folder / f"model_{step}",
                                                       parameters_path))

    # transistors
    measured = levels(lambda step, inputs: transistor_codes(inputs, folder / f"converter_{step}",
                                                            vdd))

    errors = {k: (modelled[k] - measured[k]) / LSB for k in LEVELS}
    for k in LEVELS:
        print(f"level_{k}_transistor_lsb = {(measured[k] - blocks.VREFN) / LSB:.4f}")
        print(f"level_{k}_model_lsb = {(modelled[k] - blocks.VREFN) / LSB:.4f}")
        print(f"level_{k}_err_lsb = {errors[k]:.4f}")
    worst = max(LEVELS, key=lambda k: abs(errors[k]))
    print(f"worst_level = {worst}")
    print(f"level_err_lsb = {abs(errors[worst]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, model.ModelError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)
