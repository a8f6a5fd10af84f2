"""Draws the column core (column half, sixteen pixels, integrator) on SKY130 layers into build/gds/column_core.gds."""

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
LAYERS.update({"via4": (71, 44), "met5": (72, 20)})
TEXT["met5"], PIN["met5"] = (72, 5), (72, 16)

# Source and drain length, as the schematics' junction areas assume
SD = 0.29
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        return self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(x - 0.07, y - 0.07, x + 0.07, y + 0.07))

    def place(self, block, x, y):
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(x, y))))


# Vias, centred on a point

def via(block, level, x, y):
    """level 0: li to met1, 1: met1 to met2, 2: met2 to met3, 3: met3 to met4."""
    if level == 0:
        block.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        block.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)
        block.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    elif level == 1:
        block.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        block.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        block.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    elif level == 2:
        block.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        block.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        block.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    else:
        block.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        block.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        block.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(block, x, y, low, high):
    for level in range(low, high + 1):
        via(block, level, x, y)


def spread(length, size, pitch, margin):
    """Offsets of as many cuts of one size as fit along a length, centred."""
    count = max(1, int((length - 2 * margin + pitch - size) / pitch + 1e-9))
    start = (length - (count - 1) * pitch - size) / 2
    return [snap(start + k * pitch) for k in range(count)]


# Transistor

class Mos:
    """Terminal shapes of one drawn transistor: strips on met1, the gate bar on li."""

    def __init__(self):
        self.source = []
        self.drain = []
        self.gate = None
        self.diff = None
        self.source_bar = None
        self.drain_bar = None


