#!/usr/bin/env python3
# ==============================================================================
# stage_array.py  folded stage array of retap in klayout.db
# ==============================================================================
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "capm": (89, 44), "met4": (71, 20),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*gds) for name, gds in LAYERS.items()}


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, metal, x, y, text):
    cell.shapes(layout.layer(*PINS[metal])).insert(
        db.Box(nm(x - 0.07), nm(y - 0.07), nm(x + 0.07), nm(y + 0.07)))
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def place(parent, child, x, y, mirror=False, flip=False):
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                (False, True): db.Trans.M90, (True, True): db.Trans.R180}[(mirror, flip)]
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, nm(x), nm(y))))


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------
def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    box(cell, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    box(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    box(cell, "met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# ------------------------------------------------------------------------------
# Transistor
# ------------------------------------------------------------------------------
# Fingers stand vertically with the diffusion top at y = 0. Sources are joined
# below on met1, drains above, and the gates by a poly bar above the drain bar.
# A split device takes its sources on met1 over the lower half of each finger
# and its drains over the upper half, so that the two met1 combs never run
# side by side. Li carries half a finger, which adds a few ohms in series with
# a starving device.
SD = 0.36
devices = {}


def mcon_column(cell, centre, low, high):
    count = max(1, int((high - low - 0.31) / 0.36 + 1e-6) + 1)
    start = round((low + (high - low - (0.17 + (count - 1) * 0.36)) / 2) * 200) / 200
    for k in range(count):
        box(cell, "mcon", centre - 0.085, start + k * 0.36, centre + 0.085, start + k * 0.36 + 0.17)


def transistor(width, length, fingers, split=False):
    key = (width, length, fingers, split)
    if key in devices:
        return devices[key]
    cell = layout.create_cell(f"mos_w{nm(width)}_l{nm(length)}_f{fingers}" + ("_split" if split else ""))
    finger = width / fingers
    pitch = length + SD
    right = fingers * pitch + SD
    box(cell, "diff", 0, -finger, right, 0)

    # contacted source and drain strips
    count = max(1, int((finger - 0.12 + 0.17) / 0.34 + 1e-6))
    start = -finger + (finger - (2 * count - 1) * 0.17) / 2
    li_bottom, li_top = start - 0.08, start + (2 * count - 1) * 0.17 + 0.08
    middle = -finger / 2
    centres = [j * pitch + SD / 2 for j in range(fingers + 1)]
    for j, centre in enumerate(centres):
        for k in range(count):
            box(cell, "licon", centre - 0.085, start + 2 * k * 0.17, centre + 0.085, start + (2 * k + 1) * 0.17)
        box(cell, "li", centre - 0.085, li_bottom, centre + 0.085, li_top)
        if j % 2 == 0:
            top = middle if split else li_top
            box(cell, "met1", centre - 0.115, -finger - 0.45, centre + 0.115, top)
            mcon_column(cell, centre, li_bottom, min(top, li_top))
        else:
            bottom = middle if split else li_bottom
            box(cell, "met1", centre - 0.115, bottom, centre + 0.115, 0.45)
            mcon_column(cell, centre, max(bottom, li_bottom), li_top)
    sources = centres[0::2]
    drains = centres[1::2]
    box(cell, "met1", -0.75, -finger - 0.75, sources[-1] + 0.115, -finger - 0.45)
    box(cell, "met1", drains[0] - 0.115, 0.45, drains[-1] + 0.115, 0.75)

    # gates
    gate = right + 0.5
    for i in range(fingers):
        box(cell, "poly", SD + i * pitch, -finger - 0.13, SD + i * pitch + length, 1.0)
    box(cell, "poly", SD, 1.0, gate + 0.25, 1.4)
    box(cell, "licon", gate, 1.115, gate + 0.17, 1.285)
    box(cell, "npc", gate - 0.1, 1.015, gate + 0.27, 1.385)
    box(cell, "li", gate - 0.04, 1.035, gate + 0.21, 1.365)
    box(cell, "mcon", gate, 1.115, gate + 0.17, 1.285)
    box(cell, "met1", gate - 0.06, 1.055, gate + 0.23, 1.345)

    terminals = {
        "s": (-0.6, -finger - 0.75), "d": (drains[0], 0.75), "g": (gate + 0.085, 1.345),
        "left": -0.9, "right": gate + 0.4, "bottom": -finger - 0.75,
    }
    devices[key] = (cell, terminals)
    return devices[key]


# ------------------------------------------------------------------------------
# Stage cell
# ------------------------------------------------------------------------------
# The P half is drawn on the left and mirrored into the N half, so that the two
# line nodes of a stage carry the same wiring and the crossed return hop loads
# its nodes like every other hop. Nets are named for the P half, and the N half
# swaps P and N. OUTX carries the other half's output to the regeneration gates.
# name, width, length, fingers, drain, gate, source
# The switches lie under their lanes, the top row's bits nearest the bank.
SWITCH_WIDTH = [0.84, 0.42, 0.42, 0.65, 1.3, 2.6, 5.2]
SWITCH_ORDER = [6, 0, 5, 1, 4, 3, 2]
NMOS = [(f"s{bit}", SWITCH_WIDTH[bit], 0.15, 1, f"X{bit}", f"C{bit}", "VSS") for bit in SWITCH_ORDER] + [
    ("ne", 16, 0.15, 4, "S", "OE", "VSS"),
    ("ns", 96, 0.5, 8, "A", "VBN", "S"),
    ("nr", 24, 0.5, 2, "C", "VBN", "S"),
    ("nq", 2.25, 0.15, 1, "OUT", "OUTX", "C"),
    ("nw", 9, 0.15, 2, "OUT", "IN", "A"),
    ("nt", 0.42, 0.15, 1, "E", "OUT", "VSS"),
    ("nu", 0.84, 0.15, 1, "TAP", "E", "VSS"),
]
PMOS = [
    ("pe", 64, 0.15, 8, "T", "OEB", "VDD"),
    ("ps", 128, 0.18, 16, "B", "VBP", "T"),
    ("pr", 32, 0.18, 4, "D", "VBP", "T"),
    ("pq", 8, 0.15, 2, "OUT", "OUTX", "D"),
    ("pw", 32, 0.15, 8, "OUT", "IN", "B"),
    ("pt", 0.84, 0.15, 1, "E", "OUT", "VDD"),
    ("pu", 1.68, 0.15, 1, "TAP", "E", "VDD"),
]

# Channel tracks, bottom to top. The line nets of the P row take the top, next
# to the bank and the edge where the hops arrive, and those of the N row (the
# _L tracks) the bottom, so that the strips alone cross the channel. Empty
# slots separate the line nets.
LOCAL = {"OUT": "OUT_L", "IN": "IN_L", "OUTX": "OUTX_L"}
OTHER = {"OUTX": "OUTX_N", "OUTX_L": "OUTX_N_L"}
TRACKS = (["OUT_L", "", "IN_L", "", "OUTX_L", "", "OUTX_N_L", "", "X"]
          + [f"C{bit}" for bit in range(7)]
          + ["VSSt", "OE", "S", "A", "C", "E", "TAP", "VBN", "RING_OE", "RING_OEB", "VBP",
             "T", "B", "D", "OEB", "VDDt", "", "IN", "", "OUT", "", "OUTX", "", "OUTX_N"])
SHARED = {f"C{bit}" for bit in range(7)} | {"VBN", "VBP", "RING_OE", "RING_OEB"}
TRACK_PITCH = 0.5

# strips, mirrored about the stage's centre
STRIP_OFFSET = {"IN": 1.4, "OUT": 3.8, "TAP": 5.6, "SUPPLY": 7.2}
TIE_X = {"OE": 1.45, "OEB": 1.95}

# Bank geometry, in a frame with rows growing away from the channel. The bank
# lies over the P row beside the strips. Each bit leaves one plate on met2
# under the bank and drops on met3 beside its switch, outside the bank,
# because the kit keeps other met3 1.34 um from a MIM plate.
PITCH_X, PITCH_Y = 2.58, 3.4
BANK_ROWS = [
    [("parallel", 6, range(0, 8))],
    [("series", 0, range(0, 8))],
    [("series", 1, range(0, 4)), ("parallel", 5, range(4, 8))],
    [("series", 2, range(0, 2)), ("parallel", 3, range(2, 3)), ("parallel", 4, range(3, 5))],
]
# bit: plate column, height of its met2 run above the row
LANE_START = {6: (7, 1.9), 0: (7, 1.9), 1: (3, 2.35), 5: (7, 1.9), 2: (1, 2.8), 3: (2, 2.35), 4: (4, 1.9)}
LANE_CLEAR = 7 * PITCH_X + 1.28 + 1.5
LANE_OFFSET = 0.6
BANK_GAP = 8.8

Y_NMOS = 14.0
Y_TRACK0 = Y_NMOS + 1.9
track_y = {net: Y_TRACK0 + i * TRACK_PITCH for i, net in enumerate(TRACKS) if net}

# Each bottom-plate net joins its lane to its switch within a micron, so the
# seven share one track.
x_track = track_y.pop("X")
track_y.update({f"X{bit}": x_track for bit in range(7)})
CHANNEL_TOP = track_y[TRACKS[-1]] + 0.16
Y_PMOS = CHANNEL_TOP + 1.75
Y_BANK = CHANNEL_TOP + 1.0
HEIGHT = max(Y_PMOS + 10.0, Y_BANK + 3 * PITCH_Y + 3.0)


def half_layout():
    """Places the P half's devices and returns them with the stubs."""
    obstacles = []
    placed, stubs = [], []

    def fits(origin, t, terminals, row):
        for net, key in terminals:
            if net in ("VSS", "VDD"):
                continue
            x = origin + t[key][0]
            low, high = (-99.0, track_y[net] + 0.16) if row == "n" else (track_y[net] - 0.16, 99.0)
            for ox, olow, ohigh in obstacles:
                if abs(ox - x) < 0.45 and low < ohigh + 0.14 and olow < high + 0.14:
                    return False
        return True

    # The P row ends where the N row does, so that both rows' output devices
    # sit beside the strips.
    cursor = 2.6
    for row, devices_row in (("n", NMOS), ("p", PMOS)):
        if row == "p":
            sizes = [transistor(*device[1:4], device[4] == "OUT")[1] for device in PMOS]
            length = sum(t["right"] - t["left"] + 0.2 for t in sizes)
            cursor = max(2.6, cursor - length)
        for name, width, length, fingers, drain, gate, source in devices_row:
            device, t = transistor(width, length, fingers, drain == "OUT")
            terminals = ((drain, "d"), (gate, "g"), (source, "s"))
            if row == "n":
                terminals = tuple((LOCAL.get(net, net), key) for net, key in terminals)
            origin = cursor - t["left"]
            while not fits(origin, t, terminals, row):
                origin += 0.05
            placed.append((device, t, origin, row))
            for net, key in terminals:
                x = origin + t[key][0]
                if row == "n":
                    y = y_dev = Y_NMOS + t[key][1]
                    span = (1.0, y_dev) if net == "VSS" else (y_dev, track_y[net] + 0.16)
                else:
                    y_dev = Y_PMOS - t[key][1]
                    span = (y_dev, HEIGHT - 1.0) if net == "VDD" else (track_y[net] - 0.16, y_dev)
                stubs.append((x, span, None if net in ("VSS", "VDD") else net))
                if net in OTHER:
                    reach = track_y[OTHER[net]] - track_y[net]
                    span = (span[0], span[1] + reach) if row == "n" else (span[0], span[1])
                if net not in ("VSS", "VDD"):
                    obstacles.append((x, span[0], span[1]))
            cursor = origin + t["right"] + 0.2
    right = max(origin + t["right"] for device, t, origin, row in placed)
    return placed, stubs, right


def draw_stage():
    cell = layout.create_cell("stage")
    placed, stubs, right = half_layout()
    centre = right + 0.3
    width = 2 * centre
    spans = {(net, side): [] for net in track_y for side in "pn"}

    for side in "pn":
        def X(x):
            return x if side == "p" else width - x

        for device, t, origin, row in placed:
            place(cell, device, X(origin), Y_NMOS if row == "n" else Y_PMOS,
                  mirror=(row == "p"), flip=(side == "n"))
        for x, (low, high), net in stubs:
            if net in OTHER and side == "n":
                net, own = OTHER[net], net
                if abs(high - track_y[own] - 0.16) < 1e-6:
                    high = track_y[net] + 0.16
                else:
                    low = track_y[net] - 0.16
            box(cell, "met1", X(x) - 0.145, low, X(x) + 0.145, high)
            if net is not None:
                via1(cell, X(x), track_y[net])
                spans[(net, side)].append(X(x))

        # The line strips join their N row and P row tracks and run on to the
        # edge that faces the hops, the tap strip to the outer edge. The output
        # strip also takes the other half's regeneration gates and the bank's
        # row buses.
        for net in ("IN", "OUT", "TAP"):
            x = X(centre - STRIP_OFFSET[net])
            joined = [net] if net == "TAP" else [net, LOCAL[net]]
            low, high = (0, track_y[net] + 0.2) if net == "TAP" else (track_y[LOCAL[net]] - 0.2, HEIGHT)
            box(cell, "met3", x - 0.15, low, x + 0.15, high)
            for track in joined:
                via2(cell, x, track_y[track])
                spans[(track, side)].append(x)
        other = width - X(centre - STRIP_OFFSET["OUT"])
        for outx in ("OUTX", "OUTX_L"):
            track = outx if side == "p" else OTHER[outx]
            via2(cell, other, track_y[track])
            spans[(track, side)].append(other)
        lanes = {int(net[1:]): centre - BANK_GAP - x - LANE_OFFSET
                 for x, span, net in stubs if net and net[0] == "X"}
        draw_bank(cell, X(centre - BANK_GAP), -1 if side == "p" else 1, spans, side,
                  STRIP_OFFSET["OUT"] - BANK_GAP, lanes)

    # supply strips for the tap loads
    for net, y, offset in (("VSS", 0.5, -1), ("VDD", HEIGHT - 0.5, 1)):
        x = centre + offset * STRIP_OFFSET["SUPPLY"]
        box(cell, "met3", x - 0.2, 0, x + 0.2, HEIGHT)
        via2(cell, x, y)
        via1(cell, x, y)

    # tie points for the output enable
    box(cell, "met1", 0.3, 1.0, 0.6, track_y["VSSt"] + 0.16)
    via1(cell, 0.45, track_y["VSSt"])
    box(cell, "met1", 0.3, track_y["VDDt"] - 0.16, 0.6, HEIGHT - 1.0)
    via1(cell, 0.45, track_y["VDDt"])
    spans[("VSSt", "p")] += [0.45, TIE_X["OEB"]]
    spans[("VDDt", "p")] += [0.45, TIE_X["OE"]]

    for net in ("OE", "OEB"):
        spans[(net, "p")] += spans.pop((net, "n")) + [TIE_X[net]]
    for (net, side), xs in spans.items():
        y = track_y[net]
        if net in SHARED:
            if side == "p":
                box(cell, "met2", 0, y - 0.16, width, y + 0.16)
        elif xs:
            box(cell, "met2", min(xs) - 0.3, y - 0.16, max(xs) + 0.3, y + 0.16)

    # rails, taps, wells and implants
    box(cell, "met1", 0, 0, width, 1.0)
    box(cell, "met1", 0, HEIGHT - 1.0, width, HEIGHT)
    box(cell, "tap", 0.3, 0.25, width - 0.3, 0.75)
    box(cell, "tap", 0.3, HEIGHT - 0.75, width - 0.3, HEIGHT - 0.25)
    box(cell, "li", 0, 0.335, width, 0.665)
    box(cell, "li", 0, HEIGHT - 0.665, width, HEIGHT - 0.335)
    supply_x = (centre - STRIP_OFFSET["SUPPLY"], centre + STRIP_OFFSET["SUPPLY"])
    x = 1.0
    while x < width - 0.4:
        if all(abs(x - s) > 0.6 for s in supply_x):
            for y in (0.5, HEIGHT - 0.5):
                square(cell, "licon", x, y, 0.17)
                square(cell, "mcon", x, y, 0.17)
        x += 0.72
    box(cell, "psdm", 0, 0, width, 0.95)
    box(cell, "nsdm", 0, 0.95, width, Y_NMOS + 0.4)
    box(cell, "nwell", 0, Y_PMOS - 0.6, width, HEIGHT)
    box(cell, "psdm", 0, Y_PMOS - 0.4, width, HEIGHT - 0.95)
    box(cell, "nsdm", 0, HEIGHT - 0.95, width, HEIGHT)

    # Magic derives diffusion types per cell, so the devices join the implants here
    cell.flatten(-1, True)
    devices.clear()
    return cell, width


def draw_bank(cell, x0, sign, spans, side, strip, lanes):
    def rect(layer, x1, y1, x2, y2):
        box(cell, layer, x0 + sign * x1, Y_BANK + y1, x0 + sign * x2, Y_BANK + y2)

    for row, groups in enumerate(BANK_ROWS):
        base = row * PITCH_Y
        bus_end = -1.35
        for kind, bit, columns in groups:
            columns = list(columns)
            for i, column in enumerate(columns):
                left = column * PITCH_X
                rect("met3", left, base, left + 1.28, base + 1.9)
                rect("capm", left + 0.14, base + 0.14, left + 1.14, base + 1.14)
                rect("via3", left + 0.54, base + 0.54, left + 0.74, base + 0.74)
                if kind == "parallel" or i == 0:
                    rect("met4", left + 0.44, base - 0.45, left + 0.84, base + 0.84)
                    bus_end = max(bus_end, left + 0.84)
                if kind == "parallel" and len(columns) > 1:
                    rect("via3", left + 0.14, base + 1.4, left + 0.34, base + 1.6)
                    rect("met4", left + 0.075, base + 1.335, left + 0.405, base + 2.5)
                if kind == "series" and i < len(columns) - 1:
                    rect("via3", left + 0.14, base + 1.4, left + 0.34, base + 1.6)
                    rect("met4", left + 0.075, base + 1.335, left + 2.03, base + 1.665)
                    rect("met4", left + 1.73, base + 0.44, left + 2.03, base + 1.665)
                    rect("met4", left + 1.73, base + 0.44, left + PITCH_X + 0.84, base + 0.84)
            if kind == "parallel" and len(columns) > 1:
                rect("met4", columns[0] * PITCH_X + 0.075, base + 2.2,
                     columns[-1] * PITCH_X + 0.405, base + 2.5)

            # bottom plate down to its switch
            column, run = LANE_START[bit]
            stack_x = column * PITCH_X + 1.04
            lane_x = lanes[bit]
            assert lane_x >= LANE_CLEAR, f"switch {bit} lies under the bank"
            rect("via2", stack_x - 0.1, base + 1.4, stack_x + 0.1, base + 1.6)
            rect("met2", stack_x - 0.185, base + 1.315, stack_x + 0.185, base + run + 0.1)
            rect("met2", stack_x - 0.1, base + run - 0.1, lane_x + 0.1, base + run + 0.1)
            via2(cell, x0 + sign * lane_x, Y_BANK + base + run)
            net = f"X{bit}"
            rect("met3", lane_x - 0.15, track_y[net] - Y_BANK, lane_x + 0.15, base + run)
            via2(cell, x0 + sign * lane_x, track_y[net])
            spans[(net, side)].append(x0 + sign * lane_x)

        # row bus to the output strip
        rect("met4", strip - 0.25, base - 0.45, bus_end, base - 0.15)
        via3(cell, x0 + sign * strip, Y_BANK + base - 0.3)


# ------------------------------------------------------------------------------
# Tap load
# ------------------------------------------------------------------------------
# Stages off the ring load their taps with one combiner input each. The cell
# sits on a row's outer edge, VDD rail below and VSS rail above.
TAP_LOAD_HEIGHT = 7.9


def draw_tap_load(strips):
    cell = layout.create_cell("tap_load")
    left, right = strips["VSS"] - 1.0, strips["VDD"] + 7.5
    y_pmos, y_nmos = 3.55, 5.2
    for net, origin in (("TAPP", strips["VDD"] + 1.4), ("TAPN", strips["VDD"] + 4.4)):
        pmos, tp = transistor(1.5, 0.15, 1)
        nmos, tn = transistor(0.65, 0.15, 1)
        place(cell, pmos, origin, y_pmos)
        place(cell, nmos, origin, y_nmos, mirror=True)
        gate_x = origin + tp["g"][0]
        drain_x = origin + tp["d"][0]
        box(cell, "met1", gate_x - 0.145, y_nmos - 1.345, gate_x + 0.145, y_pmos + 1.345)
        box(cell, "met1", drain_x - 0.115, y_pmos + 0.45, drain_x + 0.115, y_nmos - 0.45)
        source_x = origin + tp["s"][0]
        box(cell, "met1", source_x - 0.145, 1.0, source_x + 0.145, y_pmos - 1.5 - 0.45)
        box(cell, "met1", source_x - 0.145, y_nmos + 0.65 + 0.45, source_x + 0.145, TAP_LOAD_HEIGHT - 1.0)
        y = 4.05 if net == "TAPP" else 4.7
        via1(cell, gate_x, y)
        via2(cell, strips[net], y)
        box(cell, "met2", strips[net] - 0.2, y - 0.16, gate_x + 0.2, y + 0.16)
    for net in ("TAPP", "TAPN", "VSS", "VDD"):
        box(cell, "met3", strips[net] - 0.2, 0, strips[net] + 0.2, TAP_LOAD_HEIGHT)
    for net, y in (("VDD", 0.5), ("VSS", TAP_LOAD_HEIGHT - 0.5)):
        via2(cell, strips[net], y)
        via1(cell, strips[net], y)

    top = TAP_LOAD_HEIGHT
    box(cell, "met1", left, 0, right, 1.0)
    box(cell, "met1", left, top - 1.0, right, top)
    box(cell, "tap", left + 0.3, 0.25, right - 0.3, 0.75)
    box(cell, "tap", left + 0.3, top - 0.75, right - 0.3, top - 0.25)
    box(cell, "li", left, 0.335, right, 0.665)
    box(cell, "li", left, top - 0.665, right, top - 0.335)
    x = strips["VDD"] + 1.0
    while x < right - 0.4:
        for y in (0.5, top - 0.5):
            square(cell, "licon", x, y, 0.17)
            square(cell, "mcon", x, y, 0.17)
        x += 0.72
    box(cell, "nwell", left, 0, right, 4.05)
    box(cell, "nsdm", left, 0, right, 0.95)
    box(cell, "psdm", left, 0.95, right, 4.0)
    box(cell, "nsdm", left, 4.4, right, top - 0.95)
    box(cell, "psdm", left, top - 0.95, right, top)
    cell.flatten(-1, True)
    devices.clear()
    return cell


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Row A runs left to right and row B, shifted by half a stage, right to left.
# Row A is mirrored, so that both rows turn the stage's top edge, where the
# line strips end, to the channel between them.
# Every ring hop leaves its stage's OUT strips, crosses the channel between
# the rows and enters the next stage's IN strips. Dead-end stubs give every hop
# wire of one polarity the same met2 run and met3 drop, so the turn and the
# crossed return load their nodes as a straight hop does.
ROW_A = ["ED", "D", "DD", "L0"] + [f"T{k}" for k in range(1, 9)] + ["E1"]
ROW_B = ["EB", "B", "R"] + [f"T{k}" for k in range(16, 8, -1)] + ["E2"]
RING = ["L0"] + [f"T{k}" for k in range(1, 17)] + ["R"]
OFF_RING = ["ED", "D", "DD", "E1", "EB", "B", "E2"]
CROSSED = {"R", "ED", "EB", "B"}
GLOBAL_COLUMNS = ["VDD", "VSS", "VBP", "VBN"] + [f"C{bit}" for bit in range(7)] + ["RING_OE", "RING_OEB"]
HOP_PITCH = 2.0


def draw_array():
    stage, width = draw_stage()
    centre = width / 2
    strips = {}
    for net, offset in STRIP_OFFSET.items():
        low, high = ("VSS", "VDD") if net == "SUPPLY" else (net + "P", net + "N")
        strips[low], strips[high] = centre - offset, centre + offset
    tap_load = draw_tap_load(strips)
    top = layout.create_cell("stage_array")
    channel = 30.0
    y_a = HEIGHT + channel
    middle = HEIGHT + channel / 2 - 1.5
    where = {}
    for column, name in enumerate(ROW_A):
        where[name] = (column * width, y_a, "A")
    for column, name in enumerate(ROW_B):
        where[name] = ((column + 0.5) * width, 0.0, "B")
    for name, (x, y, row) in where.items():
        place(top, stage, x, y + HEIGHT if row == "A" else y, mirror=(row == "A"))
        tie(top, x, y, row, name == "R")
        if name in OFF_RING:
            if row == "A":
                place(top, tap_load, x, y + HEIGHT + TAP_LOAD_HEIGHT, mirror=True)
            else:
                place(top, tap_load, x, y - TAP_LOAD_HEIGHT)

    # Ring hops alternate between two tracks of their row for each polarity, so
    # that each sees the same neighbours, and the P and N runs of one hop lie two
    # tracks apart. A short run continues past its IN strip, and a
    # short drop continues past its track on both verticals.
    hops = [(RING[k], RING[(k + 1) % len(RING)]) for k in range(len(RING))]
    hops += [("ED", "D"), ("EB", "B"), ("B", "DD")]
    ends = []
    for source, target in hops:
        x1, y1, row1 = where[source]
        x2, y2, row2 = where[target]
        for polarity in "PN":
            into = into_of(polarity) if source in CROSSED else polarity
            ends.append((source, target, polarity, into, x1 + strips["OUT" + polarity], x2 + strips["IN" + into]))
    across = {polarity: max(abs(out_x - in_x) for source, target, p, into, out_x, in_x in ends
                            if source in RING and p == polarity) for polarity in "PN"}
    taken = {}
    wires = []
    for source, target, polarity, into, out_x, in_x in ends:
        row1, row2 = where[source][2], where[target][2]
        if row1 == row2:
            zone = row1
            start = end = y_a if row1 == "A" else HEIGHT
        else:
            zone = "M"
            start, end = (y_a, HEIGHT) if row1 == "A" else (HEIGHT, y_a)
        extra = across[polarity] - abs(out_x - in_x) if source in RING else 0.0
        far_x = in_x + (extra if in_x > out_x else -extra)
        low, high = min(out_x, far_x) - 1.0, max(out_x, far_x) + 1.0
        if source in RING and zone != "M":
            order = [name for name in RING if where[name][2] == zone]
            slot = (order.index(source) % 2) + 2 * (polarity == "N")
        else:
            slot = 0
            while any(low < b and a < high for a, b in taken.get((zone, slot), [])):
                slot += 1
        assert not any(low < b and a < high for a, b in taken.get((zone, slot), [])), (source, polarity)
        taken.setdefault((zone, slot), []).append((low, high))
        if zone == "A":
            track = y_a - HOP_PITCH - slot * HOP_PITCH
        elif zone == "B":
            track = HEIGHT + HOP_PITCH + slot * HOP_PITCH
        else:
            track = middle + slot * HOP_PITCH
        drop = abs(start - track) + abs(track - end)
        wires.append((source, polarity, into, out_x, start, track, in_x, far_x, end, drop))
    down = {polarity: max(w[9] for w in wires if w[0] in RING and w[1] == polarity) for polarity in "PN"}
    for source, polarity, into, out_x, start, track, in_x, far_x, end, drop in wires:
        stub = down[polarity] - drop if source in RING else 0.0
        beyond = -0.5 * stub if start > track else 0.5 * stub
        wire(top, out_x, start, track + beyond, track, in_x, far_x, end, track + beyond)
        k = (RING.index(source) + 1) % len(RING) if source in RING else 0
        if k:
            label(top, "met2", (out_x + in_x) / 2, track, f"N{k}{into}")

    input_wires(top, where, strips, middle - HOP_PITCH)
    for name in ("E1", "E2"):
        x, y, row = where[name]
        edge = y if row == "A" else y + HEIGHT
        for i, (strip, rail) in enumerate((("INP", "VSS"), ("INN", "VDD"))):
            level = edge - 1.0 - 0.8 * i if row == "A" else edge + 1.0 + 0.8 * i
            for net in (strip, rail):
                box(top, "met3", x + strips[net] - 0.2, min(edge, level - 0.2), x + strips[net] + 0.2, max(edge, level + 0.2))
                via2(top, x + strips[net], level)
            low, high = sorted((x + strips[strip], x + strips[rail]))
            box(top, "met2", low - 0.2, level - 0.16, high + 0.2, level + 0.16)
    globals_and_ports(top, where, strips, width, y_a)
    return top, width


def into_of(polarity):
    return {"P": "N", "N": "P"}[polarity]


def wire(cell, out_x, start, overshoot, track, in_x, far_x, end, undershoot):
    box(cell, "met3", out_x - 0.2, start, out_x + 0.2, overshoot)
    box(cell, "met3", out_x - 0.2, track - 0.2, out_x + 0.2, track + 0.2)
    box(cell, "met3", in_x - 0.2, undershoot, in_x + 0.2, end)
    box(cell, "met3", in_x - 0.2, track - 0.2, in_x + 0.2, track + 0.2)
    via2(cell, out_x, track)
    via2(cell, in_x, track)
    box(cell, "met2", min(out_x, far_x) - 0.2, track - 0.16, max(out_x, far_x) + 0.2, track + 0.16)


def row_y(y, row, local):
    """Places a stage's own height in the array, row A being mirrored."""
    return y + HEIGHT - local if row == "A" else y + local


def tie(cell, x, y, row, ring):
    for net, target in (("OE", "RING_OE" if ring else "VDDt"), ("OEB", "RING_OEB" if ring else "VSSt")):
        tie_x = x + TIE_X[net]
        low, high = sorted((row_y(y, row, track_y[net]), row_y(y, row, track_y[target])))
        box(cell, "met1", tie_x - 0.145, low - 0.16, tie_x + 0.145, high + 0.16)
        via1(cell, tie_x, row_y(y, row, track_y[net]))
        via1(cell, tie_x, row_y(y, row, track_y[target]))


def input_wires(cell, where, strips, level):
    left = -1.0 - 0.8 * len(GLOBAL_COLUMNS) - 1.0
    for polarity, track in (("P", level), ("N", level - HOP_PITCH)):
        strip = "IN" + polarity
        xa, ya, _ = where["ED"]
        xb, yb, _ = where["EB"]
        box(cell, "met3", xa + strips[strip] - 0.2, track - 0.2, xa + strips[strip] + 0.2, ya)
        box(cell, "met3", xb + strips[strip] - 0.2, yb + HEIGHT, xb + strips[strip] + 0.2, track + 0.2)
        via2(cell, xa + strips[strip], track)
        via2(cell, xb + strips[strip], track)
        box(cell, "met2", left, track - 0.16, xb + strips[strip] + 0.2, track + 0.16)
        label(cell, "met2", left + 0.3, track, "LI" + polarity)


def globals_and_ports(cell, where, strips, width, y_a):
    bottom = -TAP_LOAD_HEIGHT
    top = y_a + HEIGHT + TAP_LOAD_HEIGHT
    for i, net in enumerate(GLOBAL_COLUMNS):
        x = -1.0 - 0.8 * i
        box(cell, "met3", x - 0.2, bottom, x + 0.2, top)
        label(cell, "met3", x, top - 0.3, net)
        for row_x, bottom_y, row in ((0.0, y_a, "A"), (0.5 * width, 0.0, "B")):
            if net in ("VDD", "VSS"):
                y = row_y(bottom_y, row, 0.5 if net == "VSS" else HEIGHT - 0.5)
                box(cell, "met1", x - 0.2, y - 0.5, row_x, y + 0.5)
                via1(cell, x, y)
                via2(cell, x, y)
            else:
                y = row_y(bottom_y, row, track_y[net])
                box(cell, "met2", x - 0.2, y - 0.16, row_x, y + 0.16)
                via2(cell, x, y)

    # ring taps at the outer edges, line nodes for the mux at row A's inner edge
    for k, name in enumerate(RING):
        x, y, row = where[name]
        edge = y + HEIGHT - 0.3 if row == "A" else 0.3
        for polarity in "PN":
            label(cell, "met3", x + strips["TAP" + polarity], edge, f"TAP{k}{polarity}")
    y = y_a + 0.3
    for polarity in "PN":
        label(cell, "met3", where["L0"][0] + strips["IN" + polarity], y, f"N0{polarity}")
        label(cell, "met3", where["D"][0] + strips["OUT" + polarity], y, f"D{polarity}")
        label(cell, "met3", where["DD"][0] + strips["OUT" + polarity], y, f"DP{polarity}")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
if __name__ == "__main__":
    array, array_width = draw_array()
    layout.write(sys.argv[1])
    size = array.dbbox()
    print(f"stage_array {size.width():.1f} x {size.height():.1f} um, stage {array_width:.2f} x {HEIGHT:.2f} um")
