#!/usr/bin/env python3
# ==============================================================================
# core_gds.py : comparator core layout, four slices and ladder
# ==============================================================================
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "core.gds")
DEVICE_DIR = os.path.join(ROOT, "build", "core_devices")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
NWELL = (64, 20)
TAP   = (65, 44)
DIFF  = (65, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LVTN  = (125, 44)
IMPLANTS = [NSDM, PSDM, LVTN]
TEXT  = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# ------------------------------------------------------------------------------
# Kit devices that can be drawn
# ------------------------------------------------------------------------------
MOSFETS = {
    "sky130_fd_pr__nfet_01v8":     dict(well="VSS", lmin=0.15),
    "sky130_fd_pr__nfet_01v8_lvt": dict(well="VSS", lmin=0.15),
    "sky130_fd_pr__pfet_01v8":     dict(well="VDD", lmin=0.15),
    "sky130_fd_pr__pfet_01v8_lvt": dict(well="VDD", lmin=0.35),
}
RESISTOR = "sky130_fd_pr__res_high_po"
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
FINGER_MIN = 0.42

# ------------------------------------------------------------------------------
# Slice floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up. A device drawn in several units appears once per
# unit, and "dummy" draws one more unit with every terminal on VSS. A row holds
# one device type, because its implants are drawn as one box over the row.
# Every row mirrors about the slice centre line with the devices of MIRROR
# exchanged, and the right half is drawn reflected, so each differential net
# sees the same wiring as its partner. The OUTN side is on the left. A row of
# odd length centres its middle device on the line, which must be a single
# finger joining a net on its left to that net's partner on its right.
# The cascodes, loads, sources and equalizer sit right over the input pair and
# under the latch inputs, so the outputs cover only the middle of the slice.
# The load sources form a cross-coupled quad over two rows, each unit two
# fingers on one shared drain to keep junction off the outputs. The loads and
# the latch p-channel rows get a well each, and the tap rows keep every
# diffusion within the 15 um latch-up distance of a tap.
SLICE_ROWS = [
    ["preamp.xtail", "preamp.xtail", "preamp.xtail", "preamp.xtail"],
    ["ptap"],
    ["dummy preamp.xpair_p", "preamp.xpair_p", "preamp.xpair_n", "preamp.xpair_p",
     "preamp.xpair_n", "dummy preamp.xpair_p"],
    ["dummy preamp.xpair_p", "preamp.xpair_n", "preamp.xpair_p", "preamp.xpair_n",
     "preamp.xpair_p", "dummy preamp.xpair_p"],
    ["ptap"],
    ["preamp.xcasc_p", "preamp.xcasc_n", "preamp.xcasc_p", "preamp.xcasc_n"],
    ["preamp.xload_p", "preamp.xload_n"],
    ["preamp.xsrc_p", "preamp.xsrc_n"],
    ["ntap"],
    ["preamp.xsrc_n", "preamp.xsrc_p"],
    ["preamp.xeq_p"],
    ["ptap"],
    ["preamp.xeq_n"],
    ["dummy latch.xinp", "dummy latch.xinp", "latch.xinp", "latch.xinn", "dummy latch.xinp",
     "dummy latch.xinp"],
    ["latch.xcnn", "dummy latch.xinp", "latch.xinn", "latch.xinp", "dummy latch.xinp",
     "latch.xcnp"],
    ["latch.xqn", "latch.xhma", "latch.xhmb", "latch.xtail", "latch.xtail", "latch.xhnb",
     "latch.xhna", "latch.xqn"],
    ["ptap"],
    ["latch.xron", "latch.xrsn", "latch.xcpn", "latch.xcpp", "latch.xrsp", "latch.xrop"],
    ["ntap"],
    ["latch.xhqa", "latch.xhqb", "latch.xqp", "latch.xqp", "latch.xhpb", "latch.xhpa"],
]

# mirror images across the centre line
MIRROR = {
    "preamp.xpair_p": "preamp.xpair_n",
    "preamp.xcasc_p": "preamp.xcasc_n",
    "preamp.xsrc_p":  "preamp.xsrc_n",
    "preamp.xload_p": "preamp.xload_n",
    "latch.xinp":     "latch.xinn",
    "latch.xcnp":     "latch.xcnn",
    "latch.xcpp":     "latch.xcpn",
    "latch.xrop":     "latch.xron",
    "latch.xrsp":     "latch.xrsn",
    "latch.xhpa":     "latch.xhqa",
    "latch.xhpb":     "latch.xhqb",
    "latch.xhnb":     "latch.xhmb",
    "latch.xhna":     "latch.xhma",
}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

# units and fingers of a unit, where a device is not drawn as it is listed
DRAWN = {
    "preamp.xpair_p": (4, 1),
    "preamp.xpair_n": (4, 1),
    "preamp.xcasc_p": (2, 1),
    "preamp.xcasc_n": (2, 1),
    "preamp.xtail":   (4, 2),
    "preamp.xsrc_p":  (2, 2),
    "preamp.xsrc_n":  (2, 2),
    "preamp.xload_p": (1, 2),
    "preamp.xload_n": (1, 2),
    "latch.xinp":     (2, 1),
    "latch.xinn":     (2, 1),
    "latch.xtail":    (2, 1),
    "latch.xqn":      (2, 1),
    "latch.xqp":      (2, 1),
}

# block ports as slice nets; TAP and Q leave the slice, the rest run across it
BLOCK_NETS = {
    "preamp": dict(INP="VH", INN="TAP", OUTP="OUTP", OUTN="OUTN", VBN="VBN", VBP="VBP",
                   VBC="VBC", EQ="EQ", EQB="EQB", VDD="VDD", VSS="VSS"),
    "latch":  dict(INP="OUTP", INN="OUTN", CLK="CLK", Q="Q", VDD="VDD", VSS="VSS"),
}

# Ladder halves upright in one row under the slices, left to right. Half "2a"
# is the first resistor of the unit ending at tap 2. The halves of every unit
# mirror about the row centre, so a linear gradient along the segment cancels.
LADDER_ROW = ["dummy", "1a", "4b", "2a", "3b", "3a", "2b", "4a", "1b", "dummy"]

GLOBAL_NETS = ["VH", "VBN", "VBP", "VBC", "CLK", "EQ", "EQB", "VDD", "VSS"]
SLICES = 4

# ------------------------------------------------------------------------------
# Wiring rules
# ------------------------------------------------------------------------------
GAP          = 0.30   # between device cells in a row
EDGE         = 0.30   # slice edge to first device
TRACK_WIDTH  = 0.28
TRACK_PITCH  = 0.56
ROW_CLEAR    = 0.45   # device cell edge to the nearest track
COLUMN       = 0.33
LADDER_WIDTH = 0.60   # carries the ladder current
LADDER_PITCH = 1.00
PITCH_MIN    = 11.60  # eight met3 column lanes in each half of a slice


def fail(message):
    sys.exit(f"core_gds.py: {message}")


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------
def read_subckt(block):
    path = os.path.join(ROOT, "cells", f"{block}.spice")
    text = re.sub(r"\n\+", " ", open(path).read())
    ports, devices = None, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == block:
            ports = words[2:]
        elif words[0][0].lower() == "x" and ports is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            try:
                values = {key: float(value) for key, value in params.items()}
            except ValueError:
                fail(f"{block}.{words[0]}: only numeric sizes can be drawn ({params})")
            devices[words[0]] = dict(model=nodes[-1], nodes=nodes[:-1], **values)
        elif words[0].lower() == ".ends" and ports is not None:
            break
    if ports is None:
        fail(f"{path} has no .subckt {block}")
    return ports, devices


def check_mosfet(ref, device, units, fingers):
    if device["model"] not in MOSFETS:
        fail(f"{ref}: {device['model']} cannot be drawn here")
    if device.get("m", 1) != 1:
        fail(f"{ref}: m={device['m']} cannot be drawn, list the copies")
    width = device["w"] / (units * fingers)
    if width < FINGER_MIN or abs(snap(width) - width) > 1e-9:
        fail(f"{ref}: w={device['w']} in {units}x{fingers} fingers gives {width:.4f} um, "
             f"which is under {FINGER_MIN} um or off the 5 nm grid")
    length = device["l"]
    if length < MOSFETS[device["model"]]["lmin"] or abs(snap(length) - length) > 1e-9:
        fail(f"{ref}: l={device['l']} cannot be drawn")
    return snap(width)


# ------------------------------------------------------------------------------
# Device generation
# ------------------------------------------------------------------------------
def device_key(model, width, length, fingers):
    return f"{model.replace('sky130_fd_pr__', '')}_w{width}_l{length}_f{fingers}".replace(".", "p")


def generate(specs):
    os.makedirs(DEVICE_DIR, exist_ok=True)
    with open(os.path.join(DEVICE_DIR, "devices.txt"), "w") as listing:
        for key, (model, width, length, fingers) in sorted(specs.items()):
            if model == RESISTOR:
                listing.write(f"{key} {model}_{RESISTOR_WIDTHS[width]} l {length} guard 0\n")
            elif model == CAPACITOR:
                listing.write(f"{key} {model} w {width} l {length}\n")
            else:
                listing.write(f"{key} {model} w {width} l {length} nf {fingers} "
                              f"guard 0 topc 1 botc 0\n")
    for key in specs:
        if os.path.exists(os.path.join(DEVICE_DIR, f"{key}.gds")):
            os.remove(os.path.join(DEVICE_DIR, f"{key}.gds"))
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic",
                          "sky130A.magicrc")
    with open(os.path.join(DEVICE_DIR, "magic.log"), "w") as log:
        magic = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile,
                                os.path.join(ROOT, "scripts", "gen_devices.tcl")],
                               cwd=DEVICE_DIR, stdout=log, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    if magic.returncode != 0:
        fail(f"Magic stopped with code {magic.returncode}, see {DEVICE_DIR}/magic.log")
    cells = {}
    for key in specs:
        path = os.path.join(DEVICE_DIR, f"{key}.gds")
        if not os.path.exists(path):
            fail(f"Magic drew no {key}, see {DEVICE_DIR}/magic.log")
        library = gdstk.read_gds(path)
        wrapper = [cell for cell in library.top_level()][0]
        cells[key] = wrapper.references[0].cell
    return cells


