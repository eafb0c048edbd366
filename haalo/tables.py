# ==============================================================================
# tables.py : gm/ID and FO4 delay tables at one corner
# ==============================================================================
import csv
import math
import pathlib

import numpy as np

from haalo import spice

DEVICES = {
    "nfet_01v8":     {"polarity": 1,  "lengths": [0.15, 0.25, 0.5, 1.0]},
    "nfet_01v8_lvt": {"polarity": 1,  "lengths": [0.15, 0.25, 0.33, 0.5, 1.0]},
    "pfet_01v8":     {"polarity": -1, "lengths": [0.15, 0.25, 0.5, 1.0]},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0]},
}
WIDTH      = 2.0
VDS        = 0.6
QUANTITIES = ["id", "gm", "gds", "cgg", "vth", "vdsat"]

# nmos, pmos and pmos length of each flavour, with the pmos twice as wide
FLAVOURS    = [("nfet_01v8", "pfet_01v8", 0.15), ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.35)]
NMOS_WIDTHS = [0.42, 1.0, 2.0]


# ------------------------------------------------------------------------------
# gm/ID sweeps
# ------------------------------------------------------------------------------
def gmid_deck(header, device, info):
    sign = info["polarity"]
    model = f"sky130_fd_pr__{device}"
    junction = f"as={WIDTH * 0.29} ad={WIDTH * 0.29} ps={2 * WIDTH + 0.58} pd={2 * WIDTH + 0.58}"
    lines = ["gm/ID sweep", f'.include "{header}"', "vg g 0 0"]
    saves = []
    for index, length in enumerate(info["lengths"]):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} {junction}")
        saves += [f"@m.xm{index}.m{model}[{name}]" for name in QUANTITIES]
    lines += [".control", "set num_threads=1", "save g " + " ".join(saves),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}", "set wr_singlescale", "set wr_vecnames",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid(folder, header):
    rows = []
    for device, info in DEVICES.items():
        run_folder = folder / f"gmid_{device}"
        spice.run(gmid_deck(header, device, info), run_folder)
        try:
            data = np.loadtxt(run_folder / "sweep.txt", skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise spice.SpiceError(f"unreadable sweep in {run_folder}: {error}") from error
        if data.shape[1] != 1 + len(info["lengths"]) * len(QUANTITIES) or len(data) < 2:
            raise spice.SpiceError(f"sweep in {run_folder} has shape {data.shape}")

        for index, length in enumerate(info["lengths"]):
            base = 1 + index * len(QUANTITIES)
            block = dict(zip(QUANTITIES, data[:, base:base + len(QUANTITIES)].T))
            for point in range(len(data)):
                current = abs(block["id"][point]) / WIDTH
                if current < 1e-9:
                    continue
                gm, gds, cgg = block["gm"][point], block["gds"][point], block["cgg"][point]
                rows.append({
                    "device":        device,
                    "l_um":          length,
                    "vgs":           round(abs(data[point, 0]), 3),
                    "id_ua_per_um":  current * 1e6,
                    "gm_id":         gm / (current * WIDTH),
                    "gm_gds":        gm / gds if gds > 0 else float("nan"),
                    "ft_ghz":        gm / (2 * math.pi * cgg) / 1e9 if cgg > 0 else float("nan"),
                    "cgg_ff_per_um": cgg / WIDTH * 1e15,
                    "vth":           abs(block["vth"][point]),
                    "vdsat":         abs(block["vdsat"][point]),
                })
        if not any(row["device"] == device for row in rows):
            raise spice.SpiceError(f"{device} carries no current anywhere in its sweep")
    return rows


# ------------------------------------------------------------------------------
# FO4 inverter delay
# ------------------------------------------------------------------------------
DELAY_DECK = """FO4 inverter delay
.include "{header}"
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


def delay(folder, header, corner, vdd):
    rows = []
    for nmos, pmos, pmos_length in FLAVOURS:
        for wn in NMOS_WIDTHS:
            wp = 2 * wn
            run_folder = folder / f"delay_{nmos}_{wn}"
            log = spice.run(DELAY_DECK.format(header=header, wn=wn, wp=wp, nmos=nmos, pmos=pmos,
                                              lp=pmos_length, half=vdd / 2), run_folder)
            values = spice.figures(log)
            if not all(values.get(name, 0) > 0 for name in ("tphl", "tplh")):
                raise spice.SpiceError(f"no FO4 delay measured in {run_folder}")
            rows.append({"corner": corner, "nmos": nmos, "pmos": pmos, "wn_um": wn, "wp_um": wp,
                         "tphl_ps": values["tphl"] * 1e12, "tplh_ps": values["tplh"] * 1e12,
                         "fo4_ps": 0.5 * (values["tphl"] + values["tplh"]) * 1e12})
    return rows


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    try:
        folder = pathlib.Path(spice.setting("DIR"))
        corner = spice.setting("CORNER")
        vdd = float(spice.setting("VDD"))
        header = spice.header()
        gmid_rows = gmid(folder, header)
        delay_rows = delay(folder, header, corner, vdd)
    except spice.SpiceError as error:
        raise SystemExit(f"tables: {error}")

    write(folder / f"gmid_{corner}.csv", gmid_rows)
    write(folder / f"delay_{corner}.csv", delay_rows)
    print(f"gmid_rows = {len(gmid_rows)}")
    print(f"fo4_min_ps = {min(row['fo4_ps'] for row in delay_rows):.2f}")


if __name__ == "__main__":
    main()
