# ==============================================================================
# size_clock_gen.py : clock phase generator sizes from the tables
# ==============================================================================
import csv
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import lookup  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
FS_HZ = 200e6
LATCHES = 15

# Loads, W and L in um
PHI1_GATES = [("nfet_01v8_lvt", 8.0, 0.15), ("pfet_01v8_lvt", 8.0, 0.35)]
PHI1B_GATES = [("pfet_01v8_lvt", 16.0, 0.35), ("nfet_01v8_lvt", 4.0, 0.15)]
LATCH_CLK_GATES = [("nfet_01v8", 2.0, 0.15)] + [("pfet_01v8", 0.42, 0.15)] * 4
EQ_GATES = [("nfet_01v8_lvt", 1.0, 0.15)] * LATCHES
EQB_GATES = [("pfet_01v8_lvt", 2.0, 0.35)] * LATCHES
WIRE_FF = 10.0
BUS_FF = 200 * 0.1
EQ_BUS_FF = 20.0

# Chosen sizes (Wn, Wp), pfets at L 0.18
PFET_L = 0.18
DRIVERS = {
    "d1 (PHI1)": (6.0, 13.0),
    "d1b (PHI1B)": (6.0, 16.0),
    "p3 (PHI2)": (14.0, 52.0),
    "eq (EQ)": (2.5, 2.5),
    "eqb2 (EQB)": (7.0, 20.0),
}
PREDRIVERS = [("p2", 6.0, 12.0), ("p1", 1.2, 4.0)]

# PHI2 ramp: the bias diode and the ramp mirror at L 0.5, the replica an nfet
# gate beside a small MIM
BIAS_UA = 20.0
DIODE_W = 12.8
MIRROR_W = 16.0
MIM_SIDE = 1.0
GATE_W, GATE_L = 1.8, 1.0
# nfet_01v8 gate in inversion, fF/um2, taken as the same at every corner. The
# gate leaves inversion over the low end of the swing, so the estimate runs
# about a quarter over the block bench (811 ps at tt).
COX_FF = 8.3
# Ramp node besides the MIM: trip inverter gates, precharge, switch and
# bleeder drains, estimated
RAMP_PARASITIC_FF = 4.0
# MIM area and perimeter capacitance, fF/um2 and fF/um, from the kit's
# res_*__cap_*__lin.spice files that each corner includes
MIM = {"tt": (2.00, 0.19), "ss_cold": (2.231, 0.35), "ff_hot": (1.778, 0.03)}
# Preamplifier pair for the C/gm comparison: 25 uA in W 12 L 0.33
PAIR = ("nfet_01v8_lvt", 0.33, 25.0 / 12.0)

# Targets
EDGE_TARGET_PS = {"tt": 55.0, "ss_cold": 70.0}
PHI2_DELAY_PS = 800.0
# 10-90 time over C * VDD / I_sat, fitted to the far-end PHI2 edges of the
# block bench (input slew and self-load)
EDGE_FACTOR = 1.3
# Off current per um at ff_hot, VDS 1.98 V, from the one-off leakage deck in
# build/work/clock_gen/leak_ff_hot; the tables start above the subthreshold region.
LEAK_NA_PER_UM = {0.15: 52.3, 0.18: 2.5}


def gate_ff(corner, gates):
    vdd = CORNERS[corner]
    return sum(width * lookup.at_vgs(corner, device, length, vdd, "cgg_ff_per_um")
               for device, width, length in gates)


def drive_ua_per_um(corner, device, length):
    """Saturated current at VGS = VDD, linear in L between the 0.15 and 0.25 rows."""
    vdd = CORNERS[corner]
    short = lookup.at_vgs(corner, device, 0.15, vdd, "id_ua_per_um")
    if length <= 0.15:
        return short
    long = lookup.at_vgs(corner, device, 0.25, vdd, "id_ua_per_um")
    return short + (long - short) * (length - 0.15) / 0.10


def edge_ps(corner, load_ff, width, device, length):
    current_ua = width * drive_ua_per_um(corner, device, length)
    return EDGE_FACTOR * load_ff * CORNERS[corner] / current_ua * 1e3


def lookup_gm_id(corner):
    device, length, density = PAIR
    rows = [row for row in lookup.table(corner)
            if row["device"] == device and abs(float(row["l_um"]) - length) < 1e-9]
    current = [float(row["id_ua_per_um"]) for row in rows]
    gm_id = [float(row["gm_id"]) for row in rows]
    return float(np.interp(density, current, gm_id))


def fo4_ps(corner):
    path = lookup.TABLES / "delay.csv"
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["corner"] == corner and row["nmos"] == "nfet_01v8" and float(row["wn_um"]) == 1.0:
                return float(row["fo4_ps"])
    raise SystemExit(f"no FO4 row for {corner} in {path}")