def mos(block, x, y, w, l, fingers=1, pmos=False, lvt=False, flip=False, rotate=False,
        source_bar=False, drain_bar=False):
    """A transistor with its contacts, fingers along x, width along y, the gate bar on top.

    flip mirrors it top to bottom about the diffusion, and rotate swaps x and y. Strips on met1 cover
    each source and drain; a bar joins the sources below and another the drains above the gate bar.
    """
    length = fingers * l + (fingers + 1) * SD

    def place(u1, v1, u2, v2):
        corners = []
        for u, v in ((u1, v1), (u2, v2)):
            if flip:
                v = w - v
            corners.append((x + v, y + u) if rotate else (x + u, y + v))
        (a, b), (c, d) = corners
        return a, b, c, d

    def draw(layer, u1, v1, u2, v2):
        return block.box(layer, *place(u1, v1, u2, v2))

    device = Mos()
    device.diff = draw("diff", 0, 0, length, w)
    draw("psdm" if pmos else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if lvt:
        draw("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)

    # Gate fingers and their bar
    for finger in range(fingers):
        left = SD + finger * (l + SD)
        draw("poly", left, -0.13, left + l, w + 0.5)
    bar_left, bar_right = SD, length - SD
    if bar_right - bar_left < 0.27:
        centre = length / 2
        bar_left, bar_right = centre - 0.135, centre + 0.135
    draw("poly", bar_left, w + 0.13, bar_right, w + 0.5)
    cuts = [bar_left + offset for offset in spread(bar_right - bar_left, 0.17, 0.34, 0.05)]
    for cut in cuts:
        draw("licon", cut, w + 0.25, cut + 0.17, w + 0.42)
    draw("npc", cuts[0] - 0.1, w + 0.15, cuts[-1] + 0.27, w + 0.52)
    device.gate = draw("li", cuts[0] - 0.08, w + 0.25, cuts[-1] + 0.25, w + 0.42)

    # Sources and drains
    rows = spread(w, 0.17, 0.34, 0.06)
    low, high = rows[0], rows[-1] + 0.17
    contacts = [low - 0.1 + offset for offset in spread(high - low + 0.2, 0.17, 0.36, 0.0)]
    sources, drains = [], []
    for region in range(fingers + 1):
        left = region * (l + SD)
        for row in rows:
            draw("licon", left + 0.06, row, left + 0.23, row + 0.17)
        draw("li", left + 0.06, low - 0.1, left + 0.23, high + 0.1)
        for contact in contacts:
            draw("mcon", left + 0.06, contact, left + 0.23, contact + 0.17)
        (sources if region % 2 == 0 else drains).append(left)
    for lefts, bar, terminals in ((sources, source_bar, device.source), (drains, drain_bar, device.drain)):
        for left in lefts:
            bottom, top = contacts[0] - 0.06, contacts[-1] + 0.23
            if bar and lefts is sources:
                bottom = -0.5
            if bar and lefts is drains:
                top = w + 0.95
            terminals.append(draw("met1", left + 0.03, bottom, left + 0.26, top))
    if source_bar:
        device.source_bar = draw("met1", sources[0] + 0.03, -0.5, sources[-1] + 0.26, -0.2)
    if drain_bar:
        device.drain_bar = draw("met1", drains[0] + 0.03, w + 0.65, drains[-1] + 0.26, w + 0.95)
    return device


# Taps

def tap(block, x1, y1, x2, y2, pmos_body=False, metal=True, reach=0.0):
    """A tap strip with contacts: p tap to the substrate, or n tap (pmos_body) to an n-well.

    reach stretches its li and met1 along the strip, so that a ring's sides join its top and bottom.
    """
    block.box("tap", x1, y1, x2, y2)
    block.box("nsdm" if pmos_body else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    horizontal = x2 - x1 >= y2 - y1
    span = (x2 - x1) if horizontal else (y2 - y1)
    across = (y1 + y2) / 2 if horizontal else (x1 + x2) / 2

    def along(layer, low, high, half):
        """A box from low to high along the strip, half wide either side of its axis."""
        if horizontal:
            block.box(layer, low, across - half, high, across + half)
        else:
            block.box(layer, across - half, low, across + half, high)

    def cuts(layer, pitch):
        for cut in spread(span - 0.4, 0.17, pitch, 0.0):
            start = (x1 if horizontal else y1) + 0.2 + cut
            along(layer, start, start + 0.17, 0.085)

    origin, end = (x1, x2) if horizontal else (y1, y2)
    cuts("licon", 0.34)
    along("li", origin + 0.04 - reach, end - 0.04 + reach, 0.165)
    if metal:
        cuts("mcon", 0.36)
        along("met1", origin + 0.06 - reach, end - 0.06 + reach, 0.145)


def ring(block, x1, y1, x2, y2, pmos_body=False, metal=True, width=0.41):
    tap(block, x1, y1, x2, y1 + width, pmos_body, metal)
    tap(block, x1, y2 - width, x2, y2, pmos_body, metal)

    # Top and bottom reach the edge on li and met1, where the next block's ring joins them
    for y, inner in ((y1, y1 + 0.37), (y2, y2 - 0.37)):
        block.box("li", x1 + 0.04, y, x2 - 0.04, inner)
        if metal:
            block.box("met1", x1 + 0.06, y, x2 - 0.06, inner - 0.02)
    tap(block, x1, y1 + width, x1 + width, y2 - width, pmos_body, metal, reach=width)
    tap(block, x2 - width, y1 + width, x2, y2 - width, pmos_body, metal, reach=width)


# Amplifier well

# The pixel's well holds MPi and MP1. The column half repeats it for each MPiL copy and each dummy, so that
# every pair device has the same fingers, well margins and neighbour.
WELL_WIDTH, WELL_HEIGHT = 12.47, 10.19


def amplifier_well(block, x, y):
    """The n-well with its tap ring, MPi (or a copy) and MP1 (or a dummy in its place); returns both."""
    block.box("nwell", x, y, x + WELL_WIDTH, y + WELL_HEIGHT)
    ring(block, x + 0.18, y + 0.18, x + WELL_WIDTH - 0.18, y + WELL_HEIGHT - 0.18, pmos_body=True, metal=False)
    pair = mos(block, x + 1.68, y + 1.8, 7.5, 1.5, fingers=4, pmos=True, lvt=True, flip=True,
               source_bar=True, drain_bar=True)
    injection = mos(block, x + 10.55, y + 1.8, 6, 0.42, pmos=True, lvt=True, flip=True)
    return pair, injection


# Pixel

# The array's pitch, and the pixel's vertical buses on met3 (x of each centre from the pixel's left edge). They
# cross the pixel from its bottom edge to its top edge, so that abutted pixels and the column circuits join.
PIXEL_PITCH = 30.0
PIXEL_BUS = {"COL": 22.5, "DUMP": 23.5, "COMS": 24.5, "COMG": 25.5, "VNW": 26.5, "VCASC": 27.5, "VSS": 28.9}
PIXEL_BUS_WIDTH = {"VSS": 1.0}

PIXEL_WIDTH, PIXEL_HEIGHT = 92.0, 30.0
# The pixel's amplifier well; the middle MPiL copy of the column half sits at the same x
WELL_X, WELL_Y = 32.32, 15.2
# The buses run in a channel right of the mirror row, so that no mirror unit lies under one
BUS = {"VBP": 81.2, "VBN": 82.2, "DUMP": 83.2, "COL": 84.2, "COMG": 85.2, "COMS": 86.2, "VNW": 87.2,
       "VCASC": 88.2, "VDD": 89.4, "VSS": 90.8}
BUS_WIDTH = {"VDD": 1.0, "VSS": 1.0}

PIXEL_SCHEMATIC = Path(__file__).resolve().parent.parent / "circuits" / "pixel.spice"


def schematic_sizes(path):
    """{instance: {w, l, m}} of every subcircuit instance of a netlist that gives them as plain numbers."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Xx":
            pairs = (word.split("=", 1) for word in words[1:] if "=" in word)
            sizes[words[0]] = {key: float(value) for key, value in pairs if key in ("w", "l", "m")}
    return sizes


def pixel_sizes():
    """Mirror unit, cascode and both MIMs as the pixel's schematic sizes them."""
    sizes = schematic_sizes(PIXEL_SCHEMATIC)
    unit, cascode = sizes["XMin"], sizes["XMcin"]
    if any(sizes[f"XMout{k}"] != unit for k in range(10)) or sizes["XMcout"] != dict(cascode, m=10):
        raise SystemExit(f"{PIXEL_SCHEMATIC}: the drawing needs ten output units sized as XMin and XMcout as ten "
                         "copies of XMcin")
    for name in ("XCm", "XCc"):
        if sizes[name]["w"] != sizes[name]["l"]:
            raise SystemExit(f"{PIXEL_SCHEMATIC}: the drawing needs {name} square")
    return unit, cascode, sizes["XCm"]["w"], sizes["XCc"]["w"]


UNIT, CASCODE, MIRIN_MIM, MILLER_MIM = pixel_sizes()

# Wells keep half the n-well spacing from every cell edge, so that neighbours in any direction stay legal
WELL_MARGIN = 0.635
PIXEL_WELL_X = snap(PIXEL_PITCH - WELL_MARGIN - WELL_WIDTH)
PIXEL_WELL_Y = snap(PIXEL_PITCH - WELL_MARGIN - WELL_HEIGHT)
# Row lines on met2, from the left edge to the right edge
ROW_LINE = {"ROW": 0.95, "ROW_B": 1.55}
# Unit rows from the bottom (d dummy, o output, i input); each pair of units shares its source
# Thirteen units fit no single row of the cell, so the mirror is three rows of six with a dummy at both ends of
# each. The spare place is a dummy beside the input, which leaves the outputs' centroid 0.4 units from it.
MIRROR_ROWS = ["dooood", "doiodd", "dooood"]
MIRROR_X, MIRROR_TAP_Y = 0.7, 2.0
# The MIRIN MIM's corner, and the cascode stack's left edge
MIRIN_MIM_X, MIRIN_MIM_Y = 0.35, 2.3
CASCODE_X = 21.8
STEER_Y, SUM_Y = 2.6, 3.7
# DET's drop to the bump pad, left of MPi, and the pad's corner
DET_X, DET_Y = snap(PIXEL_WELL_X + 0.93), snap(PIXEL_WELL_Y + 1.725)
PAD_SIZE = 10.0
PAD_X, PAD_Y = DET_X - 0.9, DET_Y - 1.7
# Ports of the pixel cell: layer and place, which the core labels with the pixel's index
PIXEL_PORTS = {"DET": ("met5", PAD_X + PAD_SIZE / 2, PAD_Y + PAD_SIZE / 2), "ROW": ("met2", 0.3, ROW_LINE["ROW"]),
               "ROW_B": ("met2", 0.3, ROW_LINE["ROW_B"])}


def pad_via(block, x, y):
    block.box("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    block.box("met4", x - 0.59, y - 0.59, x + 0.59, y + 0.59)


def mirror_rows(pixel):
    """The unit rows with their taps and MIRIN gate lines; returns the rows' nets and places."""
    w, l = UNIT["w"], UNIT["l"]
    pair = 2 * l + 3 * SD
    right = MIRROR_X + 3 * pair + 2 * 0.27
    taps = [snap(MIRROR_TAP_Y + k * (w + 1.56)) for k in range(len(MIRROR_ROWS) + 1)]
    for y in taps:
        tap(pixel, 0.41, y, right + 0.3, y + 0.41, metal=False)
        pixel.box("li", 0.04, y + 0.04, 0.45, y + 0.37)

    rows = []
    for tap_y, kinds in zip(taps, MIRROR_ROWS):
        y = snap(tap_y + 0.76)
        units = [mos(pixel, MIRROR_X + (k // 2) * (pair + 0.27) + (k % 2) * (l + SD), y, w, l)
                 for k in range(len(kinds))]
        pixel.box("nsdm", MIRROR_X - 0.125, y - 0.125, right + 0.125, y + w + 0.125)

        # Outer sides of each pair are drains, or VSS at a dummy; the shared side is VSS
        drains = {"o": [], "i": []}
        for k in range(0, len(kinds), 2):
            first, second = units[k], units[k + 1]
            sides = [(first.source[0], kinds[k]), (first.drain[0], "d"), (second.drain[0], kinds[k + 1])]
            for strip, kind in sides:
                if kind == "d":
                    pixel.box("li", strip.left + 0.03, tap_y + 0.2, strip.right - 0.03, y + 0.3)
                else:
                    drains[kind].append((strip.left + strip.right) / 2)
            if kinds[k] == "d":
                strip = first.source[0]
                pixel.box("li", strip.left + 0.03, y + w - 0.5, first.gate.left + 0.1, first.gate.top)
            if kinds[k + 1] == "d":
                strip = second.drain[0]
                pixel.box("li", second.gate.right - 0.1, y + w - 0.5, strip.right - 0.03, second.gate.top)

        # MIRIN on li across the active units' gates
        active = [k for k, kind in enumerate(kinds) if kind != "d"]
        if active != list(range(active[0], active[-1] + 1)) or 1 not in active:
            raise SystemExit(f"mirror row {kinds}: active units must lie together and include the second")
        gate = units[active[0]].gate
        pixel.box("li", gate.left, gate.bottom, units[active[-1]].gate.right, gate.top)
        rows.append({"y": y, "gate_y": (gate.bottom + gate.top) / 2, "drains": drains})
    column = MIRROR_X + l + 2 * SD + l / 2
    return rows, column, right


def draw_pixel(layout):
    pixel = Block(layout, "pixel")
    ring(pixel, 0, 0, PIXEL_PITCH, PIXEL_PITCH)

    # Vertical buses, and the ring to the VSS bus at the bottom edge
    for name, x in PIXEL_BUS.items():
        half = PIXEL_BUS_WIDTH.get(name, 0.5) / 2
        pixel.box("met3", x - half, 0, x + half, PIXEL_PITCH)
    via(pixel, 1, PIXEL_BUS["VSS"], 0.205)
    via(pixel, 2, PIXEL_BUS["VSS"], 0.3)

    # Row lines from edge to edge
    for y in ROW_LINE.values():
        pixel.box("met2", 0, y - 0.15, PIXEL_PITCH, y + 0.15)

    # Mirror units, and their OUTMID lines out to the cascode stack
    rows, column, right = mirror_rows(pixel)
    if right > CASCODE_X - 0.63:
        raise SystemExit(f"mirror rows of {UNIT['l']:g} um units reach x = {right:.2f} um, into the cascode stack")
    outmid_x = CASCODE_X - 0.36
    for row in rows:
        line = row["y"] + 0.6
        for x in row["drains"]["o"]:
            via(pixel, 1, x, line)
        via(pixel, 1, outmid_x, line)
        pixel.box("met2", min(row["drains"]["o"]) - 0.16, line - 0.15, outmid_x + 0.16, line + 0.15)

    # Cascode stack: five outputs, the input cascode level with the input unit's INMID line, five outputs. It
    # sits as low as VCASC's contact under it allows, and must end under MNl.
    w, l = CASCODE["w"], CASCODE["l"]
    length, row, mnl_y = 5 * l + 6 * SD, rows[1], PIXEL_WELL_Y - 2.625
    inmid_y = snap(max(row["y"] + 2.1, SUM_Y + 1.3 + length + 0.27 + 0.145))
    input_y = snap(inmid_y - 0.145)
    lower_y = snap(input_y - 0.27 - length)
    upper_y = snap(input_y + l + 2 * SD + 0.27)
    if inmid_y > row["y"] + UNIT["w"] - 0.3:
        raise SystemExit(f"a cascode stack of {w:g} by {l:g} um units needs the input cascode above the input "
                         f"unit's drain, {UNIT['w']:g} um wide")
    if upper_y + length + 0.54 > mnl_y:
        raise SystemExit(f"a cascode stack of {w:g} by {l:g} um units beside {UNIT['w']:g} um mirror rows runs "
                         "into MNl")
    lower, upper = (mos(pixel, CASCODE_X, y, w, l, fingers=5, lvt=True, rotate=True, source_bar=True,
                        drain_bar=True) for y in (lower_y, upper_y))
    cascode = mos(pixel, CASCODE_X, input_y, w, l, lvt=True, rotate=True)
    pixel.box("nsdm", CASCODE_X - 0.125, lower_y - 0.125, CASCODE_X + w + 0.125, upper.diff.top + 0.125)
    pixel.box("met1", CASCODE_X - 0.52, rows[0]["y"] + 0.44, CASCODE_X - 0.2, upper.source_bar.top)
    pixel.box("met1", upper.drain_bar.left, SUM_Y - 0.15, upper.drain_bar.right, upper.drain_bar.top)

    # INMID from the input unit to its cascode
    strip = cascode.source[0]
    cascode_x = CASCODE_X + 0.4
    via(pixel, 1, cascode_x, (strip.bottom + strip.top) / 2)
    input_x = rows[1]["drains"]["i"][0]
    via(pixel, 1, input_x, inmid_y)
    pixel.box("met2", input_x - 0.16, inmid_y - 0.15, cascode_x + 0.16, inmid_y + 0.15)

    # VCASC: the cascode gates' li line, down past the stack to the bus
    vcasc_y = lower_y - 0.5
    gate = lower.gate
    gate_x = (gate.left + gate.right) / 2
    pixel.box("li", gate.left, vcasc_y - 0.2, gate.right, upper.gate.top)
    stack(pixel, gate_x, vcasc_y, 0, 1)
    pixel.box("met2", gate_x - 0.16, vcasc_y - 0.15, PIXEL_BUS["VCASC"] + 0.185, vcasc_y + 0.15)
    via(pixel, 2, PIXEL_BUS["VCASC"], vcasc_y)

    # Steering pair under COL and DUMP: gates down to the row lines, sources up to SUM
    sources = []
    for bus, line in (("COL", "ROW"), ("DUMP", "ROW_B")):
        x = PIXEL_BUS[bus] - (0.15 + SD + 0.145)
        switch = mos(pixel, x, STEER_Y, 0.5, 0.15, flip=True)
        stack(pixel, PIXEL_BUS[bus], STEER_Y + 0.25, 1, 2)
        strip = switch.source[0]
        pixel.box("met1", strip.left, strip.bottom, strip.right, SUM_Y + 0.15)
        sources.append((strip.left + strip.right) / 2)
        via(pixel, 1, sources[-1], SUM_Y)
        gate = switch.gate
        centre, gate_y = (gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2
        via(pixel, 0, centre, gate_y)
        pixel.box("met1", centre - 0.15, ROW_LINE[line] - 0.15, centre + 0.15, gate_y + 0.145)
        via(pixel, 1, centre, ROW_LINE[line])
    # One implant over the pair, since its devices sit closer than the implant spacing
    pixel.box("nsdm", PIXEL_BUS["COL"] - 0.71, STEER_Y - 0.125, PIXEL_BUS["DUMP"] + 0.27, STEER_Y + 0.625)
    bar = upper.drain_bar
    via(pixel, 1, (bar.left + bar.right) / 2, SUM_Y)
    pixel.box("met2", sources[0] - 0.16, SUM_Y - 0.15, bar.right + 0.01, SUM_Y + 0.15)

    # Amplifier well at the top right
    well_x, well_y = PIXEL_WELL_X, PIXEL_WELL_Y
    mpi, mp1 = amplifier_well(pixel, well_x, well_y)

    # GATE: MPi drains, MP1 gate, MNl drain
    drain_y = (mpi.drain_bar.bottom + mpi.drain_bar.top) / 2
    pixel.box("li", well_x + 9.3, mp1.gate.bottom, mp1.gate.right, mp1.gate.top)
    pixel.box("li", well_x + 9.3, drain_y - 0.2, well_x + 9.63, mp1.gate.top)
    via(pixel, 0, well_x + 9.465, drain_y)
    pixel.box("met1", mpi.drain_bar.right - 0.1, mpi.drain_bar.bottom, well_x + 9.61, mpi.drain_bar.top)
    mnl = mos(pixel, well_x + 9.465 - (2 + SD + 0.145), mnl_y, 2, 2)
    strip = mnl.drain[0]
    pixel.box("met1", strip.left, strip.bottom, strip.right, mpi.drain_bar.top)

    # MNl gate to COMG, source to VSS
    gate = mnl.gate
    stack(pixel, PIXEL_BUS["COMG"], (gate.bottom + gate.top) / 2, 0, 2)
    strip = mnl.source[0]
    vss_y = mnl.diff.bottom + 0.35
    via(pixel, 1, (strip.left + strip.right) / 2, vss_y)
    pixel.box("met2", strip.left - 0.045, vss_y - 0.15, PIXEL_BUS["VSS"] + 0.185, vss_y + 0.15)
    via(pixel, 2, PIXEL_BUS["VSS"], vss_y)

    # COMS from MPi's sources, VNW from the well's ring
    bar = mpi.source_bar
    coms_y = well_y + 9.65
    via(pixel, 1, bar.right - 0.115, coms_y)
    pixel.box("met2", PIXEL_BUS["COMS"] - 0.185, coms_y - 0.15, bar.right + 0.045, coms_y + 0.15)
    via(pixel, 2, PIXEL_BUS["COMS"], coms_y)
    tie_x, tie_y = well_x + 12.085, well_y + 4.8
    stack(pixel, tie_x, tie_y, 0, 1)
    pixel.box("met2", PIXEL_BUS["VNW"] - 0.185, tie_y - 0.15, tie_x + 0.16, tie_y + 0.15)
    via(pixel, 2, PIXEL_BUS["VNW"], tie_y)

    # DET: MPi gate up the well's left side to MP1's source, and down to the pad
    det_x, det_line, pad_y = DET_X, well_y + 8.9, DET_Y
    gate_y = (mpi.gate.bottom + mpi.gate.top) / 2
    pixel.box("li", well_x + 0.765, mpi.gate.bottom, mpi.gate.left, mpi.gate.top)
    via(pixel, 0, det_x, gate_y)
    pixel.box("met1", det_x - 0.15, gate_y - 0.15, det_x + 0.15, det_line + 0.15)
    strip = mp1.source[0]
    source_x = (strip.left + strip.right) / 2
    pixel.box("met1", strip.left, strip.bottom, strip.right, det_line + 0.15)
    via(pixel, 1, det_x, det_line)
    via(pixel, 1, source_x, det_line)
    pixel.box("met2", det_x - 0.16, det_line - 0.15, source_x + 0.16, det_line + 0.15)

    # Bump pad on met5 over the amplifier
    stack(pixel, det_x, pad_y, 1, 3)
    pad_via(pixel, det_x, pad_y)
    pixel.box("met5", PAD_X, PAD_Y, PAD_X + PAD_SIZE, PAD_Y + PAD_SIZE)

    # MIRIN MIM over the mirror: VSS on its met3 plate, which reaches the ring at the bottom edge
    size, corner_x, corner_y = MIRIN_MIM, MIRIN_MIM_X, MIRIN_MIM_Y
    pixel.box("met3", corner_x - 0.14, corner_y - 0.14, corner_x + size + 0.14, corner_y + size + 0.14)
    mim(pixel, corner_x, corner_y, size, size)
    pixel.box("met3", 0.75, 0.05, 1.25, corner_y)
    via(pixel, 1, 1.0, 0.205)
    via(pixel, 2, 1.0, 0.3)

    # Miller MIM beside it, each MIM 1.34 um from the other's plate: DET on the plate, GATE on the top plate
    miller = MILLER_MIM
    miller_x, miller_y = corner_x + size + 1.5, corner_y + size - miller
    gate_drop = PIXEL_BUS["COL"] - 1.2
    if miller_x + miller + 1.34 > PIXEL_BUS["COL"] - 0.25 or not miller_x < det_x < miller_x + miller:
        raise SystemExit(f"a {size:g} um MIRIN MIM leaves no room for the Miller MIM left of the buses")
    pixel.box("met3", miller_x - 0.14, miller_y - 0.14, miller_x + miller + 0.14, miller_y + miller + 0.14)
    mim(pixel, miller_x, miller_y, miller, miller)
    pixel.box("met3", det_x - 0.25, miller_y + miller, det_x + 0.25, pad_y + 0.25)
    top = miller_y + miller
    pixel.box("met4", miller_x + miller - 0.6, top - 0.6, gate_drop + 0.25, top - 0.1)
    pixel.box("met4", gate_drop - 0.25, top - 0.6, gate_drop + 0.25, drain_y + 0.25)
    stack(pixel, gate_drop, drain_y, 1, 3)

    # MIRIN: the units' gate lines, the MIM's top plate, the input cascode's drain and MP1's drain
    mirin_y = snap(corner_y + size + 0.14 + 1.2 + 0.3)
    for row in rows:
        via(pixel, 0, column, row["gate_y"])
    pixel.box("met1", column - 0.15, rows[0]["gate_y"] - 0.15, column + 0.15, mirin_y + 0.15)
    pixel.box("met4", column - 0.25, corner_y + size - 0.5, column + 0.25, mirin_y + 0.25)
    stack(pixel, column, mirin_y, 1, 3)
    strip = mp1.drain[0]
    riser_x = (strip.left + strip.right) / 2
    drain = cascode.drain[0]
    cascode_y = (drain.bottom + drain.top) / 2
    pixel.box("met1", strip.left, cascode_y - 0.15, strip.right, strip.top)
    via(pixel, 1, riser_x, mirin_y)
    via(pixel, 1, riser_x, cascode_y)
    via(pixel, 1, CASCODE_X + w - 0.4, cascode_y)
    pixel.box("met2", column - 0.16, mirin_y - 0.15, riser_x + 0.16, mirin_y + 0.15)
    pixel.box("met2", CASCODE_X + w - 0.56, cascode_y - 0.15, riser_x + 0.16, cascode_y + 0.15)
    return pixel


def check_pitch(layout, block):
    """Stops when a cell's drawing leaves the pitch; the ring's implants alone may reach over its edge."""
    extent = db.DBox()
    for name, (number, datatype) in LAYERS.items():
        if name not in ("nsdm", "psdm"):
            extent += block.cell.dbbox_per_layer(layout.layer(number, datatype))
    if extent.left < 0 or extent.bottom < 0 or extent.right > PIXEL_PITCH or extent.top > PIXEL_PITCH:
        raise SystemExit(f"the {block.cell.name} cell spans {extent.width():.3f} by {extent.height():.3f} um "
                         f"from ({extent.left:.3f}, {extent.bottom:.3f}), beyond the {PIXEL_PITCH:g} um pitch")


# Column half

HALF_HEIGHT = 30.0
# Heights of the tail's gate line (VBP), the amplifier wells and the pair's gate line (VCOM)
VBP_Y, HALF_WELL_Y = 10.335, 11.5
VCOM_Y = HALF_WELL_Y + 10.4
# Wells of the reference row, the middle one on the pixels' axis
WELL_PITCH = 13.8


def draw_column_half(layout):
    half = Block(layout, "column_half")
    ring(half, 0, 0, PIXEL_WIDTH, HALF_HEIGHT)

    # Tail and well bias in the VDD well, tied along its bottom
    half.box("nwell", 1.32, 0.62, 60.2, 10.18)
    tap(half, 1.5, 0.8, 60.0, 1.21, pmos_body=True)
    tail = mos(half, 2.0, 2.0, 8, 1, fingers=30, pmos=True, source_bar=True, drain_bar=True)
    half.box("met1", tail.source_bar.left, 1.0, tail.source_bar.right, tail.source_bar.top)
    well = mos(half, 43.0, 2.0, 16, 0.5, pmos=True, lvt=True, rotate=True)
    half.box("met1", well.source[0].left, 1.0, well.source[0].right, well.source[0].top)
    half.box("li", well.gate.left, well.gate.bottom, 60.0, well.gate.top)
    via(half, 0, 59.8, 2.54)
    half.box("met1", 59.655, 2.395, 59.945, 3.05)
    half.box("met1", well.drain[0].right - 0.2, well.drain[0].bottom, 59.945, well.drain[0].top)
    via(half, 1, 59.8, 2.9)
    half.wire("met2", 59.8, 2.9, BUS["VNW"], 2.9, 0.3)
    via(half, 2, BUS["VNW"], 2.9)
    via(half, 1, 59.7, 1.0)
    half.wire("met2", 59.7, 1.0, BUS["VDD"], 1.0, 0.3)
    via(half, 2, BUS["VDD"], 1.0)
    gate = tail.gate
    half.box("li", gate.left, gate.bottom, BUS["VBP"] + 0.2, gate.top)
    stack(half, BUS["VBP"], (gate.bottom + gate.top) / 2, 0, 2)

    # Reference row: a dummy, the three MPiL copies and a dummy, each in a well of its own drawn as the pixel's
    # MPi and MP1 are. MP1's place holds a dummy in every well.
    well_y = HALF_WELL_Y
    lefts = [WELL_X + (k - 2) * WELL_PITCH for k in range(5)]
    copies = []
    for k, x in enumerate(lefts):
        pair, injection = amplifier_well(half, x, well_y)

        # Injection dummy: gate to the ring's right side, source and drain down to its bottom
        half.box("li", injection.gate.left, injection.gate.bottom, x + WELL_WIDTH - 0.3, injection.gate.top)
        for strip in (injection.source[0], injection.drain[0]):
            centre = (strip.left + strip.right) / 2
            half.box("met1", strip.left, well_y + 0.3, strip.right, strip.top)
            via(half, 0, centre, well_y + 0.37)

        # Rings joined across the gaps on li
        if k < 4:
            half.box("li", x + WELL_WIDTH - 0.4, well_y + 4.5, lefts[k + 1] + 0.4, well_y + 5.1)

        if k in (0, 4):
            # End dummy: gate to the ring's left side, drains to its bottom, sources to its top
            half.box("li", x + 0.3, pair.gate.bottom, pair.gate.right, pair.gate.top)
            strip = pair.drain[0]
            centre = (strip.left + strip.right) / 2
            half.box("met1", strip.left, well_y + 0.3, strip.right, pair.drain_bar.top)
            via(half, 0, centre, well_y + 0.37)
            strip = pair.source[0]
            via(half, 0, (strip.left + strip.right) / 2, well_y + 9.75)
        else:
            copies.append((x, pair))

    # MPiL copies: gates to VCOM as the pixel's MPi gate goes to DET, sources on COMS, drains on COMG
    for x, pair in copies:
        gate_y = (pair.gate.bottom + pair.gate.top) / 2
        half.box("li", x + 0.765, pair.gate.bottom, pair.gate.left, pair.gate.top)
        via(half, 0, x + 0.93, gate_y)
        half.box("met1", x + 0.78, gate_y - 0.15, x + 1.08, VCOM_Y + 0.15)
        via(half, 1, x + 0.93, VCOM_Y)
        via(half, 1, pair.source_bar.right - 0.115, well_y + 9.65)
        via(half, 1, (pair.drain[0].left + pair.drain[0].right) / 2, well_y + 1.0)
    first, last = copies[0], copies[-1]
    half.wire("met2", 0.2, VCOM_Y, last[0] + 0.93, VCOM_Y, 0.3)
    coms_y, comg_y = well_y + 9.65, well_y + 1.0
    half.wire("met2", first[1].source_bar.right - 0.115, coms_y, BUS["COMS"], coms_y, 0.3)
    via(half, 2, BUS["COMS"], coms_y)
    half.wire("met2", (first[1].drain[0].left + first[1].drain[0].right) / 2, comg_y, BUS["COMG"], comg_y, 0.3)
    via(half, 2, BUS["COMG"], comg_y)

    # Tail drains up to COMS in the gap left of the middle well
    riser = lefts[2] - (WELL_PITCH - WELL_WIDTH) / 2
    half.box("met1", riser - 0.15, tail.drain_bar.bottom, riser + 0.15, coms_y + 0.15)
    via(half, 1, riser, coms_y)

    # Rings to VNW at the right dummy's right side
    tie = lefts[4] + WELL_WIDTH - 0.385
    via(half, 0, tie, well_y + 4.8)
    via(half, 1, tie, well_y + 4.8)
    half.wire("met2", tie, well_y + 4.8, BUS["VNW"], well_y + 4.8, 0.3)
    via(half, 2, BUS["VNW"], well_y + 4.8)

    # Diode load above the row: gates tied to the drain bar, sources on a VSS line
    vss_y = 22.95
    load = mos(half, 30.0, 23.3, 2, 2, fingers=3, source_bar=True, drain_bar=True)
    gate_y = (load.gate.bottom + load.gate.top) / 2
    via(half, 0, 33.58, gate_y)
    half.box("met1", 33.435, gate_y - 0.145, 33.725, load.drain_bar.top)
    comg_top = (load.drain_bar.bottom + load.drain_bar.top) / 2
    via(half, 1, load.drain_bar.right - 0.16, comg_top)
    half.wire("met2", load.drain_bar.right - 0.16, comg_top, BUS["COMG"], comg_top, 0.3)
    via(half, 2, BUS["COMG"], comg_top)
    via(half, 1, load.source_bar.right - 0.16, vss_y)
    half.wire("met2", load.source_bar.right - 0.16, vss_y, BUS["VSS"], vss_y, 0.3)
    via(half, 2, BUS["VSS"], vss_y)

    # Well bias sink
    sink = mos(half, 62.0, 23.0, 4, 1)
    strip = sink.source[0]
    half.box("met1", strip.left, vss_y - 0.15, strip.right, strip.top)
    via(half, 1, (strip.left + strip.right) / 2, vss_y)
    strip = sink.drain[0]
    via(half, 1, (strip.left + strip.right) / 2, 25.0)
    half.wire("met2", (strip.left + strip.right) / 2, 25.0, BUS["VNW"], 25.0, 0.3)
    via(half, 2, BUS["VNW"], 25.0)
    gate = sink.gate
    half.box("li", gate.left, gate.bottom, BUS["VBN"] + 0.2, gate.top)
    stack(half, BUS["VBN"], (gate.bottom + gate.top) / 2, 0, 2)

    # Ring to the VSS bus
    stack(half, BUS["VSS"] + 0.2, HALF_HEIGHT - 0.205, 1, 2)
    return half


# Integrator

INTEGRATOR_HEIGHT = 66.7
ROW_Y = 38.0
# The integrator's lines, one met2 track each between its two device rows: first those of the lower row
# alone, then those that both rows reach, then those of the upper row alone. Two VSS lines keep RESET_B
# off the bias lines and the gate drive's switched lines off the upper row and pixel 0 above it.
LINES = ["SFOUT", "DUMP", "INT", "EXT", "CAP4P", "CAP4P_B", "VRST", "RESET_B", "VSS_RESET", "VBN", "VISO", "COL",
         "GATE", "VCOLH", "HOLD", "OFF_B", "OFF", "ON_D", "ON_B", "ON", "ISO_B", "ISO", "VSS_UPPER"]
LINE_Y = {name: snap(47.2 + 0.6 * k) for k, name in enumerate(LINES)}
# The upper row faces its lines, gates down, with VDD on met2 above it
UPPER_Y = snap(LINE_Y["VSS_UPPER"] + 0.9)
UPPER_VDD_Y = snap(UPPER_Y + 4.35)
INTEGRATOR_PORTS = ["SFOUT", "VISO", "ISO", "VRST", "RESET_B", "CAP4P"]


def mim(block, x, y, w, l):
    """cap_mim_m3_1: capm over the met3 plate that the caller draws, its top plate on met4."""
    block.box("capm", x, y, x + w, y + l)
    block.box("met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    for u in spread(w - 0.6, 0.2, 2.0, 0.0):
        for v in spread(l - 0.6, 0.2, 2.0, 0.0):
            block.box("via3", x + 0.3 + u, y + 0.3 + v, x + 0.5 + u, y + 0.5 + v)


class Lines:
    """Horizontal met2 tracks that collect their drops and are drawn last."""

    def __init__(self, block, rows):
        self.block = block
        self.rows = rows
        self.drops = {name: [] for name in rows}

    def strip(self, name, strip):
        """Runs a met1 strip up or down to its line."""
        centre = (strip.left + strip.right) / 2
        line = self.rows[name]
        self.block.box("met1", strip.left, min(strip.bottom, line - 0.15), strip.right, max(strip.top, line + 0.15))
        self.drop(name, centre)

    def gate(self, name, device, x):
        """Takes a gate out on li to x, then up or down on met1 to its line."""
        gate = device.gate
        centre = (gate.bottom + gate.top) / 2
        line = self.rows[name]
        self.block.box("li", min(x - 0.165, gate.left), gate.bottom, max(x + 0.165, gate.right), gate.top)
        via(self.block, 0, x, centre)
        self.block.box("met1", x - 0.145, min(centre - 0.145, line - 0.15), x + 0.145, max(centre + 0.145, line + 0.15))
        self.drop(name, x)

    def drop(self, name, x):
        via(self.block, 1, x, self.rows[name])
        self.drops[name].append(x)

    def reach(self, name, x):
        self.drops[name].append(x)

    def draw(self):
        for name, xs in self.drops.items():
            if xs:
                self.block.wire("met2", min(xs), self.rows[name], max(xs), self.rows[name], 0.3)


def draw_integrator(layout):
    integrator = Block(layout, "integrator")
    ring(integrator, 0, 0, PIXEL_WIDTH, INTEGRATOR_HEIGHT)
    lines = Lines(integrator, LINE_Y)

    # Cint and Cext side by side on one VSS plate, which reaches the VSS bus
    integrator.box("met3", 1.0, 1.0, 67.0, 34.5)
    integrator.box("met3", 67.0, 3.0, BUS["VSS"] + 0.5, 6.0)
    mim(integrator, 2.0, 2.0, 31.5, 31.5)
    mim(integrator, 34.5, 2.0, 31.5, 31.5)
    for x, name in ((20.0, "INT"), (50.0, "EXT")):
        integrator.box("met4", x - 0.25, 33.0, x + 0.25, LINE_Y[name])
        stack(integrator, x, LINE_Y[name], 2, 3)
        lines.reach(name, x)

    # Power rails under the row: p tap for VSS, VDD on met2
    vdd_y, vss_y = 37.0, 36.205
    tap(integrator, 7.0, 36.0, 49.8, 36.41)
    via(integrator, 1, 49.5, vss_y)
    integrator.wire("met2", 49.5, vss_y, BUS["VSS"] + 0.2, vss_y, 0.3)
    via(integrator, 2, BUS["VSS"] + 0.2, vss_y)
    integrator.wire("met2", 4.435, vdd_y, BUS["VDD"], vdd_y, 0.3)
    via(integrator, 2, BUS["VDD"], vdd_y)

    # Follower in its own deep n-well; its p-well is tapped to the source
    integrator.box("dnwell", 1.0, 36.5, 6.03, 48.03)
    integrator.box("nwell", 0.6, 36.1, 6.43, 37.53)
    integrator.box("nwell", 0.6, 47.0, 6.43, 48.43)
    integrator.box("nwell", 0.6, 37.53, 2.03, 47.0)
    integrator.box("nwell", 5.0, 37.53, 6.43, 47.0)
    ring(integrator, 1.11, 36.61, 5.92, 47.92, pmos_body=True, metal=False)
    via(integrator, 0, 5.715, vdd_y)
    via(integrator, 1, 5.715, vdd_y)
    tap(integrator, 2.2, ROW_Y, 2.61, ROW_Y + 8)
    follower = mos(integrator, 3.0, ROW_Y, 8, 1)
    integrator.box("met1", 2.26, 45.4, follower.source[0].right, 45.7)
    lines.strip("SFOUT", follower.source[0])
    strip = follower.drain[0]
    integrator.box("met1", strip.left, vdd_y - 0.15, strip.right, strip.top)
    via(integrator, 1, (strip.left + strip.right) / 2, vdd_y)
    lines.gate("INT", follower, 3.9)

    # Follower sink and DUMP holder
    sink = mos(integrator, 8.0, ROW_Y, 4, 1, fingers=4, source_bar=True, drain_bar=True)
    integrator.box("met1", sink.source_bar.left, vss_y, sink.source_bar.right, sink.source_bar.top)
    lines.strip("SFOUT", integrator.box("met1", sink.drain[0].left, sink.drain_bar.bottom, sink.drain[0].right,
                                        sink.drain_bar.top))
    lines.gate("VBN", sink, 7.6)
    holder = mos(integrator, 15.0, ROW_Y, 4, 1, fingers=15, lvt=True, source_bar=True, drain_bar=True)
    for strip in (holder.source[0], holder.source[-1]):
        integrator.box("met1", strip.left, vdd_y, strip.right, holder.source_bar.top)
        via(integrator, 1, (strip.left + strip.right) / 2, vdd_y)
    lines.strip("DUMP", integrator.box("met1", holder.drain[0].left, holder.drain_bar.bottom, holder.drain[0].right,
                                       holder.drain_bar.top))
    lines.gate("VISO", holder, 14.6)

    # Single devices: (x, w, l, lvt, gate, source, drain); a source on VSS or VDD runs down to its tap
    nmos = [(36.5, 4, 1, True, "GATE", "COL", "INT"), (39.5, 2, 0.15, False, "CAP4P", "EXT", "INT"),
            (47.5, 0.42, 0.15, False, "CAP4P", "VSS", "CAP4P_B")]
    pmos = [(51.0, 8, 0.15, False, "RESET_B", "VRST", "INT"), (53.0, 4, 0.15, False, "CAP4P_B", "EXT", "INT"),
            (55.0, 4, 0.15, False, "CAP4P", "VRST", "EXT"), (61.0, 0.84, 0.15, False, "CAP4P", "VDD", "CAP4P_B")]
    integrator.box("nwell", 50.0, 35.7, 62.5, 46.3)
    tap(integrator, 50.5, 36.0, 62.0, 36.41, pmos_body=True)
    integrator.box("met1", 50.64, 36.2, 50.96, vdd_y)
    via(integrator, 1, 50.8, vdd_y)
    for is_pmos, devices in ((False, nmos), (True, pmos)):
        for x, w, l, lvt, gate, source, drain in devices:
            device = mos(integrator, x, ROW_Y, w, l, pmos=is_pmos, lvt=lvt)
            lines.gate(gate, device, x - 0.4)
            lines.strip(drain, device.drain[0])
            strip = device.source[0]
            if source in ("VSS", "VDD"):
                integrator.box("met1", strip.left, vss_y, strip.right, strip.top)
            else:
                lines.strip(source, strip)

    # Upper row: COL holder and the Miso gate drive
    top = INTEGRATOR_HEIGHT - 0.3
    integrator.wire("met2", 2.0, UPPER_VDD_Y, BUS["VDD"], UPPER_VDD_Y, 0.3)
    via(integrator, 2, BUS["VDD"], UPPER_VDD_Y)

    def to_rail(strip, net):
        """A source on VSS runs up to the ring, one on VDD up to the met2 rail."""
        if net == "VSS":
            integrator.box("met1", strip.left, strip.bottom, strip.right, top)
        else:
            integrator.box("met1", strip.left, strip.bottom, strip.right, UPPER_VDD_Y + 0.15)
            via(integrator, 1, (strip.left + strip.right) / 2, UPPER_VDD_Y)

    # VCOLH replica, drains on the VCOLH bar towards the lines, sources on the VDD bar above
    replica = mos(integrator, 2.0, UPPER_Y, 4, 1, fingers=20, lvt=True, flip=True, source_bar=True, drain_bar=True)
    for strip in replica.source[::2]:
        via(integrator, 1, (strip.left + strip.right) / 2, UPPER_VDD_Y)
    strip = replica.drain[len(replica.drain) // 2]
    lines.strip("VCOLH", integrator.box("met1", strip.left, replica.drain_bar.bottom, strip.right,
                                        replica.drain_bar.top))
    lines.gate("VISO", replica, 1.6)
    sink = mos(integrator, 29.0, UPPER_Y, 4, 1, flip=True)
    lines.gate("VBN", sink, 28.6)
    lines.strip("VCOLH", sink.drain[0])
    to_rail(sink.source[0], "VSS")

    # Single devices: (x, w, l, lvt, gate, source, drain). Each series pair of the NOR gates meets on a met1
    # bridge (ON_MID, OFF_MID); the upper device of a pair takes its gate out on its right, clear of the bridge,
    # and every other device on its left.
    nmos = [(31.6, 0.42, 0.15, True, "HOLD", "VCOLH", "COL"),
            (33.4, 0.42, 0.15, False, "ISO", "VSS", "ISO_B"),
            (34.9, 0.42, 0.15, False, "ISO_B", "VSS", "ON"), (36.4, 0.42, 0.15, False, "HOLD", "VSS", "ON"),
            (37.9, 0.42, 0.15, False, "ISO", "VSS", "OFF"), (39.4, 0.42, 0.15, False, "ON_D", "VSS", "OFF"),
            (40.9, 0.42, 0.15, False, "ON", "VSS", "ON_B"), (42.4, 0.42, 0.15, False, "ON_B", "VSS", "ON_D"),
            (43.9, 0.42, 0.15, False, "OFF", "VSS", "OFF_B"), (45.4, 0.42, 0.15, False, "OFF_B", "VSS", "HOLD"),
            (46.9, 0.42, 0.15, False, "OFF", "VSS", "GATE"), (48.4, 1, 0.15, True, "ON", "GATE", "VISO")]
    pmos = [(50.6, 1, 0.35, True, "ON_B", "GATE", "VISO"),
            (52.3, 0.84, 0.15, False, "ISO", "VDD", "ISO_B"),
            (53.8, 1.26, 0.15, False, "HOLD", "VDD", "ON_MID"), (54.8, 1.26, 0.15, False, "ISO_B", "ON_MID", "ON"),
            (56.9, 1.26, 0.15, False, "ON_D", "VDD", "OFF_MID"), (57.9, 1.26, 0.15, False, "ISO", "OFF_MID", "OFF"),
            (60.0, 0.84, 0.15, False, "ON", "VDD", "ON_B"), (61.5, 0.84, 0.15, False, "ON_B", "VDD", "ON_D"),
            (63.0, 0.84, 0.15, False, "OFF", "VDD", "OFF_B"), (64.5, 0.84, 0.15, False, "OFF_B", "VDD", "HOLD")]
    well_left, well_right, tap_y = 49.9, 65.8, snap(UPPER_Y + 1.71)
    integrator.box("nwell", well_left, UPPER_Y - 0.3, well_right, tap_y + 0.59)
    tap(integrator, well_left + 0.3, tap_y, well_right - 0.3, tap_y + 0.41, pmos_body=True)
    bridges = {}
    for is_pmos, devices in ((False, nmos), (True, pmos)):
        for x, w, l, lvt, gate, source, drain in devices:
            device = mos(integrator, x, UPPER_Y, w, l, pmos=is_pmos, lvt=lvt, flip=True)
            lines.gate(gate, device, device.diff.right + 0.4 if source.endswith("_MID") else x - 0.4)
            for net, strip in ((source, device.source[0]), (drain, device.drain[0])):
                if net in ("VSS", "VDD"):
                    to_rail(strip, net)
                elif net.endswith("_MID"):
                    bridges.setdefault(net, []).append((device, strip))
                else:
                    lines.strip(net, strip)
    # Each pair's bridge, and one implant over the pair, since its devices sit closer than the implant spacing
    for (left, first), (right, second) in bridges.values():
        integrator.box("met1", first.left, max(first.bottom, second.bottom), second.right, min(first.top, second.top))
        integrator.box("psdm", left.diff.left - 0.125, left.diff.bottom - 0.125, right.diff.right + 0.125,
                       right.diff.top + 0.125)

    # Ports on the left edge, buses on the right, VSS lines tied at both ends
    for name in INTEGRATOR_PORTS:
        lines.reach(name, 0.2)
    for name in ("VSS_RESET", "VSS_UPPER"):
        lines.drop(name, 0.205)
        lines.reach(name, BUS["VSS"] + 0.2)
        via(integrator, 2, BUS["VSS"] + 0.2, LINE_Y[name])
    for name in ("VBN", "DUMP", "COL"):
        lines.reach(name, BUS[name])
        via(integrator, 2, BUS[name], LINE_Y[name])
    lines.draw()

    # Ring to the VSS bus
    stack(integrator, BUS["VSS"] + 0.2, INTEGRATOR_HEIGHT - 0.205, 1, 2)
    return integrator


# Column core

COLUMN_PIXELS = 16
# Met4 rows on which today's column circuits hand their buses over to the pixels' channel, above the column
# half's highest taps
JOG_Y = {"COL": 26.6, "DUMP": 27.3, "COMS": 28.0, "COMG": 28.7, "VNW": 29.4}


def place_column_circuits(layout, core):
    """Integrator and column half at the bottom, buses delivered at PIXEL_BUS; returns their height."""
    integrator = draw_integrator(layout)
    half = draw_column_half(layout)
    half_y = INTEGRATOR_HEIGHT
    top = half_y + HALF_HEIGHT
    core.place(integrator, 0, 0)
    core.place(half, 0, half_y)

    # Buses on met3 from their lowest tap; those that the pixels share jog over to the pixels' channel on met4
    lowest = {"VSS": 3.0, "VDD": 37.0, "VBN": LINE_Y["VBN"], "DUMP": LINE_Y["DUMP"], "COL": LINE_Y["COL"],
              "VBP": half_y + VBP_Y, "VNW": half_y + 2.9, "COMG": half_y + HALF_WELL_Y + 1.0,
              "COMS": half_y + HALF_WELL_Y + 9.65}
    for name, bottom in lowest.items():
        width = BUS_WIDTH.get(name, 0.5)
        end = half_y + JOG_Y[name] + 0.25 if name in JOG_Y else top
        core.box("met3", BUS[name] - width / 2, bottom - 0.25, BUS[name] + width / 2, end)
    for name, y in JOG_Y.items():
        y += half_y
        core.box("met4", PIXEL_BUS[name] - 0.25, y - 0.15, BUS[name] + 0.25, y + 0.15)
        core.box("met3", PIXEL_BUS[name] - 0.25, y - 0.25, PIXEL_BUS[name] + 0.25, top)
        for x in (PIXEL_BUS[name], BUS[name]):
            via(core, 3, x, y)

    # Ports of the column circuits alone
    for name in ("VBP", "VBN", "VDD"):
        core.label("met3", name, BUS[name], top - 0.3)
    core.label("met2", "VCOM", 0.3, half_y + VCOM_Y)
    for name in INTEGRATOR_PORTS:
        core.label("met2", name, 0.3, LINE_Y[name])
    return top


def draw_core(layout):
    core = Block(layout, "column_core")
    pixel = draw_pixel(layout)
    check_pitch(layout, pixel)

    # Sixteen pixels abutted on the pitch above the column circuits, and their ports
    base = place_column_circuits(layout, core)
    for k in range(COLUMN_PIXELS):
        y = base + k * PIXEL_PITCH
        core.place(pixel, 0, y)
        for name in ("DET", "ROW", "ROW_B"):
            layer, x, offset = PIXEL_PORTS[name]
            core.label(layer, f"{name}{k}", x, y + offset)
    top = base + COLUMN_PIXELS * PIXEL_PITCH
    for name, x in PIXEL_BUS.items():
        core.label("met3", name, x, top - 0.5)
    return core


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/column_core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
