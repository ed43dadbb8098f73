import os
import sys

import klayout.db as db

KIT = os.environ.get("KLAYOUT_PATH", os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")).split(":")[0]
sys.path += [f"{KIT}/python", f"{KIT}/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# OTA SIZES
OTA = {  # device: W (um, all fingers), L (um), fingers
    "MT": (48, 1, 4),
    "M1": (100, 0.6, 10),
    "M2": (100, 0.6, 10),
    "M3": (4.2, 6, 1),
    "M4": (4.2, 6, 1),
    "M5": (10, 1.5, 2),
    "M6": (10, 1.5, 2),
    "M7": (1, 1, 1),
    "M8": (1, 1, 1),
    "M9": (16, 1, 2),
    "M10": (16, 1, 2),
}
CC = 23  # output capacitor side (um)

# SWITCH SIZES (um)
SWITCHES = {  # kind: main W, dummy W (half size, both sides)
    "sw": (0.6, None),
    "swd": (0.6, 0.3),
    "sww": (2.0, None),
    "swdw": (1.5, 0.75),
}
SWITCH_L = 0.45
SPREAD = {"SSO"}  # followed by a wider space, which keeps its OUT lane off the SSB cs_top lane
APART = 2.4  # the extra space

# SWITCH ORDER, LEFT TO RIGHT
# The gates are symmetric and are turned where that keeps lanes of one net together. The G lane of SAZO
# sits under the top plate riser of the row 1 CAZ half, and the three cs_top lanes under that of the row 1
# CS half, so neither net needs a track.
CAPSW = [  # instance, kind, left net, right net, ON, ONB
    ("SVPD", "sw", "VCMD", "VPI", "VPD", "VPDB"),
    ("SVPC", "sw", "VPI", "VCM", "VPC", "VPCB"),
    ("SFBV", "swdw", "VCM", "cfb_top", "FBV", "FBVB"),
    ("SDN", "sww", "VREFN", "cfb_bot", "DN", "DNB"),
    ("SDP", "sww", "VREFP", "cfb_bot", "DP", "DPB"),
    ("SDZ", "sww", "VCM", "cfb_bot", "DZ", "DZB"),
    ("SFBO", "sww", "cfb_bot", "OUT", "FBO", "FBOB"),
    ("SSA", "swd", "COL", "cs_top", "SA", "SAB"),
    ("SSO", "sw", "cs_top", "OUT", "SO", "SOB"),
    ("SSB", "swd", "cs_top", "x", "SB", "SBB"),
    ("SAZX", "swd", "x", "COL", "AZX", "AZXB"),
    ("SAZV", "swd", "x", "VCM", "AZV", "AZVB"),
    ("SAZO", "swd", "OUT", "G", "AZO", "AZOB"),
    ("SCLR", "swd", "x", "OUT", "CLR", "CLRB"),
    ("SFBX", "swdw", "x", "cfb_top", "FBX", "FBXB"),
    ("SFAT", "swd", "x", "cfa_top", "FA", "FAB"),
    ("SFVT", "swd", "cfa_top", "VCM", "FAV", "FAVB"),
    ("SFAB", "sw", "cfa_bot", "OUT", "FA", "FAB"),
    ("SFVB", "sw", "cfa_bot", "VCM", "FAV", "FAVB"),
]

# CAPACITOR ARRAY
# Rows 1 and 2 of a 4 x 6 grid hold the halves, point-symmetric about the centre; the rest is the dummy ring.
# A row 1 half drops its plates straight down over and under the dummy below it, at the given x from its
# left edge. A row 2 half drops both plates in Metal4 down the column gap on the given side, top plate in
# the slot next to it and bottom plate in the far slot. The row 2 CAZ half (no riser) is joined to its
# partner across the centre of the array instead, and so is the top plate of the row 2 CS half.
UNIT = 18.2
GAP = 4.6
PITCH = UNIT + GAP
LEFT, RIGHT = -GAP / 2, UNIT + GAP / 2
SLOT = 0.55  # riser offset from the gap centre
BAND = 0.6  # half the offset across a 45 degree TopMetal1 band, for 1.7 um of width
LANE = "lane"  # riser straight down onto the net's own switch lane
BAR = "bar"  # TopMetal2 riser straight down to a Metal5 bar over the net's own switch lanes
CENTRE = "centre"  # top plate joined to its partner across the array centre
SHIELDED = (0, 4)  # column gaps with a VSSA floor, walls and roof for the Metal4 risers
ROOFED = (3,)  # column gaps with a VSSA roof alone
SCREENED = (1, 2, 3)  # column gaps with a VSSA TopMetal1 strip between the top plates
ARRAY = {  # (row, column): top plate, bottom plate, top riser x, bottom riser x
    (2, 1): ("cfa_top", "cfa_bot", LEFT, LEFT),
    (2, 2): ("G", "x", None, None),
    (2, 3): ("cs_top", "VCM", CENTRE, RIGHT),
    (2, 4): ("cfb_top", "cfb_bot", RIGHT, RIGHT),
    (1, 1): ("cfb_top", "cfb_bot", 6.1, 12.1),
    (1, 2): ("cs_top", "VCM", BAR, 6.1),
    (1, 3): ("G", "x", LANE, 6.1),
    (1, 4): ("cfa_top", "cfa_bot", 6.1, 12.1),
}

# CHANNEL
# Metal2 tracks between VSSA Metal2 walls, crossed by Metal4 risers.
TRACKS = ["VPI", "COL", "OUT", "VCM", "x", "cfa_bot", "cfb_bot", "cfa_top", "cfb_top"]  # bottom up
TRACK_PITCH = 2.0
SCREENED_PAIRS = [{"G", net} for net in TRACKS] + [
    {"cfa_top", "cfb_bot"}, {"cfb_top", "cfa_bot"}, {"cfa_top", "cfb_top"}, {"cfa_bot", "cfb_bot"},
]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
pcells = {}


# DRAWING HELPERS
def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(cell, name, points, width):
    points = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layout.layer(*LAYERS[name])).insert(path.polygon())


def diagonal(cell, name, start, end, offset):
    """Band at 45 degrees from start to end, reaching offset either side along each axis."""
    (x1, y1), (x2, y2) = start, end
    dx, dy = (1 if x2 > x1 else -1) * offset, (1 if y2 > y1 else -1) * offset
    points = [(x1 - dy, y1 + dx), (x2 - dy, y2 + dx), (x2 + dy, y2 - dx), (x1 + dy, y1 - dx)]
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))


