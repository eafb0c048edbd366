# ==============================================================================
# size_preamp.py : preamplifier sizes from the gm/ID tables
# ==============================================================================
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from haalo import lookup  # noqa: E402

A_VT_NLVT = 5.46     # mV um
A_VT_PLVT = 10.89    # mV um
TAIL_UA = 50.0
GAIN = 4.0

PAIR_W, PAIR_L = 12.0, 0.33
LOAD_W, LOAD_L = 1.8, 0.5
TAIL_W, TAIL_L = 16.0, 0.5


def at_current(corner, device, length, width, current_ua, column):
    rows = [row for row in lookup.table(corner)
            if row["device"] == device and abs(float(row["l_um"]) - length) < 1e-9]
    density = [float(row["id_ua_per_um"]) for row in rows]
    values = [float(row[column]) for row in rows]
    target = current_ua / width
    for index in range(1, len(density)):
        if density[index - 1] <= target <= density[index]:
            share = (target - density[index - 1]) / (density[index] - density[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SystemExit(f"{device} at {target:.2f} uA/um is off the table")


def main():
    half = TAIL_UA / 2
    print(f"{'corner':8} {'pair gm/ID':>10} {'load gm/ID':>10} {'gain':>6} {'V_SG load':>9} {'tail Vdsat':>10}")
    for corner in ("tt", "ss_cold", "ff_hot"):
        pair = at_current(corner, "nfet_01v8_lvt", PAIR_L, PAIR_W, half, "gm_id")
        load = at_current(corner, "pfet_01v8_lvt", LOAD_L, LOAD_W, half, "gm_id")
        vsg = at_current(corner, "pfet_01v8_lvt", LOAD_L, LOAD_W, half, "vgs")
        vdsat = at_current(corner, "nfet_01v8", TAIL_L, TAIL_W, TAIL_UA, "vdsat")
        print(f"{corner:8} {pair:10.1f} {load:10.1f} {pair / load:6.2f} {vsg:9.3f} {vdsat:10.3f}")

    pair_sigma = A_VT_NLVT * math.sqrt(2) / math.sqrt(PAIR_W * PAIR_L)
    load_sigma = A_VT_PLVT * math.sqrt(2) / math.sqrt(LOAD_W * LOAD_L) / GAIN
    print(f"pair sigma {pair_sigma:.2f} mV, load sigma at the input {load_sigma:.2f} mV")


if __name__ == "__main__":
    main()