def terminals(cell, model):
    """Met1 pins of a generated device: role, box in its own frame, and the
    side that its wire leaves by (sources and drains down, gates up)."""
    metal = sorted((polygon.bounding_box() for polygon in cell.polygons
                    if (polygon.layer, polygon.datatype) == MET1), key=lambda box: box[0][0])
    if model == RESISTOR:
        low, high = sorted(metal, key=lambda box: box[0][1])
        return [("r0", low, "down"), ("r1", high, "up")]
    diff = [polygon.bounding_box() for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == DIFF][0]
    pins = []
    strips = [box for box in metal if box[0][1] < diff[1][1]]
    for index, box in enumerate(strips):
        pins.append(("S" if index % 2 == 0 else "D", box, "down"))
    for box in metal:
        if box[0][1] >= diff[1][1]:
            pins.append(("G", box, "up"))
    return pins


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a box with vias, keeping margin to its edges."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = snap((x0 + x1 - (columns * pitch - space)) / 2)
    bottom = snap((y0 + y1 - (rows * pitch - space)) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)


def draw_tap(cell, x0, y0, x1, y1, implant):
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(cell, LI, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)
    via_array(cell, LICON, x0, y0, x1, y1, 0.17, 0.17, 0.165)
    via_array(cell, MCON, x0, y0, x1, y1, 0.17, 0.19, 0.165)