def label(cell, name, x, y, text):
    number = LAYERS[name][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def device(cell, kind, x, y, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    cell.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(x, y)))


def cut(cell, name, x, y, size=0.19):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y, lower, upper, width=0.3, height=0.5):
    """Single vias from Metal<lower> to Metal<upper> at (x, y), with a pad on every level."""
    for level in range(lower, upper + 1):
        box(cell, METALS[level - 1], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level < upper:
            cut(cell, VIAS[level - 1], x, y)


def via4_array(cell, x, y):
    box(cell, "Metal4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            cut(cell, "Via4", x + dx, y + dy)


def top_stack(cell, x, y, metal4=True):
    """TopMetal2 down to a Metal4 pad, or to a Metal5 pad alone, centred on (x, y)."""
    box(cell, "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    cut(cell, "TopVia2", x, y, 0.9)
    box(cell, "TopMetal1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    cut(cell, "TopVia1", x, y, 0.42)
    box(cell, "Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    if metal4:
        via4_array(cell, x, y)


def tie(cell, x1, x2, y, ntype):
    """Well or substrate tie, 0.8 um tall, with a Metal1 rail."""
    box(cell, "Activ", x1, y, x2, y + 0.8)
    if not ntype:
        box(cell, "pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + 0.83)
    box(cell, "Metal1", x1, y + 0.05, x2, y + 0.75)
    count = int((x2 - x1 - 0.3) / 0.36)
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for index in range(count):
        cx = start + index * 0.36
        box(cell, "Cont", cx - 0.08, y + 0.32, cx + 0.08, y + 0.48)


def gate_contact(cell, x, y, up):
    """Poly head, contact and Metal1 pad beyond the channel end at y; x is the gate centre."""
    sign = 1 if up else -1
    box(cell, "GatPoly", x - 0.225, y, x + 0.225, y + sign * 0.37)
    box(cell, "Cont", x - 0.08, y + sign * 0.14, x + 0.08, y + sign * 0.30)
    box(cell, "Metal1", x - 0.15, y + sign * 0.06, x + 0.15, y + sign * 0.38)


# TRANSMISSION GATES
def transmission_gate(cell, x0, kind, rows):
    """One switch from x0 on; returns the x of its left and right lanes and of its ON and ONB lines."""
    main, dummy = SWITCHES[kind]
    widths = [dummy, main, dummy] if dummy else [main]
    count = len(widths)
    starts = [x0 + 0.5 + 1.34 * index for index in range(count)]
    gates = [start + 0.565 for start in starts]
    lane_a, lane_b = x0, starts[-1] + 1.13 + 0.5
    yn, yj, yp = rows["yn"], rows["yj"], rows["yp"]

    for start, width, gate in zip(starts, widths, gates):
        device(cell, "nmosHV", start, yn, w=f"{width}u", l=f"{SWITCH_L}u")
        device(cell, "pmosHV", start, yp - width, w=f"{width}u", l=f"{SWITCH_L}u")
        for strip in (0.07, 0.90):
            box(cell, "Metal1", start + strip, yn + width, start + strip + 0.16, yj + 0.15)
            box(cell, "Metal1", start + strip, yj - 0.15, start + strip + 0.16, yp - width)
        gate_contact(cell, gate, yn, up=False)
        gate_contact(cell, gate, yp, up=True)

    # source and drain joins
    middle = starts[count // 2]
    box(cell, "Metal1", lane_a - 0.15, yj - 0.15, middle + 0.23, yj + 0.15)
    box(cell, "Metal1", middle + 0.90, yj - 0.15, lane_b + 0.15, yj + 0.15)
    for lane in (lane_a, lane_b):
        via(cell, lane, yj, 1, 4)

    # gate lines: ON drives the main nmos and the pmos dummies, ONB the rest
    near_n, far_n, near_p, far_p = yn - 0.22, yn - 0.82, yp + 0.22, yp + 0.82
    center = gates[count // 2]
    if count == 3:
        line_onb, line_on = (gates[0] + gates[1]) / 2, (gates[1] + gates[2]) / 2
    else:
        line_on, line_onb = center - 0.35, center + 0.35
    box(cell, "Metal1", center - 0.15, far_n - 0.15, center + 0.15, near_n)
    box(cell, "Metal1", center - 0.15, near_p, center + 0.15, far_p + 0.15)
    landings = {"on": [(line_on, far_n)], "onb": [(line_onb, far_p)]}
    wire(cell, "Metal2", [(center, far_n), (line_on, far_n)], 0.3)
    wire(cell, "Metal2", [(center, far_p), (line_onb, far_p)], 0.3)
    for y in (far_n, far_p):
        cut(cell, "Via1", center, y)
    if count == 3:
        wire(cell, "Metal2", [(gates[0], near_n), (gates[2], near_n)], 0.3)
        wire(cell, "Metal2", [(gates[0], near_p), (gates[2], near_p)], 0.3)
        for gate in (gates[0], gates[2]):
            for y in (near_n, near_p):
                cut(cell, "Via1", gate, y)
        landings["onb"].append((line_onb, near_n))
        landings["on"].append((line_on, near_p))
    for net, points in landings.items():
        line = points[0][0]
        top = max(y for _, y in points)
        box(cell, "Metal3", line - 0.15, 0, line + 0.15, top + 0.15)
        for _, y in points:
            cut(cell, "Via2", line, y)
    return lane_a, lane_b, line_on, line_onb


def nudge(x, lanes):
    """Move a Metal4 riser off the switch lanes."""
    while any(abs(x - lane) < 0.8 for lane in lanes):
        x += 0.1
    return round(x, 3)


def capsw():
    cell = layout.create_cell("misca_capsw")

    # SWITCH STRIP
    strip_width = sum(2.13 if SWITCHES[kind][1] is None else 4.81 for _, kind, *_ in CAPSW) + 1.2 * (len(CAPSW) - 1)
    x = round((6 * UNIT + 5 * GAP - strip_width) / 2, 1)
    strip_left = x - 1.0
    yn = 5.0
    yj = yn + 2.0 + 0.62
    yp = yj + 0.62 + 2.0
    rows = {"yn": yn, "yj": yj, "yp": yp}
    lanes, lines = {}, {}
    for name, kind, net_left, net_right, on, onb in CAPSW:
        lane_a, lane_b, line_on, line_onb = transmission_gate(cell, x, kind, rows)
        lanes.setdefault(net_left, []).append(lane_a)
        lanes.setdefault(net_right, []).append(lane_b)
        lines.setdefault(on, []).append(line_on)
        lines.setdefault(onb, []).append(line_onb)
        x = lane_b + 1.2 + (APART if name in SPREAD else 0)
    strip_right = x - 1.2 + 1.0

    # control pins, with Metal2 joins under the strip for the lines that two switches share
    shared = [net for net, group in lines.items() if len(group) > 1]
    for net, group in lines.items():
        label(cell, "Metal3", group[0], 0.15, net)
        if net in shared:
            y = 0.5 + 0.6 * shared.index(net)
            wire(cell, "Metal2", [(min(group), y), (max(group), y)], 0.3)
            for line in group:
                cut(cell, "Via2", line, y)

    # wells, implants and ties
    box(cell, "ThickGateOx", strip_left - 0.5, 0, strip_right + 0.5, yp + 3.2)
    box(cell, "NWell", strip_left, yj, strip_right, yp + 2.67)
    box(cell, "pSD", strip_left, yp - 2.4, strip_right, yp + 0.4)
    tie(cell, strip_left, strip_right, yn - 2.2, ntype=False)
    tie(cell, strip_left + 0.62, strip_right - 0.62, yp + 1.25, ntype=True)
    label(cell, "Metal1", strip_right - 1, yp + 1.65, "VDDA")
    label(cell, "Metal1", strip_right - 1, yn - 1.8, "VSSA")

    # CHANNEL
    track_y = {net: yp + 3.9 + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
    walls_y = [track_y[TRACKS[0]] + (index - 0.5) * TRACK_PITCH for index in range(len(TRACKS) + 1)]
    floor_y, ceiling_y = walls_y[0] - 0.15, walls_y[-1] + 0.15
    # x sees VCM across the full pitch rather than a wall at 0.7 um, which would load it more
    walls_y = [y for y in walls_y if abs(y - (track_y["VCM"] + track_y["x"]) / 2) > 0.01]
    mim_y = ceiling_y + 4.0
    jog_y = mim_y - 1.5
    stack_y = mim_y - 2.4
    landings = {net: [] for net in TRACKS}
    verticals = []  # net, x, y from, y to

    def land(net, x):
        if x in landings[net]:
            return
        y = track_y[net]
        cut(cell, "Via2", x, y)
        box(cell, "Metal3", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        cut(cell, "Via3", x, y)
        landings[net].append(x)

    def clear(net, x):
        for lane in lanes.get(net, []):
            if abs(x - lane) < 0.8:
                return lane
        return nudge(x, [lane for other, group in lanes.items() if other != net for lane in group])

    def drop(net, x, y):
        target = clear(net, x)
        end = track_y.get(net, yp + 3.2)
        points = [(x, y), (target, end)] if target == x else [(x, y), (x, jog_y), (target, jog_y), (target, end)]
        wire(cell, "Metal4", points, 0.3)
        verticals.append((net, target, end, jog_y if target != x else y))
        if net in track_y:
            land(net, target)

    for net, group in lanes.items():
        for lane in group:
            top = track_y.get(net, yp + 3.2)
            box(cell, "Metal4", lane - 0.15, yj, lane + 0.15, top + 0.15)
            verticals.append((net, lane, yj, top))
            if net in track_y:
                land(net, lane)
            elif net[0].isupper():
                label(cell, "Metal4", lane, top, net)

    # Metal5 bar over the lanes of a net without a track
    bar_y = yp + 3.0
    for net, group in lanes.items():
        if net not in track_y and len(group) > 1:
            box(cell, "Metal5", min(group) - 0.2, bar_y - 0.2, max(group) + 0.2, bar_y + 0.2)
            for lane in group:
                cut(cell, "Via4", lane, bar_y)

    # CAPACITOR ARRAY
    def mim(row, column):
        return column * PITCH, mim_y + row * PITCH

    ring = [(0, c) for c in range(6)] + [(r, 5) for r in (1, 2, 3)] + [(3, c) for c in range(4, -1, -1)] + [(2, 0), (1, 0)]
    for index, (row, column) in enumerate(ring):
        x0, y0 = mim(row, column)
        device(cell, "cmim", x0, y0, w=f"{UNIT}u", l=f"{UNIT}u")
        next_row, next_column = ring[(index + 1) % len(ring)]
        dx, dy = next_column - column, next_row - row
        # Metal5 across the gap to the next dummy joins the bottom plates, and a TopMetal1 tab with a
        # TopVia1 ties each top plate to them.
        if dx:
            edge = x0 + (UNIT if dx > 0 else 0)
            box(cell, "Metal5", edge, y0 - 0.6, edge + dx * GAP, y0 + UNIT + 0.6)
            mid = y0 + UNIT / 2
            box(cell, "TopMetal1", edge - dx * 0.5, mid - 1.0, edge + dx * 1.44, mid + 1.0)
            box(cell, "TopVia1", edge + dx * 0.6, mid - 0.21, edge + dx * 1.02, mid + 0.21)
        else:
            edge = y0 + (UNIT if dy > 0 else 0)
            box(cell, "Metal5", x0 - 0.6, edge, x0 + UNIT + 0.6, edge + dy * GAP)
            mid = x0 + UNIT / 2
            box(cell, "TopMetal1", mid - 1.0, edge - dy * 0.5, mid + 1.0, edge + dy * 1.44)
            box(cell, "TopVia1", mid - 0.21, edge + dy * 0.6, mid + 0.21, edge + dy * 1.02)

    tabs, crossings = [], []
    for (row, column), (top_net, bottom_net, top_at, bottom_at) in ARRAY.items():
        x0, y0 = mim(row, column)
        device(cell, "cmim", x0, y0, w=f"{UNIT}u", l=f"{UNIT}u")
        if top_at == BAR:
            # top plate in TopMetal2 over the dummy and the channel, down onto the lane bar
            group = lanes[top_net]
            stack_x = round((min(group) + max(group)) / 2, 3)
            wire(cell, "TopMetal2", [(stack_x, y0 + 1.5), (stack_x, bar_y)], 2.0)
            cut(cell, "TopVia2", stack_x, y0 + 1.5, 0.9)
            top_stack(cell, stack_x, bar_y, metal4=False)
            riser_x = clear(bottom_net, x0 + bottom_at)
            via4_array(cell, riser_x, y0 + 0.8)
            drop(bottom_net, riser_x, y0 + 0.8)
            continue

        if row == 1:
            # top plate in TopMetal2 over the dummy's top plate, bottom plate in Metal4 under its bottom plate
            stack_x = lanes[top_net][0] if top_at == LANE else clear(top_net, x0 + top_at)
            wire(cell, "TopMetal2", [(stack_x, y0 + 1.5), (stack_x, stack_y)], 2.0)
            cut(cell, "TopVia2", stack_x, y0 + 1.5, 0.9)
            top_stack(cell, stack_x, stack_y)
            drop(top_net, stack_x, stack_y)
            riser_x = clear(bottom_net, x0 + bottom_at)
            via4_array(cell, riser_x, y0 + 0.8)
            drop(bottom_net, riser_x, y0 + 0.8)
            continue

        if top_at is None:
            # Top plates meet in a TopMetal2 band and bottom plates in a Metal4 band under it, straight across
            # the corners that the two halves share. The CS band crosses both at right angles.
            partner_x0, partner_y0 = x0 + PITCH, y0 - PITCH
            start, end = (x0 + UNIT - 1.5, y0 + 1.5), (partner_x0 + 1.5, partner_y0 + UNIT - 1.5)
            for x, y in (start, end):
                box(cell, "TopMetal2", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
                cut(cell, "TopVia2", x, y, 0.9)
            diagonal(cell, "TopMetal2", start, end, 0.75)
            start, end = (x0 + UNIT - 0.8, y0 + 0.8), (partner_x0 + 0.8, partner_y0 + UNIT - 0.8)
            for x, y in (start, end):
                via4_array(cell, x, y)
            diagonal(cell, "Metal4", start, end, 0.15)
            continue

        if top_at == CENTRE:
            # A TopMetal1 band at 45 degrees runs from corner to corner under the CAZ strap. Its vertices sit
            # on the 5 nm grid, and it clears the CAZ top plates by about 2.8 um.
            ux, uy = (1 if 5 - column > column else -1), (1 if 3 - row > row else -1)
            cx, cy = x0 + (UNIT + GAP / 2 if ux > 0 else -GAP / 2), y0 + (UNIT + GAP / 2 if uy > 0 else -GAP / 2)
            diagonal(cell, "TopMetal1", (cx - 5.0 * ux, cy - 5.0 * uy), (cx + 5.0 * ux, cy + 5.0 * uy), BAND)
            crossings.append((cx, cy, ux * uy))
        else:
            # row 2: a TopMetal1 tab with TopVia1 and Via4 puts the top plate on Metal4 in the near slot
            side = -1 if top_at < 0 else 1
            near = x0 + top_at - side * SLOT
            edge = x0 + (UNIT if side > 0 else 0)
            tab_y = y0 + 1.2
            box(cell, "TopMetal1", edge - side * 1.0, tab_y - 0.82, near + side * 0.63, tab_y + 0.82)
            cut(cell, "TopVia1", near, tab_y, 0.42)
            box(cell, "Metal5", near - 0.31, tab_y - 0.31, near + 0.31, tab_y + 0.31)
            cut(cell, "Via4", near, tab_y)
            drop(top_net, near, tab_y)
            tabs.append((column + min(side, 0), tab_y))

        # the bottom plate leaves above the tab and takes the far slot
        side = -1 if bottom_at < 0 else 1
        far = x0 + bottom_at + side * SLOT
        plate_x = x0 + (UNIT - 0.8 if side > 0 else 0.8)
        via4_array(cell, plate_x, y0 + 3.0)
        wire(cell, "Metal4", [(plate_x, y0 + 3.0), (far, y0 + 3.0)], 0.3)
        drop(bottom_net, far, y0 + 3.0)

    # GAP SHIELDS
    # Metal3 floor, Metal4 walls and a Metal5 roof on VSSA around both slots, from the dummy row up to
    # just under the row 2 tabs
    shield_bottom, shield_top = mim_y - 0.6, mim(2, 0)[1] + 0.4
    for column in SHIELDED + ROOFED:
        centre = column * PITCH + UNIT + GAP / 2
        box(cell, "Metal5", centre - 1.1, shield_bottom, centre + 1.1, shield_top)
        if column in ROOFED:
            continue
        box(cell, "Metal3", centre - 1.25, shield_bottom, centre + 1.25, shield_top)
        for wall in (centre - 1.1, centre, centre + 1.1):
            box(cell, "Metal4", wall - 0.15, shield_bottom, wall + 0.15, shield_top)
            y = shield_bottom + 0.4
            while y < shield_top - 0.3:
                cut(cell, "Via3", wall, y)
                if wall == centre:
                    cut(cell, "Via4", wall, y)
                y += 2.0

    # TOP PLATE SHIELDS
    # TopMetal1 on VSSA in the gaps between the halves, tied into the dummy top plates of rows 0 and 3.
    # At this gap the strip clears both top plates by 1.68 um (TM1.b is 1.64 um).
    bottom, top = mim_y + UNIT / 2, mim(3, 0)[1] + UNIT / 2
    # The strip breaks where a row 2 top plate leaves by a tab or a band crosses, and ties down to a roof
    # where there is one.
    reach = 2 * BAND + 0.9 + 2.35  # from a band's centre, as TM1.b across a 45 degree edge is 2.32 um on an axis
    for column in SCREENED:
        centre = column * PITCH + UNIT + GAP / 2
        breaks = [(y - 2.5, y + 2.5) for gap, y in tabs if gap == column]
        breaks += [(y - reach, y + reach) for x, y, _ in crossings if abs(x - centre) < 0.01]
        spans = [bottom]
        for low, high in sorted(breaks):
            spans += [low, high]
        spans.append(top)
        strip = list(zip(spans[::2], spans[1::2]))
        for low, high in strip:
            box(cell, "TopMetal1", centre - 0.9, low, centre + 0.9, high)
        for y in (bottom, top):
            box(cell, "TopMetal1", centre - GAP / 2 - 0.5, y - 1.0, centre + GAP / 2 + 0.5, y + 1.0)
        if column in ROOFED:
            # TopVia1 down to the roof only where the strip or its end bars enclose the cut by 0.42 um (TV1.d):
            # the roof reaches over the dummy row, below the strip's lower bar.
            strip[0] = (bottom - 1.0, strip[0][1])
            strip[-1] = (strip[-1][0], top + 1.0)
            y = shield_bottom + 1.0
            while y < shield_top - 0.6:
                enclosed = any(low + 0.63 <= y <= high - 0.63 for low, high in strip)
                if enclosed and not any(gap == column and abs(y - tab) < 3.2 for gap, tab in tabs):
                    cut(cell, "TopVia1", centre, y, 0.42)
                y += 3.0
    middle = mim(1, 0)[1] + UNIT + GAP / 2
    spans = [PITCH - 0.5]
    for x, y, _ in sorted(crossings):
        spans += [x - reach, x + reach]
    spans.append(4 * PITCH + UNIT + 0.5)
    for low, high in zip(spans[::2], spans[1::2]):
        box(cell, "TopMetal1", low, middle - 0.9, high, middle + 0.9)


    # tracks
    for net, y in track_y.items():
        left, right = min(landings[net]) - 0.3, max(landings[net]) + 0.3
        box(cell, "Metal2", left, y - 0.15, right, y + 0.15)
        if net[0].isupper():
            label(cell, "Metal2", left + 0.1, y, net)

    # Metal3 patches between the walls screen a riser from a track it crosses, for the listed pairs
    for net, x, y1, y2 in verticals:
        for other, y in track_y.items():
            if {net, other} in SCREENED_PAIRS and min(y1, y2) < y < max(y1, y2) and \
                    min(landings[other]) - 0.3 < x < max(landings[other]) + 0.3:
                box(cell, "Metal3", x - 0.4, y - TRACK_PITCH / 2 - 0.15, x + 0.4, y + TRACK_PITCH / 2 + 0.15)
                for wall in (y - TRACK_PITCH / 2, y + TRACK_PITCH / 2):
                    if any(abs(wall - other_wall) < 0.01 for other_wall in walls_y):
                        cut(cell, "Via2", x, wall)

    # dummy ring to VSSA, down the left side to the substrate rail
    ring_x = 1.0
    via4_array(cell, ring_x, mim_y + 0.8)
    wire(cell, "Metal4", [(ring_x, mim_y + 0.8), (ring_x, yn - 1.8)], 0.4)
    box(cell, "Metal1", ring_x - 0.2, yn - 2.15, strip_left, yn - 1.45)
    via(cell, ring_x, yn - 1.8, 1, 4, 0.4, 0.6)

    # CHANNEL WALLS
    # VSSA Metal2 between the tracks, tied to the ring riser at the left end. A floor or plane here
    # would screen the crossings too, but adds more to x than the walls save.
    left, right = ring_x - 0.2, 5 * PITCH + UNIT
    for y in walls_y:
        box(cell, "Metal2", left, y - 0.15, right, y + 0.15)
        cut(cell, "Via2", ring_x, y)
        box(cell, "Metal3", ring_x - 0.15, y - 0.25, ring_x + 0.15, y + 0.25)
        cut(cell, "Via3", ring_x, y)
    return cell


# OTA
OTA_NETS = {  # device: drain, gate, source
    "MT": ("tail", "VBP", "VDDA"),
    "M1": ("fold_o", "G", "tail"),
    "M2": ("fold_m", "VPI", "tail"),
    "M3": ("fold_m", "VBN", "VSSA"),
    "M4": ("fold_o", "VBN", "VSSA"),
    "M5": ("mir", "VBNC", "fold_m"),
    "M6": ("OUT", "VBNC", "fold_o"),
    "M7": ("top_m", "mir", "VDDA"),
    "M8": ("top_o", "mir", "VDDA"),
    "M9": ("mir", "VBPC", "top_m"),
    "M10": ("OUT", "VBPC", "top_o"),
}
OTA_LINES = {"VDDA": -4.5, "fold_m": -1.8, "mir": -1.2, "top_m": -0.6, "tail": 0.0, "top_o": 0.6, "fold_o": 1.8}


def interleave(devices):
    """ABBA order of the fingers of a matched pair, or one device's fingers."""
    if len(devices) == 1:
        return devices * OTA[devices[0]][2]
    first, second = devices
    order = []
    for index in range(max(OTA[first][2], OTA[second][2])):
        pair = [first, second] if index % 2 == 0 else [second, first]
        order += [device for device in pair if order.count(device) < OTA[device][2]]
    return order


def finger_row(cell, devices, y, kind, gates_above=False):
    """Single-finger devices centred on x = 0, sharing diffusion where neighbours share a net."""
    assert len({(OTA[name][0] / OTA[name][2], OTA[name][1]) for name in devices}) == 1, "one finger size a row"
    length = OTA[devices[0]][1]
    width = OTA[devices[0]][0] / OTA[devices[0]][2]
    order = interleave(devices)
    placed, x = [], 0.0
    for index, name in enumerate(order):
        drain, gate, source = OTA_NETS[name]
        following = OTA_NETS[order[index + 1]] if index + 1 < len(order) else ()
        if placed and placed[-1]["right"] in (drain, source):
            x += length + 0.38  # abutted, so the shared strip is one contact row
            left = placed[-1]["right"]
        else:
            x += (length + 1.18) if placed else 0.0
            left = source if drain in following else drain
        right = source if left == drain else drain
        placed.append({"x": x, "name": name, "left": left, "right": right})
    half = (x + length + 0.68) / 2
    fingers = []
    for finger in placed:
        x = finger["x"] - half
        device(cell, f"{kind}HV", x, y, w=f"{width:g}u", l=f"{length:g}u")
        gate = OTA_NETS[finger["name"]][1]
        below = finger["name"] == devices[0] or gate == OTA_NETS[devices[0]][1]  # the pair's second gate is above
        below = below != gates_above
        edge = y if below else y + width
        sign = -1 if below else 1
        box(cell, "GatPoly", x + 0.34, edge, x + 0.34 + length, edge + sign * 0.6)
        center = x + 0.34 + length / 2
        box(cell, "Cont", center - 0.08, edge + sign * 0.37, center + 0.08, edge + sign * 0.53)
        fingers.append({"left": (x + 0.15, finger["left"]), "right": (x + length + 0.53, finger["right"]),
                        "gate": (gate, below)})
    return {"left": -half, "right": half, "bottom": y, "top": y + width, "fingers": fingers}


def row_wiring(cell, row, lines, rail=None):
    """Metal2 buses over the row for sources and drains, Metal1 gate buses; Metal3 lines land where listed."""
    nets = []
    for finger in row["fingers"]:
        for terminal in ("left", "right"):
            if finger[terminal][1] not in nets:
                nets.append(finger[terminal][1])
    height = row["top"] - row["bottom"]
    if rail:
        bus_y = strip_wiring(cell, row, lines, rail)
    else:
        assert height >= 0.8 * len(nets) + 0.2, "fingers too narrow for the source and drain buses"
        first = row["bottom"] + (height - 0.8 * (len(nets) - 1)) / 2
        bus_y = {net: first + 0.8 * index for index, net in enumerate(nets)}
        for net, y in bus_y.items():
            xs = [row["left"], row["right"]] + ([lines[net]] if net in lines else [])
            box(cell, "Metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
            if net in lines:
                cut(cell, "Via2", lines[net], y)
        for finger in row["fingers"]:
            for terminal in ("left", "right"):
                x, net = finger[terminal]
                box(cell, "Metal1", x - 0.15, bus_y[net] - 0.2, x + 0.15, bus_y[net] + 0.2)
                cut(cell, "Via1", x, bus_y[net])
    gates = {}
    for finger in row["fingers"]:
        net, below = finger["gate"]
        gates[net] = row["bottom"] - 0.45 if below else row["top"] + 0.45
    for net, y in gates.items():
        xs = [row["left"], row["right"]] + ([lines[net]] if net in lines else [])
        box(cell, "Metal1", min(xs), y - 0.15, max(xs), y + 0.15)
        if net in lines:
            via(cell, lines[net], y, 1, 3)
    return bus_y, gates


def strip_wiring(cell, row, lines, rail):
    """A row too narrow for buses: the rail net drops in Metal1 onto its tie below, and every other strip
    takes a Metal2 stub sideways to its line."""
    rail_net, rail_y = rail
    middle = (row["bottom"] + row["top"]) / 2
    bus_y = {}
    for finger in row["fingers"]:
        for terminal in ("left", "right"):
            x, net = finger[terminal]
            if net == rail_net:
                box(cell, "Metal1", x - 0.15, rail_y, x + 0.15, row["bottom"] + 0.5)
                continue
            assert net not in bus_y, "one strip a net in a narrow row"
            box(cell, "Metal1", x - 0.15, middle - 0.2, x + 0.15, middle + 0.2)
            cut(cell, "Via1", x, middle)
            box(cell, "Metal2", min(x, lines[net]) - 0.2, middle - 0.2, max(x, lines[net]) + 0.2, middle + 0.2)
            cut(cell, "Via2", lines[net], middle)
            bus_y[net] = middle
    return bus_y


def ota():
    cell = layout.create_cell("misca_ota")
    lines = dict(OTA_LINES)

    # ROWS, BOTTOM TO TOP
    # mirror and cascodes in the VDDA well, the folding nmos, the pair in its own well, the tail
    # The 1 um mirror fingers have no room for buses, so their gates go above and the VDDA strip drops
    # straight onto the tie below.
    rows = {}
    tie_bottom = 0.62
    rows["mirror"] = finger_row(cell, ["M7", "M8"], tie_bottom + 1.65, "pmos", gates_above=True)
    rows["pcascode"] = finger_row(cell, ["M9", "M10"], rows["mirror"]["top"] + 1.7, "pmos")
    well_top = rows["pcascode"]["top"] + 0.62
    rows["ncascode"] = finger_row(cell, ["M5", "M6"], well_top + 0.62, "nmos")
    tie_middle = rows["ncascode"]["top"] + 1.0
    rows["sinks"] = finger_row(cell, ["M3", "M4"], tie_middle + 1.7, "nmos")
    pair_well = rows["sinks"]["top"] + 0.62
    rows["pair"] = finger_row(cell, ["M1", "M2"], pair_well + 0.62, "pmos")
    tie_pair = rows["pair"]["top"] + 0.9
    tail_well = tie_pair + 0.8 + 0.62 + 1.8
    rows["tail"] = finger_row(cell, ["MT"], tail_well + 0.62 + 0.3, "pmos")
    tie_top = rows["tail"]["top"] + 0.45

    # output capacitor right of the lower rows, its plates on the OUT and VSSA lines
    # It sits on the bottom tie's level, so its top edge stays below the sinks and well clear of the G bus.
    lower = max(rows[name]["right"] for name in ("mirror", "pcascode", "ncascode"))
    cc_x, cc_y = lower + 3.0, tie_bottom + 0.6
    lines["OUT"] = cc_x - 1.39
    lines["VSSA"] = cc_x + 1.0
    device(cell, "cmim", cc_x, cc_y, w=f"{CC}u", l=f"{CC}u")
    mid = cc_y + CC / 2
    box(cell, "TopMetal1", cc_x + 0.5, mid - 1.0, cc_x - 2.1, mid + 1.0)
    box(cell, "TopVia1", cc_x - 1.6, mid - 0.21, cc_x - 1.18, mid + 0.21)
    box(cell, "Metal5", cc_x - 1.8, mid - 0.5, cc_x - 0.98, mid + 0.5)
    via(cell, lines["OUT"], mid, 3, 5, 0.4, 0.6)
    box(cell, "Metal3", lines["OUT"] - 0.15, mid, lines["OUT"] + 0.15, rows["ncascode"]["top"])
    via(cell, lines["VSSA"], cc_y + 1.0, 3, 5, 0.4, 0.6)

    # WIRING
    rails = {"mirror": ("VDDA", tie_bottom + 0.4)}
    buses = {name: row_wiring(cell, row, lines, rails.get(name)) for name, row in rows.items()}
    span = {}
    for name, (bus_y, gates) in buses.items():
        for net, y in list(bus_y.items()) + list(gates.items()):
            if net in lines:
                span.setdefault(net, []).append(y)

    # wells, implants and ties
    wide = max(row["right"] for row in rows.values()) + 1.0
    inner = max(-lines["VDDA"], rows["tail"]["right"], rows["pcascode"]["right"], rows["mirror"]["right"]) + 1.0
    box(cell, "ThickGateOx", -wide - 1.0, 0, max(wide, cc_x + CC) + 1.0, tie_top + 1.5)
    box(cell, "NWell", -inner, 0, inner, well_top)
    box(cell, "NWell", -rows["pair"]["right"] - 0.62, pair_well, rows["pair"]["right"] + 0.62, tie_pair + 1.42)
    box(cell, "NWell", -inner, tail_well, inner, tie_top + 1.42)
    for first, last in (("mirror", "pcascode"), ("pair", "pair"), ("tail", "tail")):
        half = max(rows[first]["right"], rows[last]["right"]) + 0.3
        box(cell, "pSD", -half, rows[first]["bottom"] - 0.4, half, rows[last]["top"] + 0.4)
    for y, half, net in ((tie_bottom, inner, "VDDA"), (tie_pair, rows["pair"]["right"], "tail"),
                         (tie_top, inner, "VDDA"), (tie_middle, wide, "VSSA")):
        tie(cell, -half + 0.62, half - 0.62, y, ntype=net != "VSSA")
        x = lines[net]
        box(cell, "Metal1", min(x, -half + 0.62) - 0.2, y + 0.05, max(x, half - 0.62) + 0.2, y + 0.75)
        via(cell, x, y + 0.4, 1, 3)
        span[net].append(y + 0.4)
    span["VSSA"].append(cc_y + 1.0)

    # Metal3 lines
    for net, ys in span.items():
        x = lines[net]
        box(cell, "Metal3", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)

    # PINS
    for net in ("OUT", "VDDA", "VSSA", "mir", "tail"):
        label(cell, "Metal3", lines[net], max(span[net]), net)
    for name, (_, gates) in buses.items():
        for net, y in gates.items():
            if net.isupper():
                label(cell, "Metal1", rows[name]["left"] + 0.3, y, net)
    return cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for build in (capsw, ota):
        cell = build()
        cell.write(os.path.join(folder, f"{cell.name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
