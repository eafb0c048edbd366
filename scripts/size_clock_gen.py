# ==============================================================================
# size_clock_gen.py : clock phase generator sizes from the tables
# ==============================================================================
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import lookup  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
FS_HZ = 200e6
LATCHES = 15

# Loads, W and L in um
PHI1_GATES = [("nfet_01v8_lvt", 8.0, 0.15), ("pfet_01v8_lvt", 8.0, 0.35)]
PHI1B_GATES = [("pfet_01v8_lvt", 16.0, 0.35), ("nfet_01v8_lvt", 4.0, 0.15)]
LATCH_CLK_GATES = [("nfet_01v8", 2.0, 0.15)] + [("pfet_01v8", 0.42, 0.15)] * 4
WIRE_FF = 10.0
BUS_FF = 200 * 0.1

# Chosen sizes (Wn, Wp), pfets at L 0.18
PFET_L = 0.18
DRIVERS = {
    "d1 (PHI1)": (6.0, 13.0),
    "d1b (PHI1B)": (6.0, 16.0),
    "p3 (PHI2)": (14.0, 52.0),
}
PREDRIVERS = [("p2", 4.0, 12.0), ("p1", 1.2, 4.0)]
CHAIN_L = 0.3

# Targets
EDGE_TARGET_PS = {"tt": 55.0, "ss_cold": 70.0}
GAP_RISE_PS = 300.0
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
    # PHI1 low delay
    # --------------------------------------------------------------------------
    # FO1 stage taken as 0.4 FO4 (parasitic 1, effort 1, against 5 for FO4).
    # The delay inverter drives only the latch gate, so it slows with L.
    fo1 = 0.4 * fo4_ps("tt")
    fixed = fo1 + 3 * fo4_ps("tt")
    chain = fo1 * CHAIN_L / 0.15
    total = fixed + chain
    print(f"gap_rise at tt: latch gate and three PHI2 stages {fixed:.0f} ps, "
          f"L {CHAIN_L} delay inverter {chain:.0f} ps, {total:.0f} ps for {GAP_RISE_PS:.0f} ps")
    for corner in ("ss_cold", "ff_hot"):
        scale = fo4_ps(corner) / fo4_ps("tt")
        print(f"  {corner:8s} FO4 {scale:.2f}x tt, gap_rise {total * scale:.0f} ps")

    # --------------------------------------------------------------------------
    # Power
    # --------------------------------------------------------------------------
    switched = sum(loads.values()) + 2 * sum(sum(size) for size in DRIVERS.values())
    power = switched * 1e-15 * CORNERS["tt"] ** 2 * FS_HZ * 1e6
    print(f"switched load {switched:.0f} fF, {power:.0f} uW at tt and 200 MHz "
          f"before predrivers and crossover current")


if __name__ == "__main__":
    main()