def pack(intervals, clearance):
    """Greedy lanes for (name, low, high) intervals; returns {name: lane}."""
    lanes, placed = [], {}
    for name, low, high in sorted(intervals, key=lambda item: item[1]):
        for index, lane_end in enumerate(lanes):
            if low > lane_end + clearance:
                lanes[index] = high
                placed[name] = index
                break
        else:
            lanes.append(high)
            placed[name] = len(lanes) - 1
    return placed


def stub_xs(items, net, direction):
    return [item["x"] + (pin["box"][0][0] + pin["box"][1][0]) / 2 for item in items
            for pin in item["pins"] if pin["net"] == net and pin["direction"] == direction]


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------
def net_mirrors(blocks):
    """Net pairs exchanged by MIRROR, from the nodes of each device pair."""
    pairs = {}
    for ref, partner in MIRROR.items():
        block, name = ref.split(".")
        other = partner.split(".")[1]
        for node, node_other in zip(blocks[block][1][name]["nodes"],
                                    blocks[block][1][other]["nodes"]):
            net = BLOCK_NETS[block].get(node, f"{block}.{node}")
            net_other = BLOCK_NETS[block].get(node_other, f"{block}.{node_other}")
            if net == net_other or net in GLOBAL_NETS or net_other in GLOBAL_NETS:
                continue
            if pairs.get(net, net_other) != net_other:
                fail(f"{ref} and {partner} pair {net} with both {pairs[net]} and {net_other}")
            pairs[net] = net_other
    return pairs