def main():
    # --------------------------------------------------------------------------
    # Loads
    # --------------------------------------------------------------------------
    loads = {
        "d1 (PHI1)": gate_ff("tt", PHI1_GATES) + WIRE_FF,
        "d1b (PHI1B)": gate_ff("tt", PHI1B_GATES) + WIRE_FF,
        "p3 (PHI2)": LATCHES * gate_ff("tt", LATCH_CLK_GATES) + BUS_FF,
        "eq (EQ)": gate_ff("tt", EQ_GATES) + EQ_BUS_FF,
        "eqb2 (EQB)": gate_ff("tt", EQB_GATES) + EQ_BUS_FF,
    }
    print("loads at tt, gate at VGS = VDD")
    for name, value in loads.items():
        print(f"  {name:12s} {value:6.1f} fF")

    # --------------------------------------------------------------------------
    # pfet length
    # --------------------------------------------------------------------------
    loss = 1 - drive_ua_per_um("tt", "pfet_01v8", PFET_L) / drive_ua_per_um("tt", "pfet_01v8", 0.15)
    print(f"pfet L {PFET_L}: off current {LEAK_NA_PER_UM[PFET_L]} nA/um at ff_hot "
          f"against {LEAK_NA_PER_UM[0.15]} at L 0.15, drive {100 * loss:.0f} % lower")

    # --------------------------------------------------------------------------
    # Drivers
    # --------------------------------------------------------------------------
    for name, (wn, wp) in DRIVERS.items():
        load = loads[name] + (wn + wp) * 0.5
        for corner in ("tt", "ss_cold"):
            fall = edge_ps(corner, load, wn, "nfet_01v8", 0.15)
            rise = edge_ps(corner, load, wp, "pfet_01v8", PFET_L)
            print(f"{name:12s} Wn {wn:4.1f} Wp {wp:4.1f} {corner:8s} "
                  f"fall {fall:5.1f} ps rise {rise:5.1f} ps (model)")
    wn, wp = DRIVERS["p3 (PHI2)"]
    load = loads["p3 (PHI2)"] + (wn + wp) * 0.5
    for corner, target in EDGE_TARGET_PS.items():
        need = EDGE_FACTOR * load * CORNERS[corner] / target * 1e3
        print(f"p3 needs Wn {need / drive_ua_per_um(corner, 'nfet_01v8', 0.15):4.1f} "
              f"Wp {need / drive_ua_per_um(corner, 'pfet_01v8', PFET_L):4.1f} "
              f"for {target:.0f} ps at {corner}")

    # --------------------------------------------------------------------------
    # PHI2 predrivers
    # --------------------------------------------------------------------------
    stage_in = sum(DRIVERS["p3 (PHI2)"])
    for name, wn, wp in PREDRIVERS:
        print(f"{name:12s} Wn {wn:4.1f} Wp {wp:4.1f} fanout {stage_in / (wn + wp):3.1f}")
        stage_in = wn + wp

    # --------------------------------------------------------------------------
    # PHI2 ramp
    # --------------------------------------------------------------------------
    # The ramp falls from VDD to the trip inverter's threshold, near VDD/2,
    # and the latch gate and three PHI2 stages follow it. FO1 taken as 0.4 FO4
    # (parasitic 1, effort 1, against 5 for FO4).
    ramp_ua = BIAS_UA * MIRROR_W / DIODE_W
    chain = 0.4 * fo4_ps("tt") + 3 * fo4_ps("tt")
    swing = CORNERS["tt"] / 2
    replica_gate_ff = COX_FF * GATE_W * GATE_L
    need_ff = ramp_ua * (PHI2_DELAY_PS - chain) / swing * 1e-3 - RAMP_PARASITIC_FF
    area, edge = MIM["tt"]
    mim_ff = area * MIM_SIDE ** 2 + 4 * edge * MIM_SIDE
    print(f"ramp {ramp_ua:.0f} uA, chain {chain:.0f} ps at tt: {need_ff:.1f} fF for "
          f"{PHI2_DELAY_PS:.0f} ps, drawn gate {replica_gate_ff:.1f} fF and MIM {mim_ff:.1f} fF, "
          f"{swing / ramp_ua * 1e3:.0f} ps/fF")
    gm_id_tt = lookup_gm_id("tt")
    for corner in CORNERS:
        area, edge = MIM[corner]
        cap = area * MIM_SIDE ** 2 + 4 * edge * MIM_SIDE + replica_gate_ff + RAMP_PARASITIC_FF
        delay = chain * fo4_ps(corner) / fo4_ps("tt") + cap * CORNERS[corner] / 2 / ramp_ua * 1e3
        c_over_gm = (area / MIM["tt"][0]) * gm_id_tt / lookup_gm_id(corner)
        print(f"  {corner:8s} ramp node {cap:4.1f} fF, PHI2 delay {delay:4.0f} ps, "
              f"pair C/gm {c_over_gm:.2f}x tt")

    # --------------------------------------------------------------------------
    # Power
    # --------------------------------------------------------------------------
    switched = sum(loads.values()) + 2 * sum(sum(size) for size in DRIVERS.values())
    power = switched * 1e-15 * CORNERS["tt"] ** 2 * FS_HZ * 1e6
    print(f"switched load {switched:.0f} fF, {power:.0f} uW at tt and 200 MHz "
          f"before predrivers and crossover current")


if __name__ == "__main__":
    main()
