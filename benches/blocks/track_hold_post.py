# ==============================================================================
# track_hold_post.py : track-and-hold steps, pedestal, dip and stress
# ==============================================================================
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent))
from haalo import measure  # noqa: E402

PORTS = ["vin", "vh", "phi1", "phi1b", "vdd", "vss"]
INSTANCE = "xdut"
LSB = 0.5 / 16

# level, first and last ns of each held input in the deck
LEVELS = {"lo": (0.75, 0.0, 20.0), "hi": (1.25, 20.0, 40.0), "mid": (1.0, 60.0, 80.0)}
STEPS = {"up": 20.0, "down": 40.0}
HELD_AFTER = 1.5
DIP_SPAN = 1.5
STRESS_FROM = 10.0


def devices(path):
    """Terminal nodes of every element of the track_hold subcircuit."""
    lines, inside, ports = [], False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "track_hold"
            if inside:
                ports = [word.lower() for word in words[2:]]
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+":
            lines[-1] += " " + " ".join(words[1:])
        elif inside:
            lines.append(" ".join(words))
    if ports is None or len(ports) != len(PORTS):
        raise SystemExit(f"{path} has no track_hold with ports {' '.join(PORTS)}")
    bench = dict(zip(ports, PORTS))
    found = {}
    for line in lines:
        words = [word.lower() for word in line.split()]
        if words[0][0] == "c":
            terminals = words[1:3]
        elif words[0][0] == "x":
            model = [i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
            if not model:
                raise SystemExit(f"{words[0]} is not a kit device")
            terminals = words[1:model[0]]
        else:
            raise SystemExit(f"{words[0]} is an element the stress check does not read")
        found[words[0]] = [bench.get(node, f"{INSTANCE}.{node}") for node in terminals]
    if not found:
        raise SystemExit(f"no devices in the track_hold of {path}")
    return found


def edges_between(edges, start, stop):
    inside = edges[(edges > start) & (edges < stop)]
    if inside.size == 0:
        raise SystemExit(f"no phase edge between {start} and {stop} ns")
    return inside


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    parts = devices(folder / "cells.spice")
    names = sorted({node for terminals in parts.values() for node in terminals} | set(PORTS))
    record = measure.read_record(folder / "track_hold.txt", ["time", "src"] + names)
    time = record["time"] * 1e9
    vin, vh, src = record["vin"], record["vh"], record["src"]
    tracks = measure.clock_edges(time, record["phi1"], vdd / 2, rising=True)
    holds = measure.clock_edges(time, record["phi1b"], vdd / 2, rising=True)

    def held(instant):
        return float(measure.sample_at(time, vh, instant + HELD_AFTER))

    # settling: first hold after each step against the last of that level
    errors = []
    for label, step in STEPS.items():
        after = edges_between(holds, step, step + 20.0)
        errors.append(abs(held(after[0]) - held(after[-1])))
    print(f"step_err_lsb = {max(errors) / LSB:.5f}")

    # held inputs: error of the last sample of each level, dips at each track start
    pedestals, starts = [], []
    for label, (level, first, last) in LEVELS.items():
        instant = edges_between(holds, first, last)[-1]
        if abs(float(measure.sample_at(time, src, instant)) - level) > 1e-6:
            raise SystemExit(f"the input is not at {level} V at {instant:.2f} ns")
        pedestal = 1e3 * (held(instant) - level)
        pedestals.append(pedestal)
        print(f"pedestal_{label}_mv = {pedestal:.4f}")
        starts.extend(edges_between(tracks, first + 1.0, last))
    print(f"pedestal_max_mv = {max(abs(value) for value in pedestals):.4f}")
    print(f"pedestal_spread_mv = {max(pedestals) - min(pedestals):.4f}")
    print(f"vin_dip_mv = {1e3 * measure.largest_drop(time, vin, starts, DIP_SPAN):.4f}")
    print(f"vh_dip_mv = {1e3 * measure.largest_drop(time, vh, starts, DIP_SPAN):.4f}")

    # every terminal pair of every device, over both steps and the held levels
    nodes = {name: record[name] for name in names}
    volts, device, first, second, when = measure.terminal_stress(time, nodes, parts, STRESS_FROM)
    print(f"stress_max_v = {volts:.4f}")
    print(f"# on {device}, {first} to {second}, at {when:.3f} ns")
    phases = np.concatenate([record["phi1"][time >= STRESS_FROM], record["phi1b"][time >= STRESS_FROM]])
    print(f"phase_overshoot_mv = {1e3 * max(phases.max() - vdd, -phases.min()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"track_hold: {error}")
