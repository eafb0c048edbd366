# ==============================================================================
# size_track_hold.py : switch, dummy and hold capacitor sizes
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import lookup  # noqa: E402

# ------------------------------------------------------------------------------
# Fixed by the converter
# ------------------------------------------------------------------------------
SOURCE_OHM = 1000.0
LEVELS = [0.75 + 0.05 * step for step in range(11)]
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
TRACK_NS = 2.5
SETTLE_V = 0.03125 / 4
STEP_V = 0.5
GAIN_HZ = 96.875e6
GAIN_DB = -0.4

N_LENGTH = 0.15
P_LENGTH = 0.35
FINGER = 3.0
MAIN_N = 18.0
MAIN_P = 24.0

# preamp input pair as drawn in cells/preamp.spice
PAIR_WIDTH = 12.0
PAIR_LENGTH = 0.33
PAIR_GM_ID = 18.5
COMPARATORS = 15

# hold capacitor, small because the gates already hold about 330 fF
C_HOLD_FF = 25.0

# kit MIM density and edge growth (typical)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15

# dummy fractions of the main devices, from the pedestal sweep
DUMMY_N = 12.0 / 18.0
DUMMY_P = 15.6 / 24.0


def conductance(corner, device, length, vgs):
    """Channel conductance per um near zero V_DS, taken as the saturated gm."""
    gm_id = lookup.at_vgs(corner, device, length, vgs, "gm_id")
    current = lookup.at_vgs(corner, device, length, vgs, "id_ua_per_um")
    return gm_id * current * 1e-6


def on_resistance(corner, width_n, width_p):
    supply = SUPPLY[corner]
    worst = 0.0
    for level in LEVELS:
        g_n = conductance(corner, "nfet_01v8_lvt", N_LENGTH, supply - level) * width_n
        g_p = conductance(corner, "pfet_01v8_lvt", P_LENGTH, level) * width_p
        worst = max(worst, 1.0 / (g_n + g_p))
    return worst


def switch_cap_ff(corner, width_n, width_p):
    """Gate charge seen by VH: half the main channel plus the dummy channel."""
    c_n = lookup.at_vgs(corner, "nfet_01v8_lvt", N_LENGTH, SUPPLY[corner] - 1.0, "cgg_ff_per_um")
    c_p = lookup.at_vgs(corner, "pfet_01v8_lvt", P_LENGTH, 1.0, "cgg_ff_per_um")
    return (0.5 + DUMMY_N) * c_n * width_n + (0.5 + DUMMY_P) * c_p * width_p


def main():
    # ------------------------------------------------------------------------------
    # Budgets as time constants
    # ------------------------------------------------------------------------------
    tau_settle = TRACK_NS * 1e-9 / math.log(STEP_V / SETTLE_V)
    ratio = 10 ** (-GAIN_DB / 10) - 1
    tau_gain = math.sqrt(ratio) / (2 * math.pi * GAIN_HZ)
    print(f"settling tau limit      {tau_settle * 1e12:7.0f} ps  ({STEP_V} V to 1/4 LSB in {TRACK_NS} ns)")
    print(f"bandwidth tau limit     {tau_gain * 1e12:7.0f} ps  ({GAIN_DB} dB at {GAIN_HZ / 1e6} MHz)")

    # ------------------------------------------------------------------------------
    # Comparator row load
    # ------------------------------------------------------------------------------
    c_pair = lookup.at_gm_id("tt", "nfet_01v8_lvt", PAIR_LENGTH, PAIR_GM_ID, "cgg_ff_per_um") * PAIR_WIDTH
    c_row = COMPARATORS * c_pair
    print(f"preamp gate             {c_pair:7.1f} fF  (cgg at gm/ID {PAIR_GM_ID}, W {PAIR_WIDTH} L {PAIR_LENGTH})")
    print(f"comparator row          {c_row:7.1f} fF  ({COMPARATORS} gates)")

    # ------------------------------------------------------------------------------
    # Hold capacitor
    # ------------------------------------------------------------------------------
    side = math.sqrt(C_HOLD_FF / MIM_FF_PER_UM2) - MIM_DW_UM
    side = round(side * 2) / 2
    c_hold = MIM_FF_PER_UM2 * (side + MIM_DW_UM) ** 2
    print(f"C_H side                {side:7.2f} um  ({c_hold:.0f} fF typical)")

    # ------------------------------------------------------------------------------
    # Main switch: smallest time constant at ss_cold
    # ------------------------------------------------------------------------------
    best = None
    for width_n in range(10, 101, 5):
        for width_p in range(10, 161, 5):
            r_on = on_resistance("ss_cold", width_n, width_p)
            c_total = c_hold + c_row + switch_cap_ff("ss_cold", width_n, width_p)
            tau = (SOURCE_OHM + r_on) * c_total * 1e-15
            if best is None or tau < best[0]:
                best = (tau, width_n, width_p, r_on, c_total)
    tau_best, best_n, best_p = best[:3]
    print(f"table optimum           {best_n:5.0f}/{best_p:<3.0f} um  (tau {tau_best * 1e12:.0f} ps at ss_cold)")

    # The optimum is flat because the comparator row dominates VH, so the switch is
    # drawn below it to keep channel charge off VH. A larger nfet share is kept
    # because the table has no body bias, which weakens the nfet at mid-scale.
    r_on = on_resistance("ss_cold", MAIN_N, MAIN_P)
    c_total = c_hold + c_row + switch_cap_ff("ss_cold", MAIN_N, MAIN_P)
    tau = (SOURCE_OHM + r_on) * c_total * 1e-15
    print(f"main nfet W             {MAIN_N:7.1f} um  ({MAIN_N / FINGER:.0f} fingers of {FINGER} um)")
    print(f"main pfet W             {MAIN_P:7.1f} um  ({MAIN_P / FINGER:.0f} fingers of {FINGER} um)")
    print(f"  time constant         {tau * 1e12:7.0f} ps  ({100 * (tau / tau_best - 1):.1f} % above optimum)")
    print(f"  VH total              {c_total:7.1f} fF")
    for corner in SUPPLY:
        print(f"  R_on {corner:8}         {on_resistance(corner, MAIN_N, MAIN_P):7.1f} ohm  (no body bias)")

    # ------------------------------------------------------------------------------
    # Dummies
    # ------------------------------------------------------------------------------
    print(f"dummy nfet W            {DUMMY_N * MAIN_N:7.1f} um  (pedestal balance, not half size)")
    print(f"dummy pfet W            {DUMMY_P * MAIN_P:7.1f} um")


if __name__ == "__main__":
    main()
