# ==============================================================================
# size_latch.py : StrongARM latch sizes from the gm/ID tables
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import lookup  # noqa: E402

AVT_NLVT = 5.46     # mV um
VDD_SS = 1.62
VDD_TT = 1.8
VCM_LOW = 0.6       # preamplifier output at ss_cold
VCM_HIGH = 0.9      # preamplifier output at ff_hot
C_LOAD = 5.0        # fF, encoder input

INPUT_W, INPUT_L = 1.0, 0.5
PREAMP_GAIN = 4.0
TAIL_W = 2.0
MIN_W = 0.42
DRIVER_WN = 0.84


def row(label, size, figure):
    print(f"{label:<22} {size:<22} {figure}")


def current(corner, device, length, vgs):
    return lookup.at_vgs(corner, device, length, vgs, "id_ua_per_um")


def gate_cap(corner, device, length, vgs):
    return lookup.at_vgs(corner, device, length, vgs, "cgg_ff_per_um")


# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# At 0.6 V common mode and ss_cold the pair sits near threshold, so the length
# is picked for current per um. The width is the smallest whose offset stays
# under 3 mV at the preamplifier input, because the pair's gate charge kicks
# the preamplifier outputs and, through them, the hold node.
for length in (0.15, 0.25, 0.5, 1.0):
    density = current("ss_cold", "nfet_01v8_lvt", length, VCM_LOW)
    row("  pair L candidate", f"L={length}", f"{density:.2f} uA/um at 0.6 V ss_cold")

sigma = math.sqrt(2) * AVT_NLVT / math.sqrt(INPUT_W * INPUT_L)
pair_cap = gate_cap("tt", "nfet_01v8_lvt", INPUT_L, 0.75) * INPUT_W
row("input pair", f"W={INPUT_W} L={INPUT_L}",
    f"{sigma:.1f} mV pair sigma ({sigma / PREAMP_GAIN:.1f} mV at the preamp input), {pair_cap:.1f} fF gate")

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------
tail_on = current("ss_cold", "nfet_01v8", 0.15, VDD_SS) * TAIL_W
pair_peak = 2 * current("ff_hot", "nfet_01v8_lvt", INPUT_L, VCM_HIGH) * INPUT_W
tail_cap = gate_cap("tt", "nfet_01v8", 0.15, VDD_TT) * TAIL_W
row("tail nfet_01v8", f"W={TAIL_W} L=0.15",
    f"{tail_on:.0f} uA on at ss_cold vs {pair_peak:.0f} uA pair at ff_hot, {tail_cap:.1f} fF")

# ------------------------------------------------------------------------------
# Cross-coupled nfets
# ------------------------------------------------------------------------------
vth_lvt = lookup.at_vgs("ss_cold", "nfet_01v8_lvt", 0.15, 0.9, "vth")
vth_std = lookup.at_vgs("ss_cold", "nfet_01v8", 0.15, 0.9, "vth")
row("cross nfet_01v8_lvt", f"W={MIN_W} L=0.15", f"vth {vth_lvt:.3f} V vs {vth_std:.3f} V for nfet_01v8")

# ------------------------------------------------------------------------------
# Latch pfets
# ------------------------------------------------------------------------------
for device, length in (("pfet_01v8", 0.15), ("pfet_01v8_lvt", 0.35)):
    cap = gate_cap("tt", device, length, VDD_TT) * MIN_W
    on = current("ss_cold", device, length, VDD_SS) * MIN_W
    vth = lookup.at_vgs("ss_cold", device, length, VDD_SS, "vth")
    row(f"  {device}", f"W={MIN_W} L={length}",
        f"{cap:.2f} fF gate, {on:.0f} uA on, vth {vth:.2f} V at ss_cold")

reset_cap = gate_cap("tt", "pfet_01v8", 0.15, VDD_TT) * MIN_W
precharge = 5.0 * VDD_SS / (current("ss_cold", "pfet_01v8", 0.15, VDD_SS) * MIN_W) * 1e3
row("reset pfet_01v8", f"W={MIN_W} L=0.15", f"{precharge:.0f} ps to precharge 5 fF at ss_cold")
row("cross pfet_01v8", f"W={MIN_W} L=0.15", "minimum, restores the winning side only")

clock_cap = tail_cap + 4 * reset_cap
row("CLK pin", "tail + 4 reset", f"{clock_cap:.1f} fF gate estimate")

# ------------------------------------------------------------------------------
# SR latch and output driver
# ------------------------------------------------------------------------------
drive = current("ss_cold", "nfet_01v8", 0.15, VDD_SS) * DRIVER_WN
edge = C_LOAD * VDD_SS / 2 / drive * 1e3
row("NAND devices", f"W={MIN_W} L=0.15", "minimum, light load on the StrongARM outputs")
row("output inverter", f"Wn={DRIVER_WN} Wp={2 * DRIVER_WN}", f"{edge:.0f} ps to VDD/2 into {C_LOAD:g} fF at ss_cold")