def build_slice(blocks, cells, specs_of):
    library_cell = gdstk.Cell("core_slice")
    partner = net_mirrors(blocks)

    def mirror_net(net):
        return partner.get(net, net)

    # rows, each checked against its mirror image
    rows = []
    for entries in SLICE_ROWS:
        if entries in (["ptap"], ["ntap"]):
            net = "VSS" if entries[0] == "ptap" else "VDD"
            rows.append(dict(items=[dict(tap=entries[0][0], x=0.0,
                                         pins=[dict(net=net, direction="down")])], width=0.0))
            continue
        count = len(entries)
        middle = count // 2 if count % 2 else None
        if middle is not None and (entries[middle].startswith("dummy ")
                                   or entries[middle] in MIRROR):
            fail(f"{entries[middle]} cannot sit on the centre line")
        for index, entry in enumerate(entries[:count // 2]):
            ref, image = entry.split()[-1], entries[count - 1 - index].split()[-1]
            dummy = entry.startswith("dummy ")
            if dummy != entries[count - 1 - index].startswith("dummy ") or \
                    (ref if dummy else MIRROR.get(ref, ref)) != image:
                fail(f"a row of SLICE_ROWS has no mirror image: {entries}")
        items, x = [], 0.0
        for index, entry in enumerate(entries):
            dummy = entry.startswith("dummy ")
            ref = entry.split()[-1]
            block, name = ref.split(".")
            device = blocks[block][1][name]
            cell = cells[specs_of[ref]]
            (left, bottom), (right, top) = cell.bounding_box()
            reflected = index >= (count + 1) // 2
            pins = []
            for role, box, direction in terminals(cell, device["model"]):
                node = device["nodes"]["DGS".index(role)]
                net = "VSS" if dummy else BLOCK_NETS[block].get(node, f"{block}.{node}")
                if reflected:
                    box = ((-box[1][0], box[0][1]), (-box[0][0], box[1][1]))
                pins.append(dict(net=net, box=box, direction=direction))
            if index == middle:
                sides = sorted((pin for pin in pins if pin["direction"] == "down"),
                               key=lambda pin: pin["box"][0][0])
                if len(sides) != 2 or partner.get(sides[0]["net"]) != sides[1]["net"]:
                    fail(f"{ref} on the centre line must join a net to its partner")
            items.append(dict(cell=cell, x=x + (right if reflected else -left), bottom=bottom,
                              top=top, pins=pins, model=device["model"], reflected=reflected,
                              centre=(left + right) / 2 if index == middle else None))
            x += right - left + GAP
        if len({item["model"] for item in items}) > 1:
            fail(f"a row of SLICE_ROWS mixes device types: {entries}")
        rows.append(dict(items=items, width=x - GAP + 2 * EDGE))
    pitch = snap(max([row["width"] for row in rows] + [PITCH_MIN]))
    pitch = snap(round(pitch / 0.02 + 0.499) * 0.02)
    axis = pitch / 2

    # centre each row, the right half as the exact image of the left
    for row in rows:
        items = row["items"]
        if "tap" in items[0]:
            continue
        shift = (pitch - row["width"]) / 2 + EDGE
        half = len(items) // 2
        for item in items[:half]:
            item["x"] = snap(item["x"] + shift)
        for index in range(half):
            items[-1 - index]["x"] = snap(pitch - items[index]["x"])
        if len(items) % 2:
            items[half]["x"] = snap(axis - items[half]["centre"])

    def mirrored(xs):
        return [snap(pitch - x) for x in xs]

    # each net of a pair keeps to the half that holds most of its pins
    leaning = {}
    for row in rows:
        for item in row["items"]:
            for pin in item["pins"]:
                if "box" in pin:
                    x = item["x"] + (pin["box"][0][0] + pin["box"][1][0]) / 2
                    leaning[pin["net"]] = leaning.get(pin["net"], 0) + (1 if x < axis else -1)
    left_nets = {net for net, image in partner.items()
                 if leaning.get(net, 0) - leaning.get(image, 0) > 0}

    # Channels hold the gates of the row below, then the sources and drains of
    # the row above. A net and its partner share one track where each keeps to
    # its own half, otherwise they take two adjacent tracks of equal span.
    channels, turns = [], {}
    for index in range(len(rows) + 1):
        below = rows[index - 1]["items"] if index > 0 else []
        above = rows[index]["items"] if index < len(rows) else []

        # tap stubs in a mirrored pair, clear of the gate stubs below
        for item in above:
            if "tap" in item:
                net = item["pins"][0]["net"]
                gates = stub_xs(below, net, "up")
                gates += mirrored(gates)
                clear = [snap(axis - 0.05 * step) for step in range(int((axis - EDGE) / 0.05))
                         if all(abs(axis - 0.05 * step - gate) > 0.7 for gate in gates)]
                x = clear[0] if clear else axis
                if x > axis - 0.4:
                    item["pins"] = [dict(net=net, direction="down", box=((axis - 0.13, -0.25),
                                                                        (axis + 0.13, -0.25)))]
                else:
                    item["pins"] = [dict(net=net, direction="down",
                                         box=((side - 0.13, -0.25), (side + 0.13, -0.25)))
                                    for side in (x, pitch - x)]

        lower = list(dict.fromkeys(pin["net"] for item in below for pin in item["pins"]
                                   if pin["direction"] == "up"))
        upper = list(dict.fromkeys(pin["net"] for item in above for pin in item["pins"]
                                   if pin["direction"] == "down"))

        # A net of its own image on both sides can share the middle track
        # where its stubs from above and below keep their vias apart.
        shared = [net for net in lower if net in upper and mirror_net(net) == net and all(
            abs(x_down - x_up) > 0.7 for x_down in stub_xs(above, net, "down")
            for x_up in stub_xs(below, net, "up"))][:1]

        def groups(nets, direction, items):
            result, done = [], set()
            for net in nets:
                if net in done or net in shared:
                    continue
                image = mirror_net(net)
                done.update((net, image))
                if image == net:
                    result.append([net])
                    continue
                xs = stub_xs(items, net, direction) + mirrored(stub_xs(items, image, direction))
                if max(xs) < axis - 0.6 and net in left_nets or \
                        min(xs) > axis + 0.6 and net not in left_nets:
                    result.append([net, image])
                else:
                    first, second = sorted((net, image))
                    turns[first] = turns.get(first, 0) + 1
                    result.extend([[first], [second]] if turns[first] % 2 else [[second], [first]])

            # CLK goes between the two tracks of a split pair, so it meets both alike
            if ["CLK"] in result:
                others = [group for group in result if group != ["CLK"]]
                for position in range(len(others) - 1):
                    low, high = others[position], others[position + 1]
                    if len(low) == 1 and len(high) == 1 and low[0] != high[0] == mirror_net(low[0]):
                        result = others[:position + 1] + [["CLK"]] + others[position + 1:]
                        break
            return result

        channels.append(groups(lower, "up", below) + [[net] for net in shared]
                        + groups(upper, "down", above))
        channels[-1] = dict(groups=channels[-1], lower=len(groups(lower, "up", below)),
                            shared=shared)

    # row heights and track positions
    tracks, row_y, y = [], [], 0.0
    for index in range(len(rows) + 1):
        y += ROW_CLEAR if index > 0 else 0.6
        below_count = channels[index]["lower"] + len(channels[index]["shared"])
        for position, group in enumerate(channels[index]["groups"]):
            for net in group:
                tracks.append(dict(net=net, y=snap(y), channel=index, xs=[],
                                   lower=position < below_count))
            y += TRACK_PITCH
        y += ROW_CLEAR - TRACK_PITCH
        if index < len(rows):
            items = rows[index]["items"]
            if "tap" in items[0]:
                row_y.append(snap(y + 0.4))
                y += 0.8
            else:
                bottom = min(item["bottom"] for item in items)
                top = max(item["top"] for item in items)
                row_y.append(snap(y - bottom))
                y += top - bottom
    height = snap(y + 0.6)

    def track_of(channel, net, direction):
        found = [t for t in tracks if t["channel"] == channel and t["net"] == net]
        if len(found) > 1:
            found = [t for t in found if t["lower"] == (direction == "up")]
        return found[0]

    # devices, and a stub from each pin to its track
    for index, row in enumerate(rows):
        for item in row["items"]:
            if "tap" in item:
                draw_tap(library_cell, 0, row_y[index] - 0.25, pitch, row_y[index] + 0.25,
                         PSDM if item["tap"] == "p" else NSDM)
            elif item["reflected"]:
                library_cell.add(gdstk.Reference(item["cell"], (item["x"], row_y[index]),
                                                 rotation=3.141592653589793, x_reflection=True))
            else:
                library_cell.add(gdstk.Reference(item["cell"], (item["x"], row_y[index])))
            for pin in item["pins"]:
                (x0, y0), (x1, y1) = pin["box"]
                pin["x"] = snap(item["x"] + (x0 + x1) / 2)
                end = row_y[index] + (y1 if pin["direction"] == "up" else y0)
                channel = index + 1 if pin["direction"] == "up" else index
                track = track_of(channel, pin["net"], pin["direction"])
                half = min(x1 - x0, 0.23) / 2
                rect(library_cell, MET1, pin["x"] - half, end, pin["x"] + half, track["y"])
                via1(library_cell, pin["x"], track["y"])
                track["xs"].append(pin["x"])

    # Columns on met3 join every net that has more than one track. A net and
    # its partner take mirrored columns and a net of its own image takes a
    # mirrored pair. Q takes the centre line, and TAP one column off it, because
    # the tap capacitor's plate is joined on the centre line below the slice.
    by_net = {}
    for track in tracks:
        by_net.setdefault(track["net"], []).append(track)
    spans = {}
    for net, group in by_net.items():
        if len(group) > 1 or net in ("TAP", "Q"):
            low = 0.0 if net == "TAP" else min(t["y"] for t in group)
            high = height if net == "Q" else max(t["y"] for t in group)
            spans[net] = (low, high)
    centre = [net for net in spans if net == "Q"]
    side = {}
    for net, (low, high) in spans.items():
        if net in centre:
            continue
        image = mirror_net(net)
        if image in side:
            continue
        if image in spans:
            low, high = min(low, spans[image][0]), max(high, spans[image][1])
            spans[net] = spans[image] = (low, high)
        elif image != net:
            fail(f"{net} needs a column and {image} does not")

        # the left column belongs to the net that keeps to the left half
        if net in partner and net not in left_nets:
            net = image
        side[net] = (low, high)
    # Rails take the outer lanes. Each preamplifier output keeps the lanes on
    # both sides of its column empty over its span, because a neighbour at one
    # lane pitch doubles the column capacitance.
    outputs = [net for net in side if net in ("OUTP", "OUTN")]
    entries = [(net, net, *side[net]) for net in side]
    entries += [(f"{net} {edge}", None, *side[net])
                for net in outputs for edge in ("inner", "outer")]
    rank = {"VSS": 0, "VDD": 0, "OUTP inner": 1, "OUTN inner": 1, "OUTP": 2, "OUTN": 2,
            "OUTP outer": 3, "OUTN outer": 3}
    entries.sort(key=lambda entry: (rank.get(entry[0], 4), entry[2]))
    # TAP has no mirror image, so it takes the innermost free lane, as far
    # from both outputs as it can get.
    entries.sort(key=lambda entry: entry[0] == "TAP")
    lanes, lane_of = [], {}
    for name, net, low, high in entries:
        order = range(len(lanes) - 1, -1, -1) if name == "TAP" else range(len(lanes))
        for index in order:
            if all(low > other_high + 1.0 or high < other_low - 1.0
                   for other_low, other_high in lanes[index]):
                lanes[index].append((low, high))
                lane_of[name] = index
                break
        else:
            lanes.append([(low, high)])
            lane_of[name] = len(lanes) - 1
    first, last = EDGE + 0.3, axis - 0.7
    step = (last - first) / max(len(lanes) - 1, 1)
    if step < COLUMN + 0.3:
        fail(f"{len(lanes)} column lanes do not fit in half a slice of {pitch} um")
    columns = {}
    placements = []
    for name, net, low, high in entries:
        if net is None:
            continue
        x = snap(first + lane_of[name] * step)
        placements.append((net, x, low, high))
        if net != "TAP":
            placements.append((mirror_net(net), snap(pitch - x), low, high))
    placements += [(net, snap(axis), *spans[net]) for net in centre]
    for net, x, low, high in placements:
        columns.setdefault(net, (x, low, high))
        rect(library_cell, MET3, x - COLUMN / 2, low - 0.2 * (net != "TAP"),
             x + COLUMN / 2, high + 0.2 * (net != "Q"))
        for track in by_net[net]:
            if low <= track["y"] <= high:
                via2(library_cell, x, track["y"])
                track["xs"].append(x)

    # Tracks of a net and its partner get mirrored spans, so extra length on
    # one side is matched on the other.
    for track in tracks:
        if track["net"] in GLOBAL_NETS:
            x0, x1 = 0.0, pitch
        else:
            image = [t for t in tracks if t["channel"] == track["channel"]
                     and t["net"] == mirror_net(track["net"]) and t["lower"] == track["lower"]]
            xs = track["xs"] + mirrored(image[0]["xs"] if image else track["xs"])
            if image and image[0]["y"] == track["y"] and image[0] is not track:
                half = (track["xs"] or mirrored(image[0]["xs"]))[0] < axis
                xs = [x for x in xs if (x < axis) == half]
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        rect(library_cell, MET2, x0, track["y"] - TRACK_WIDTH / 2, x1, track["y"] + TRACK_WIDTH / 2)

    # n-wells over the p-channel rows and their taps, implants over each row
    in_well = [index for index, row in enumerate(rows) if any(
        item.get("model", "").startswith("sky130_fd_pr__pfet") or item.get("tap") == "n"
        for item in row["items"])]
    groups = []
    for index in in_well:
        if groups and groups[-1][-1] == index - 1:
            groups[-1].append(index)
        else:
            groups.append([index])
    wells = []
    for group in groups:
        taps = ["tap" in rows[index]["items"][0] for index in group]
        if all(taps) or not any(taps):
            fail("each n-well must hold p-channel rows and an n-tap")
        edges = []
        for index in (group[0], group[-1]):
            items = rows[index]["items"]
            if "tap" in items[0]:
                edges.append((row_y[index] - 0.6, row_y[index] + 0.6))
            else:
                edges.append((row_y[index] + min(item["bottom"] for item in items) - 0.6,
                              row_y[index] + max(item["top"] for item in items) + 0.6))
        wells.append((snap(edges[0][0]), snap(edges[1][1])))
        rect(library_cell, NWELL, 0, wells[-1][0], pitch, wells[-1][1])
    for index, row in enumerate(rows):
        for layer in IMPLANTS:
            boxes = []
            for item in row["items"]:
                for polygon in item.get("cell", gdstk.Cell("none")).polygons:
                    if (polygon.layer, polygon.datatype) == layer:
                        (x0, y0), (x1, y1) = polygon.bounding_box()
                        if item["reflected"]:
                            x0, x1 = -x1, -x0
                        boxes.append((item["x"] + x0, row_y[index] + y0,
                                      item["x"] + x1, row_y[index] + y1))
            if boxes:
                rect(library_cell, layer, min(b[0] for b in boxes), min(b[1] for b in boxes),
                     max(b[2] for b in boxes), max(b[3] for b in boxes))

    return library_cell, pitch, height, tracks, columns, wells


# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
def ladder_halves(ports, resistors):
    """Two halves a unit: two listed devices in parallel, or one cut in series."""
    taps = ports[:SLICES + 1]
    halves, used = [], set()
    for unit in range(SLICES):
        ends = {taps[unit], taps[unit + 1]}
        names = [name for name, device in resistors.items() if set(device["nodes"][:2]) == ends]
        used.update(names)
        devices = [resistors[name] for name in names]
        if len(devices) == 1:
            size = (devices[0]["w"], snap(devices[0]["l"] / 2))
            middle = f"{taps[unit]}_{taps[unit + 1]}"
            halves.append([(size, (taps[unit], middle)), (size, (middle, taps[unit + 1]))])
        elif len(devices) == 2:
            halves.append([((device["w"], device["l"]), (taps[unit], taps[unit + 1]))
                           for device in devices])
        else:
            fail(f"ladder unit {taps[unit]} to {taps[unit + 1]} has {len(devices)} resistors, "
                 "one or two can be drawn")
    for name, device in resistors.items():
        if name not in used:
            fail(f"ladder.{name} is not a unit between adjacent taps")
        if device["nodes"][2] != "VSS":
            fail(f"ladder.{name}: body on {device['nodes'][2]}, the layout ties it to VSS")
        if device["w"] not in RESISTOR_WIDTHS:
            fail(f"ladder.{name}: w={device['w']} is not a res_high_po width")
    return taps, halves


def strap(cell, x0, x1, y_from, y_track, width=LADDER_WIDTH):
    """Met1 from a pin to a met2 track, with a via1 array on the track."""
    rect(cell, MET1, x0, min(y_from, y_track - width / 2), x1, max(y_from, y_track + width / 2))
    via_array(cell, VIA1, x0, y_track - width / 2, x1, y_track + width / 2, 0.15, 0.17, 0.06)


def build_ladder(top, taps, halves, cells, capacitors, pitch, columns):
    sizes = {size for unit in halves for size, nets in unit}
    if len(sizes) > 1:
        fail(f"ladder halves differ in size {sorted(sizes)}, one row needs one size")
    cell = cells[device_key(RESISTOR, *sizes.pop(), 1)]
    (left, bottom), (right, top_edge) = cell.bounding_box()
    ((pin_left, low_y), (pin_right, _)), ((_, _), (_, high_y)) = \
        [pin[1] for pin in terminals(cell, RESISTOR)]

    # placements, checked for symmetry about the row centre
    riser = (pin_right + 0.3, pin_right + 1.1)
    step = SLICES * pitch / len(LADDER_ROW)
    if step < riser[1] + 0.3 - left:
        fail(f"{len(LADDER_ROW)} ladder halves {right - left:.2f} um wide do not fit "
             f"under {SLICES} slices of {pitch} um")
    places = []
    for index, entry in enumerate(LADDER_ROW):
        mirror = LADDER_ROW[len(LADDER_ROW) - 1 - index]
        if entry[0] != mirror[0] or (entry != "dummy" and entry == mirror):
            fail(f"LADDER_ROW: {entry} and {mirror} are not the two halves of one unit")
        x = snap((index + 0.5) * step)
        if entry == "dummy":
            places.append((x, None))
        else:
            places.append((x, halves[int(entry[0]) - 1]["ab".index(entry[1])][1]))
    units = sorted(entry for entry in LADDER_ROW if entry != "dummy")
    if units != sorted(f"{unit + 1}{half}" for unit in range(SLICES) for half in "ab"):
        fail(f"LADDER_ROW must hold every half once, not {units}")

    # low pins rise beside their half, high pins straight up
    reach = {}
    for x, nets in places:
        if nets:
            reach.setdefault(nets[1], []).append(x)
            reach.setdefault(nets[0], []).append(x + sum(riser) / 2)
    rising = list(taps[:SLICES])
    for index, tap in enumerate(rising):
        reach[tap].append(index * pitch + columns["TAP"][0])
    lane = pack([(net, min(xs) - 1.0, max(xs) + 1.0) for net, xs in reach.items()], 0.8)
    track_y = {net: -1.0 - lane[net] * LADDER_PITCH for net in reach}
    lowest = min(track_y.values())
    y_row = snap(lowest - 1.0 - top_edge)

    # capacitors centred under their slices, over the resistor row
    mims = []
    for device_cell, tap in capacitors:
        plate = [polygon.bounding_box() for polygon in device_cell.polygons
                 if (polygon.layer, polygon.datatype) == MET3][0]
        if plate[1][0] - plate[0][0] > pitch - 0.4:
            fail(f"a {plate[1][0] - plate[0][0]:.2f} um MIM plate does not fit "
                 f"under a slice of {pitch} um")
        x = snap((rising.index(tap) + 0.5) * pitch - (plate[0][0] + plate[1][0]) / 2)
        y = snap(lowest - 1.8 - plate[1][1])
        mims.append((device_cell, tap, plate, x, y))
    vss_y = snap(min([y_row + bottom] + [y + plate[0][1] for _, _, plate, _, y in mims]) - 1.0)

    # halves, and dummies tied to the rail below
    for x, nets in places:
        top.add(gdstk.Reference(cell, (x, y_row)))
        rect(top, MET1, x + pin_left, y_row + low_y + 0.3, x + riser[1], y_row + low_y + 0.9)
        if nets:
            strap(top, x - 0.5, x + 0.5, y_row + high_y - 0.3, track_y[nets[1]])
            strap(top, x + riser[0], x + riser[1], y_row + low_y + 0.3, track_y[nets[0]])
        else:
            rect(top, MET1, x + pin_left, y_row + high_y - 0.9, x + riser[1], y_row + high_y - 0.3)
            strap(top, x + riser[0], x + riser[1], y_row + high_y - 0.3, vss_y)
    for net, y in track_y.items():
        rect(top, MET2, min(reach[net]) - 0.6, y - LADDER_WIDTH / 2,
             max(reach[net]) + 0.6, y + LADDER_WIDTH / 2)

    # taps rise to the slices on met3
    for index, tap in enumerate(rising):
        x = index * pitch + columns["TAP"][0]
        rect(top, MET3, x - COLUMN / 2, track_y[tap] - 0.2, x + COLUMN / 2, 0.2)
        via2(top, x, track_y[tap])

    for device_cell, tap, plate, x, y in mims:
        top.add(gdstk.Reference(device_cell, (x, y)))

        # No via2 may sit under the MIM, so the plate is tied to the rail below it.
        rect(top, MET3, x + plate[0][0], vss_y - LADDER_WIDTH / 2,
             x + plate[1][0], y + plate[0][1] + 0.1)
        via_array(top, VIA2, x + plate[0][0], vss_y - LADDER_WIDTH / 2,
                  x + plate[1][0], vss_y + LADDER_WIDTH / 2, 0.2, 0.2, 0.09)

        # top plate over to the tap's column
        top_plate = max((polygon.bounding_box() for polygon in device_cell.polygons
                         if (polygon.layer, polygon.datatype) == MET4),
                        key=lambda box: box[1][0] - box[0][0])
        x_plate = snap(x + (top_plate[0][0] + top_plate[1][0]) / 2)
        x_column = rising.index(tap) * pitch + columns["TAP"][0]
        y_via = track_y[tap] + 0.6
        rect(top, MET4, x_plate - 0.2, y + top_plate[1][1] - 0.3, x_plate + 0.2, y_via + 0.2)
        rect(top, MET4, x_column - 0.2, y_via - 0.2, x_plate + 0.2, y_via + 0.2)
        rect(top, VIA3, x_column - 0.1, y_via - 0.1, x_column + 0.1, y_via + 0.1)

    return dict(track_y=track_y, reach=reach, vss_y=vss_y)


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------
def main():
    blocks = {block: read_subckt(block) for block in ("preamp", "latch", "ladder")}

    # every listed device has exactly its units in the floorplan
    specs, specs_of = {}, {}
    placed = {}
    for entries in SLICE_ROWS:
        for entry in entries:
            if entry not in ("ptap", "ntap") and not entry.startswith("dummy "):
                placed[entry] = placed.get(entry, 0) + 1
    for block in ("preamp", "latch"):
        for name, device in blocks[block][1].items():
            ref = f"{block}.{name}"
            units, fingers = DRAWN.get(ref, (1, int(device.get("nf", 1))))
            if placed.get(ref, 0) != units:
                fail(f"{ref} is drawn {placed.get(ref, 0)} times in SLICE_ROWS, expected {units}")
            width = check_mosfet(ref, device, units, fingers)
            if MOSFETS[device["model"]]["well"] != BLOCK_NETS[block].get(device["nodes"][3]):
                fail(f"{ref}: body on {device['nodes'][3]}, the layout ties it to the well net")
            key = device_key(device["model"], width, device["l"], fingers)
            specs[key] = (device["model"], width, device["l"], fingers)
            specs_of[ref] = key
    for ref in placed:
        if ref not in specs_of:
            fail(f"{ref} is in SLICE_ROWS but not in its schematic")
    ladder_ports, ladder_devices = blocks["ladder"]
    resistors = {name: d for name, d in ladder_devices.items() if d["model"] == RESISTOR}
    capacitors = {name: d for name, d in ladder_devices.items() if d["model"] == CAPACITOR}
    for name, device in ladder_devices.items():
        if name not in resistors and name not in capacitors:
            fail(f"ladder.{name}: {device['model']} cannot be drawn")
    taps, halves = ladder_halves(ladder_ports, resistors)
    for unit in halves:
        for (width, length), nets in unit:
            specs[device_key(RESISTOR, width, length, 1)] = (RESISTOR, width, length, 1)
    for name, device in capacitors.items():
        if device["nodes"][0] not in taps[:SLICES] or device["nodes"][1] != "VSS":
            fail(f"ladder.{name}: only a capacitor from a slice's tap to VSS can be drawn")
        if device.get("m", 1) != 1:
            fail(f"ladder.{name}: m={device['m']} cannot be drawn, list the copies")
        key = device_key(CAPACITOR, device["w"], device["l"], 1)
        specs[key] = (CAPACITOR, device["w"], device["l"], 1)
        specs_of[f"ladder.{name}"] = key

    cells = generate(specs)
    slice_cell, pitch, height, tracks, columns, wells = build_slice(blocks, cells, specs_of)

    top = gdstk.Cell("core")
    for index in range(SLICES):
        top.add(gdstk.Reference(slice_cell, (index * pitch, 0)))

    # the n-taps run to the slice edges, so the end slices need more well
    for bottom, top_edge in wells:
        rect(top, NWELL, -0.3, bottom, SLICES * pitch + 0.3, top_edge)

    # ladder and tap decoupling under the slices
    ladder = build_ladder(top, taps, halves, cells,
                          [(cells[specs_of[f"ladder.{name}"]], device["nodes"][0])
                           for name, device in capacitors.items()], pitch, columns)
    vss_y = ladder["vss_y"]

    # substrate ring on VSS
    x0, x1 = -1.2, SLICES * pitch + 1.2
    y0, y1 = vss_y - 1.5, height + 0.8
    for box in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                (x0, y0 + 0.5, x0 + 0.5, y1 - 0.5), (x1 - 0.5, y0 + 0.5, x1, y1 - 0.5)):
        draw_tap(top, *box, PSDM)
    for track in tracks:
        if track["net"] == "VSS":
            rect(top, MET2, x0, track["y"] - TRACK_WIDTH / 2, x1, track["y"] + TRACK_WIDTH / 2)
            for x in (x0 + 0.25, x1 - 0.25):
                via1(top, x, track["y"])
    rect(top, MET2, x0, vss_y - LADDER_WIDTH / 2, x1, vss_y + LADDER_WIDTH / 2)
    for x in (x0 + 0.25, x1 - 0.25):
        via1(top, x, vss_y)

    # port labels
    def label(net, layer, x, y):
        rect(top, layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0],
                            texttype=TEXT[layer][1]))

    for net in GLOBAL_NETS:
        track = [t for t in tracks if t["net"] == net][0]
        label(net, MET2, pitch * 0.5, track["y"])
    for index in range(SLICES):
        label(f"Q{index}", MET3, index * pitch + columns["Q"][0], height - 0.1)
    for net in taps:
        label(net, MET2, min(ladder["reach"][net]), ladder["track_y"][net])

    library = gdstk.Library("core", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"core_gds.py: wrote {os.path.relpath(OUTPUT, ROOT)}, "
          f"{bx1 - bx0:.2f} x {by1 - by0:.2f} um, slice pitch {pitch} um")


if __name__ == "__main__":
    main()
