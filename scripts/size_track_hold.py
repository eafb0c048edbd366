# ==============================================================================
# size_track_hold.py : bootstrapped switch, dummy and capacitor sizes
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
TRACK_NS = 2.48
SETTLE_V = 0.03125 / 4
STEP_V = 0.5
GAIN_HZ = 96.875e6
GAIN_DB = -0.5

# largest comparator row load on VH, from a sweep of the row alone
ROW_FF = 340.0

# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------
N_LENGTH = 0.15
P_LENGTH = 0.35
MAIN_N = 16.0
MAIN_P = 6.0
DUMMY_N = 12.0
DUMMY_P = 3.6

# boosted gate over VDD, from GATE minus VIN in track_hold (0.80 at ff_hot)
BOOST = 0.8

# MIM sides in um: hold, PHI1B kick, boost
HOLD_SIDE = 2.0
KICK_SIDE = 1.35
BOOST_SIDE = 11.0

# kit MIM density and edge growth (typical)
MIM_FF_PER_UM2 = 2.0
MIM_DW_UM = 0.15


def conductance(corner, device, length, vgs):
    """Channel conductance per um near zero V_DS, taken as the saturated gm."""
    gm_id = lookup.at_vgs(corner, device, length, vgs, "gm_id")
    current = lookup.at_vgs(corner, device, length, vgs, "id_ua_per_um")
    return gm_id * current * 1e-6


def on_resistance(corner, width_n, width_p):
    supply = SUPPLY[corner]
    worst = 0.0
    for level in LEVELS:
        g_n = conductance(corner, "nfet_01v8_lvt", N_LENGTH, BOOST * supply) * width_n
        g_p = conductance(corner, "pfet_01v8_lvt", P_LENGTH, level) * width_p
        worst = max(worst, 1.0 / (g_n + g_p))
    return worst


def mim_ff(side):
    return MIM_FF_PER_UM2 * (side + MIM_DW_UM) ** 2


def main():
    # ------------------------------------------------------------------------------
    # Budgets as time constants
    # ------------------------------------------------------------------------------
    tau_settle = TRACK_NS * 1e-9 / math.log(STEP_V / SETTLE_V)
    ratio = 10 ** (-GAIN_DB / 10) - 1
    tau_gain = math.sqrt(ratio) / (2 * math.pi * GAIN_HZ)
    print(f"settling tau limit      {tau_settle * 1e12:7.0f} ps  ({STEP_V} V to 1/4 LSB in {TRACK_NS} ns)")
    print(f"bandwidth tau limit     {tau_gain * 1e12:7.0f} ps  ({GAIN_DB} dB at {GAIN_HZ / 1e6} MHz)")
    print(f"row through the source  {SOURCE_OHM * ROW_FF * 1e-3:7.0f} ps  ({ROW_FF:.0f} fF, no switch)")

    # ------------------------------------------------------------------------------
    # Main switch
    # ------------------------------------------------------------------------------
    # The boosted gate holds V_GS near 0.8 VDD, so the nfet channel is no
    # load on the signal and R_on only adds R_on times the row.
    print(f"main nfet W             {MAIN_N:7.1f} um  (gate at VIN + {BOOST} VDD)")
    print(f"main pfet W             {MAIN_P:7.1f} um")
    for corner in SUPPLY:
        r_on = on_resistance(corner, MAIN_N, MAIN_P)
        tau = (SOURCE_OHM + r_on) * ROW_FF * 1e-15
        print(f"  R_on {corner:8}         {r_on:7.1f} ohm  (tau with the row {tau * 1e12:.0f} ps, saturated gm as conductance)")

    # ------------------------------------------------------------------------------
    # Dummies and capacitors
    # ------------------------------------------------------------------------------
    # Dummy widths and the kick come from a least-squares fit of the pedestal
    # at three levels and three corners, not from half the main device.
    print(f"dummy nfet W            {DUMMY_N:7.1f} um  ({DUMMY_N / MAIN_N:.2f} of the main nfet)")
    print(f"dummy pfet W            {DUMMY_P:7.1f} um  ({DUMMY_P / MAIN_P:.2f} of the main pfet)")
    print(f"C_H                     {mim_ff(HOLD_SIDE):7.1f} fF  ({HOLD_SIDE} um side)")
    print(f"PHI1B kick              {mim_ff(KICK_SIDE):7.1f} fF  ({KICK_SIDE} um side)")
    print(f"boost capacitor         {mim_ff(BOOST_SIDE):7.1f} fF  ({BOOST_SIDE} um side)")


if __name__ == "__main__":
    main()
