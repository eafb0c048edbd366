# ==============================================================================
# tables.py : gm/ID and delay tables from ngspice sweeps
# ==============================================================================
"""Writes tables/gmid_CORNER.csv and tables/delay.csv under build/."""
import csv
import pathlib
import sys

import numpy as np

from haalo import kit, spice

DEVICES = {
    "nfet_01v8":     {"polarity": 1,  "lengths": [0.15, 0.25, 0.5, 1.0]},
    "nfet_01v8_lvt": {"polarity": 1,  "lengths": [0.15, 0.25, 0.33, 0.5, 1.0]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.25, 0.5, 1.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0]},
}
WIDTH = 2.0
VDS = 0.6
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]
OUT = kit.ROOT / "build" / "tables"


def gmid_deck(device, info):
    sign = info["polarity"]
    model = f"sky130_fd_pr__{device}"
    lines = ["gm/ID sweep", ".include corner.spice", f"vg g 0 0"]
    saves = []
    for index, length in enumerate(info["lengths"]):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} "
                     f"as={WIDTH * 0.29} ad={WIDTH * 0.29} ps={2 * WIDTH + 0.58} pd={2 * WIDTH + 0.58}")
        saves += [f"@m.xm{index}.m{model}[{name}]" for name in QUANTITIES]
    stop = sign * 1.8
    step = sign * 0.01
    lines += [".control", "set num_threads=1", "save g " + " ".join(saves),
              f"dc vg 0 {stop} {step}", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid(corner):
    rows = []
    for device, info in DEVICES.items():
        folder = OUT / "runs" / f"{device}_{corner}"
        spice.run(gmid_deck(device, info), folder, corner)
        data = np.loadtxt(folder / "sweep.txt", skiprows=1)
        sign = info["polarity"]
        for index, length in enumerate(info["lengths"]):
            base = 1 + index * len(QUANTITIES)
            block = dict(zip(QUANTITIES, data[:, base:base + len(QUANTITIES)].T))
            for point in range(len(data)):
                current = abs(block["id"][point]) / WIDTH
                if current < 1e-9:
                    continue
                gm = block["gm"][point]
                cgg = block["cgg"][point]
                rows.append({
                    "device": device, "l_um": length, "vgs": round(abs(data[point, 0]), 3),
                    "id_ua_per_um": current * 1e6,
                    "gm_id": gm / (current * WIDTH),
                    "gm_gds": gm / block["gds"][point] if block["gds"][point] > 0 else float("nan"),
                    "ft_ghz": gm / (2 * np.pi * cgg) / 1e9 if cgg > 0 else float("nan"),
                    "cgg_ff_per_um": cgg / WIDTH * 1e15,
                    "vth": abs(block["vth"][point]),
                    "vdsat": abs(block["vdsat"][point]),
                })
    path = OUT / f"gmid_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


DELAY_DECK = """FO4 inverter delay
.include corner.spice
.param wn={wn} wp={wp}
.subckt inv a y vdd
xn y a 0 0 sky130_fd_pr__{nmos} w={{wn}} l=0.15 as={{wn*0.29}} ad={{wn*0.29}} ps={{2*wn+0.58}} pd={{2*wn+0.58}}
xp y a vdd vdd sky130_fd_pr__{pmos} w={{wp}} l={lp} as={{wp*0.29}} ad={{wp*0.29}} ps={{2*wp+0.58}} pd={{2*wp+0.58}}
.ends
vdd vdd 0 {{vdd}}
vin in 0 pulse(0 {{vdd}} 0.2n 30p 30p 1n 2n)
x1 in a vdd inv
x2 a b vdd inv
x3 b c vdd inv
x3l b c1 vdd inv
x3m b c2 vdd inv
x3n b c3 vdd inv
x4 c d vdd inv
x4l c d1 vdd inv
x4m c d2 vdd inv
x4n c d3 vdd inv
.control
set num_threads=1
tran 1p 2.2n
meas tran tphl trig v(b) val={half} rise=1 targ v(c) val={half} fall=1
meas tran tplh trig v(b) val={half} fall=1 targ v(c) val={half} rise=1
print tphl tplh
.endc
.end
"""


def delay(corners):
    rows = []
    flavours = [("nfet_01v8", "pfet_01v8", 0.15), ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.35)]
    for corner in corners:
        for nmos, pmos, lp in flavours:
            for wn in (0.42, 1.0, 2.0):
                wn_eff = max(wn, 0.42)
                wp = 2 * wn_eff
                folder = OUT / "runs" / f"delay_{nmos}_{wn}_{corner}"
                log = spice.run(DELAY_DECK.format(wn=wn_eff, wp=wp, nmos=nmos, pmos=pmos, lp=lp,
                                                  half=kit.corners()[corner]["vdd"] / 2),
                                folder, corner)
                values = spice.figures(log)
                rows.append({"corner": corner, "nmos": nmos, "pmos": pmos, "wn_um": wn_eff,
                             "wp_um": wp, "tphl_ps": values["tphl"] * 1e12,
                             "tplh_ps": values["tplh"] * 1e12,
                             "fo4_ps": 0.5 * (values["tphl"] + values["tplh"]) * 1e12})
    path = OUT / "delay.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return path


def main():
    names = sys.argv[1:] or list(kit.corners())
    for corner in names:
        print("wrote", gmid(corner))
    print("wrote", delay(names))


if __name__ == "__main__":
    main()
