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


# Sizes from the schematic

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
    """Mirror unit, cascode, MP1 and both MIMs as the pixel's schematic sizes them."""
    sizes = schematic_sizes(PIXEL_SCHEMATIC)
    unit, cascode = sizes["XMin"], sizes["XMcin"]
    if any(sizes[f"XMout{k}"] != unit for k in range(10)) or sizes["XMcout"] != dict(cascode, m=10):
        raise SystemExit(f"{PIXEL_SCHEMATIC}: the drawing needs ten output units sized as XMin and XMcout as ten "
                         "copies of XMcin")
    for name in ("XCm", "XCc"):
        if sizes[name]["w"] != sizes[name]["l"]:
            raise SystemExit(f"{PIXEL_SCHEMATIC}: the drawing needs {name} square")
    return unit, cascode, sizes["XMP1"], sizes["XCm"]["w"], sizes["XCc"]["w"]


UNIT, CASCODE, INJECTION, MIRIN_MIM, MILLER_MIM = pixel_sizes()


# Amplifier well

# The pixel's well holds MPi and MP1. The column half repeats it for each MPiL copy and each dummy, so that
# every pair device has the same fingers, well margins and neighbour.
# MP1 is drawn in two fingers, since one finger of its full width would not fit the well's height.
INJECTION_FINGERS = 2
INJECTION_X = 10.55
WELL_WIDTH = snap(INJECTION_X + INJECTION_FINGERS * INJECTION["l"] + (INJECTION_FINGERS + 1) * SD + 0.92)
WELL_HEIGHT = 10.19
if INJECTION["w"] / INJECTION_FINGERS > 7.5:
    raise SystemExit(f"MP1 in {INJECTION_FINGERS} fingers of {INJECTION['w'] / INJECTION_FINGERS:g} um is wider "
                     "than MPi's 7.5 um fingers, which set the well's height")


def amplifier_well(block, x, y):
    """The n-well with its tap ring, MPi (or a copy) and MP1 (or a dummy in its place); returns both."""
    block.box("nwell", x, y, x + WELL_WIDTH, y + WELL_HEIGHT)
    ring(block, x + 0.18, y + 0.18, x + WELL_WIDTH - 0.18, y + WELL_HEIGHT - 0.18, pmos_body=True, metal=False)
    pair = mos(block, x + 1.68, y + 1.8, 7.5, 1.5, fingers=4, pmos=True, lvt=True, flip=True,
               source_bar=True, drain_bar=True)
    injection = mos(block, x + INJECTION_X, y + 1.8, INJECTION["w"] / INJECTION_FINGERS, INJECTION["l"],
                    fingers=INJECTION_FINGERS, pmos=True, lvt=True, flip=True, source_bar=True)
    return pair, injection


# Pixel

# The array's pitch, and the pixel's vertical buses on met3 (x of each centre from the pixel's left edge). They
# cross the pixel from its bottom edge to its top edge, so that abutted pixels and the column circuits join.
PIXEL_PITCH = 30.0
# VSS keeps 1.34 um (capm.11) from the next column's MIRIN MIM at 0.35 um past the edge.
PIXEL_BUS = {"COL": 22.5, "DUMP": 23.5, "COMS": 24.5, "COMG": 25.5, "VNW": 26.5, "VCASC": 27.5, "VSS": 28.7}
PIXEL_BUS_WIDTH = {"VSS": 0.6}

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
# The steering pair sits under the stack, its sources on SUM just below the lowest cascode
STEER_Y, SUM_Y = 2.0, 2.75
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
    slot_ring(pixel, PIXEL_PITCH, PIXEL_PITCH)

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
    # sits as low as SUM under it allows, and must end below the amplifier well.
    w, l = CASCODE["w"], CASCODE["l"]
    length, row = 5 * l + 6 * SD, rows[1]
    lower_y = snap(SUM_Y + 0.3)
    input_y = snap(lower_y + length + 0.27)
    inmid_y = snap(input_y + 0.145)
    upper_y = snap(input_y + l + 2 * SD + 0.27)
    mirin_y = snap(MIRIN_MIM_Y + MIRIN_MIM + 0.14 + 1.2 + 0.3)
    if not row["y"] + 1.1 <= inmid_y <= row["y"] + UNIT["w"] - 0.3:
        raise SystemExit(f"a cascode stack of {w:g} by {l:g} um units puts the input cascode beside the input "
                         f"unit's drain, {UNIT['w']:g} um wide")
    if upper_y + length + 0.34 > PIXEL_WELL_Y or upper_y + length + 0.11 > mirin_y - 0.16:
        raise SystemExit(f"a cascode stack of {w:g} by {l:g} um units ends {upper_y + length:.2f} um up, into the "
                         "amplifier well or MP1's drain")
    if l + SD < 0.92:
        raise SystemExit(f"{l:g} um cascodes leave no room for VCASC's contact between their drains")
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

    # VCASC: the cascode gates' li line, taken out between the lower cascode's first two drains to the bus
    vcasc_y = lower_y + 2 * (l + SD) + SD / 2
    gate = lower.gate
    gate_x = (gate.left + gate.right) / 2
    pixel.box("li", gate.left, gate.bottom, gate.right, upper.gate.top)
    stack(pixel, gate_x, vcasc_y, 0, 1)
    pixel.box("met2", PIXEL_BUS["VCASC"] - 0.185, vcasc_y - 0.15, gate_x + 0.16, vcasc_y + 0.15)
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
    # One implant over the pair and up to the stack's, since they sit closer than the implant spacing
    pixel.box("nsdm", PIXEL_BUS["COL"] - 0.71, STEER_Y - 0.125, PIXEL_BUS["DUMP"] + 0.27, lower_y - 0.125)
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

    # MNl left of the well, its drain on met1 to MPi's drain bar
    mnl = mos(pixel, well_x - 0.5 - (2 + 2 * SD), well_y + 0.5, 2, 2)
    strip = mnl.drain[0]
    pixel.box("met1", strip.left, mpi.drain_bar.bottom, mpi.drain_bar.left + 0.1, mpi.drain_bar.top)

    # MNl gate to COMG, source to the ring's left side
    gate = mnl.gate
    centre, comg_y = (gate.left + gate.right) / 2, (gate.bottom + gate.top) / 2
    stack(pixel, centre, comg_y, 0, 1)
    pixel.box("met2", centre - 0.16, comg_y - 0.15, PIXEL_BUS["COMG"] + 0.185, comg_y + 0.15)
    via(pixel, 2, PIXEL_BUS["COMG"], comg_y)
    strip = mnl.source[0]
    pixel.box("met1", 0.1, mnl.diff.bottom + 0.8, strip.right, mnl.diff.bottom + 1.1)

    # COMS from MPi's sources, VNW from the well's ring
    bar = mpi.source_bar
    coms_y = well_y + 9.65
    via(pixel, 1, bar.right - 0.115, coms_y)
    pixel.box("met2", PIXEL_BUS["COMS"] - 0.185, coms_y - 0.15, bar.right + 0.045, coms_y + 0.15)
    via(pixel, 2, PIXEL_BUS["COMS"], coms_y)
    tie_x, tie_y = well_x + WELL_WIDTH - 0.385, well_y + 4.8
    stack(pixel, tie_x, tie_y, 0, 1)
    pixel.box("met2", PIXEL_BUS["VNW"] - 0.185, tie_y - 0.15, tie_x + 0.16, tie_y + 0.15)
    via(pixel, 2, PIXEL_BUS["VNW"], tie_y)

    # DET: MPi gate up the well's left side to MP1's sources, and down to the pad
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

    # Miller MIM left of the well, above the MIRIN MIM and clear of MIRIN's drop by 1.34 um (capm.11). DET is
    # on its plate, which reaches the pad's drop, and GATE on its top plate, which runs under the pad's via to
    # GATE's drop on MPi's drain bar.
    miller = MILLER_MIM
    miller_x, miller_y = snap(well_x - 0.7 - miller), snap(pad_y - 0.4)
    gate_drop = PIXEL_BUS["COL"] - 1.2
    if miller_y < corner_y + size + 0.14 + 1.34 or miller_x < column + 0.25 + 1.34:
        raise SystemExit(f"a {miller:g} um Miller MIM finds no room left of the amplifier well")
    pixel.box("met3", miller_x - 0.14, miller_y - 0.14, miller_x + miller + 0.14, miller_y + miller + 0.14)
    mim(pixel, miller_x, miller_y, miller, miller)
    pixel.box("met3", miller_x + miller, pad_y - 0.25, det_x + 0.25, pad_y + 0.25)
    link_y = pad_y - 0.59 - 0.3 - 0.25
    pixel.box("met4", miller_x + miller - 0.6, link_y - 0.25, miller_x + miller - 0.1, miller_y + 0.6)
    pixel.box("met4", miller_x + miller - 0.6, link_y - 0.25, gate_drop + 0.25, link_y + 0.25)
    pixel.box("met4", gate_drop - 0.25, link_y - 0.25, gate_drop + 0.25, drain_y + 0.25)
    stack(pixel, gate_drop, drain_y, 1, 3)

    # MIRIN: the units' gate lines, the MIM's top plate, the input cascode's drain and MP1's drain
    for row in rows:
        via(pixel, 0, column, row["gate_y"])
    pixel.box("met1", column - 0.15, rows[0]["gate_y"] - 0.15, column + 0.15, mirin_y + 0.15)
    pixel.box("met4", column - 0.25, corner_y + size - 0.5, column + 0.25, mirin_y + 0.25)
    stack(pixel, column, mirin_y, 1, 3)
    drain = cascode.drain[0]
    cascode_y = (drain.bottom + drain.top) / 2
    via(pixel, 1, CASCODE_X + w - 0.4, cascode_y)
    via(pixel, 1, column, cascode_y)
    pixel.box("met2", column - 0.16, cascode_y - 0.15, CASCODE_X + w - 0.24, cascode_y + 0.15)
    strip = mp1.drain[0]
    riser_x = (strip.left + strip.right) / 2
    pixel.box("met1", strip.left, mirin_y - 0.16, strip.right, strip.top)
    via(pixel, 1, riser_x, mirin_y)
    pixel.box("met2", column - 0.16, mirin_y - 0.15, riser_x + 0.16, mirin_y + 0.15)
    return pixel


# Column circuits

# The column half and the integrator sit at one end of the column's pixel stack, two pitches wide, since
# neighbouring columns put theirs at opposite ends of the array. Each block is drawn with its far end at the
# bottom and the pixel stack above its top edge.
CIRCUIT_WIDTH = 2 * PIXEL_PITCH
# Every n-well keeps half of nwell.2a (1.27 um) from the slot's edges. A neighbour's n-well may then come
# within 0.635 um of the edge, so the deep n-well keeps 4.5 um (nwell.7) less that, which also covers half
# of dnwell.3 (6.3 um).
WELL_MARGIN = 0.635
DEEP_WELL_MARGIN = 3.865
# Vertical met3 lines of the circuits besides the pixel buses (x of each centre): the ports, which enter at
# the far end, VCOLH, and VCASC where it steps aside for the MIMs. The switched ports run between VSS
# shields, away from the bias lines.
CIRCUIT_BUS = {"RESET_B": 2.0, "ISO": 3.0, "CAP4P": 4.0, "SFOUT": 6.0, "VRST": 7.0, "VISO": 8.0, "VBN": 14.0,
               "VBP": 15.0, "VCOM": 16.0, "VDD": 17.0, "VCOLH": 24.5, "VCASC": 26.0}
SHIELDS = [1.0, 5.0]
LINE_WIDTH = 0.5


def vertical(block, x, y1, y2, width=LINE_WIDTH):
    block.box("met3", x - width / 2, y1, x + width / 2, y2)


def gate_out(block, gate, li_x, via_x, y, bus_x):
    """A multi-finger gate taken out at its left end on li, up to met2 and across to a met3 bus."""
    block.box("li", li_x, gate.bottom, gate.left, gate.top)
    via(block, 0, via_x, y)
    via(block, 1, via_x, y)
    block.wire("met2", via_x, y, bus_x, y, 0.3)
    via(block, 2, bus_x, y)


def slot_ring(block, height, width=CIRCUIT_WIDTH):
    """The VSS ring of a block in the slot or of a pixel. Its sides reach the cell's edges on li and met1,
    where the neighbour's ring joins them."""
    ring(block, 0, 0, width, height)
    for left in (0, width - 0.37):
        block.box("li", left, 0, left + 0.37, height)
    for left in (0, width - 0.35):
        block.box("met1", left, 0, left + 0.35, height)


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

HALF_HEIGHT = 34.5
# The tail's gate line (VBP), the two rows of amplifier wells and their VCOM lines
VBP_Y = 10.335
HALF_ROW_Y = [11.5, 23.3]
VCOM_Y = HALF_ROW_Y[1] + 10.4
# Neighbouring wells 1.33 um apart, just over nwell.2a
WELL_PITCH = snap(WELL_WIDTH + 1.33)
# Wells of each row, right-aligned to the slot: lower row (an empty place, a copy, a dummy), upper row (a
# dummy, two copies). Each MPiL copy has a well beside it and one above or below it.
HALF_WELL_X = [snap(CIRCUIT_WIDTH - WELL_MARGIN - WELL_WIDTH - (2 - k) * WELL_PITCH) for k in range(3)]
HALF_WELLS = [[None, "copy", "dummy"], ["dummy", "copy", "copy"]]


def draw_column_half(layout):
    half = Block(layout, "column_half")
    slot_ring(half, HALF_HEIGHT)

    # Tail and well bias in the VDD well, tied along its bottom
    half.box("nwell", WELL_MARGIN, 0.62, CIRCUIT_WIDTH - WELL_MARGIN, 10.18)
    tap(half, 1.2, 0.8, 58.8, 1.21, pmos_body=True)
    tail = mos(half, 1.2, 2.0, 8, 1, fingers=30, pmos=True, source_bar=True, drain_bar=True)
    half.box("met1", tail.source_bar.left, 1.0, tail.source_bar.right, tail.source_bar.top)
    stack(half, CIRCUIT_BUS["VDD"], 1.005, 1, 2)

    # Tail gate taken out at its left end to VBP
    gate_out(half, tail.gate, 0.8, 0.9, VBP_Y, CIRCUIT_BUS["VBP"])

    # Tail drains to COMS
    drain_y = (tail.drain_bar.bottom + tail.drain_bar.top) / 2
    stack(half, PIXEL_BUS["COMS"], drain_y, 1, 2)

    # Well bias diode beside the tail, gate to drain at its right end, drain to VNW
    well = mos(half, 41.5, 2.0, 16, 0.5, pmos=True, lvt=True, rotate=True)
    half.box("met1", well.source[0].left, 1.0, well.source[0].right, well.source[0].top)
    gate, drain = well.gate, well.drain[0]
    gate_y = 2.54
    half.box("li", gate.left, gate.bottom, gate.right + 0.35, gate.top)
    via(half, 0, gate.right + 0.2, gate_y)
    half.box("met1", drain.right - 0.2, drain.bottom, gate.right + 0.345, drain.top)
    half.box("met1", gate.right + 0.055, gate_y - 0.145, gate.right + 0.345, drain.top)
    vnw_y = (drain.bottom + drain.top) / 2
    via(half, 1, drain.left + 0.5, vnw_y)
    half.wire("met2", PIXEL_BUS["VNW"], vnw_y, drain.left + 0.5, vnw_y, 0.3)
    via(half, 2, PIXEL_BUS["VNW"], vnw_y)

    # Diode load and well bias sink left of the lower row, sources on a VSS strip from the ring
    vss_y = 11.7
    half.box("met1", 0.06, vss_y - 0.15, 10.5, vss_y + 0.15)
    sink = mos(half, 1.0, 12.3, 4, 1)
    strip = sink.source[0]
    half.box("met1", strip.left, vss_y, strip.right, strip.top)
    gate = sink.gate
    vbn_y = (gate.bottom + gate.top) / 2
    half.box("li", gate.left, gate.bottom, CIRCUIT_BUS["VBN"] + 0.165, gate.top)
    stack(half, CIRCUIT_BUS["VBN"], vbn_y, 0, 2)
    strip = sink.drain[0]
    sink_vnw_y = 17.2
    half.box("met1", strip.left, strip.bottom, strip.right, sink_vnw_y + 0.15)
    via(half, 1, (strip.left + strip.right) / 2, sink_vnw_y)
    half.wire("met2", (strip.left + strip.right) / 2, sink_vnw_y, PIXEL_BUS["VNW"], sink_vnw_y, 0.3)
    via(half, 2, PIXEL_BUS["VNW"], sink_vnw_y)

    load = mos(half, 3.0, 12.3, 2, 2, fingers=3, source_bar=True, drain_bar=True)
    half.box("nsdm", sink.diff.left - 0.125, load.diff.bottom - 0.125, load.diff.right + 0.125, sink.diff.top + 0.125)
    half.box("met1", load.source_bar.left, vss_y - 0.15, load.source_bar.right, load.source_bar.top)
    gate_y = (load.gate.bottom + load.gate.top) / 2
    middle = load.diff.left + SD + (2 + SD) + 1.0
    via(half, 0, middle, gate_y)
    half.box("met1", middle - 0.145, gate_y - 0.145, middle + 0.145, load.drain_bar.top)
    comg_y = (load.drain_bar.bottom + load.drain_bar.top) / 2
    via(half, 1, load.drain_bar.right - 0.16, comg_y)
    half.wire("met2", load.drain_bar.right - 0.16, comg_y, PIXEL_BUS["COMG"], comg_y, 0.3)
    via(half, 2, PIXEL_BUS["COMG"], comg_y)

    # Reference rows: the three MPiL copies and two dummies, each in a well drawn as the pixel's MPi and MP1
    # are. MP1's place holds a dummy in every well.
    for row_y, kinds in zip(HALF_ROW_Y, HALF_WELLS):
        copies = []
        placed = [(x, kind) for x, kind in zip(HALF_WELL_X, kinds) if kind]
        for k, (x, kind) in enumerate(placed):
            pair, injection = amplifier_well(half, x, row_y)

            # Injection dummy: gate to the ring's right side, sources and drain down to its bottom
            half.box("li", injection.gate.left, injection.gate.bottom, x + WELL_WIDTH - 0.3, injection.gate.top)
            for strip in injection.source + injection.drain:
                centre = (strip.left + strip.right) / 2
                half.box("met1", strip.left, row_y + 0.3, strip.right, strip.top)
                via(half, 0, centre, row_y + 0.37)

            # Rings joined across the gaps on li
            if k + 1 < len(placed):
                half.box("li", x + WELL_WIDTH - 0.4, row_y + 4.5, placed[k + 1][0] + 0.4, row_y + 5.1)

            if kind == "dummy":
                # Gate to the ring's left side, drains to its bottom, sources to its top
                half.box("li", x + 0.3, pair.gate.bottom, pair.gate.right, pair.gate.top)
                strip = pair.drain[0]
                centre = (strip.left + strip.right) / 2
                half.box("met1", strip.left, row_y + 0.3, strip.right, pair.drain_bar.top)
                via(half, 0, centre, row_y + 0.37)
                strip = pair.source[0]
                via(half, 0, (strip.left + strip.right) / 2, row_y + 9.75)
            else:
                copies.append((x, pair))

        # Copies: gates to VCOM as the pixel's MPi gate goes to DET, sources on COMS, drains on COMG
        coms_y, comg_y, vcom_y = row_y + 9.65, row_y + 1.0, row_y + 10.4
        for x, pair in copies:
            gate_y = (pair.gate.bottom + pair.gate.top) / 2
            half.box("li", x + 0.765, pair.gate.bottom, pair.gate.left, pair.gate.top)
            via(half, 0, x + 0.93, gate_y)
            half.box("met1", x + 0.78, gate_y - 0.15, x + 1.08, vcom_y + 0.15)
            via(half, 1, x + 0.93, vcom_y)
            via(half, 1, pair.source_bar.right - 0.115, coms_y)
            via(half, 1, (pair.drain[0].left + pair.drain[0].right) / 2, comg_y)
        last = copies[-1][1]
        half.wire("met2", CIRCUIT_BUS["VCOM"], vcom_y, copies[-1][0] + 0.93, vcom_y, 0.3)
        via(half, 2, CIRCUIT_BUS["VCOM"], vcom_y)
        half.wire("met2", PIXEL_BUS["COMS"], coms_y, last.source_bar.right - 0.115, coms_y, 0.3)
        via(half, 2, PIXEL_BUS["COMS"], coms_y)
        half.wire("met2", PIXEL_BUS["COMG"], comg_y, (last.drain[0].left + last.drain[0].right) / 2, comg_y, 0.3)
        via(half, 2, PIXEL_BUS["COMG"], comg_y)

        # Rings to VNW from the first well's side that faces the VNW line
        first = placed[0][0]
        tie = first + 0.385 if first > PIXEL_BUS["VNW"] else first + WELL_WIDTH - 0.385
        via(half, 0, tie, row_y + 4.8)
        via(half, 1, tie, row_y + 4.8)
        half.wire("met2", tie, row_y + 4.8, PIXEL_BUS["VNW"], row_y + 4.8, 0.3)
        via(half, 2, PIXEL_BUS["VNW"], row_y + 4.8)

    # Vertical lines: the pixel buses from the top edge, the bias lines from the bottom edge
    top = HALF_HEIGHT
    for name in ("COL", "DUMP", "VCASC", "VSS"):
        vertical(half, PIXEL_BUS[name], 0, top, PIXEL_BUS_WIDTH.get(name, LINE_WIDTH))
    vertical(half, PIXEL_BUS["COMS"], drain_y - 0.25, top)
    vertical(half, PIXEL_BUS["COMG"], HALF_ROW_Y[0] + 0.75, top)
    vertical(half, PIXEL_BUS["VNW"], vnw_y - 0.25, top)
    vertical(half, CIRCUIT_BUS["VDD"], 0, 1.255)
    vertical(half, CIRCUIT_BUS["VBP"], 0, VBP_Y + 0.25)
    vertical(half, CIRCUIT_BUS["VBN"], 0, vbn_y + 0.25)
    vertical(half, CIRCUIT_BUS["VCOM"], 0, VCOM_Y + 0.25)

    # Ring to the VSS bus
    stack(half, PIXEL_BUS["VSS"], HALF_HEIGHT - 0.3, 1, 2)
    return half


# Integrator

# Cext and Cint one above the other at the far end, right of the port lines, on one VSS plate. The MIMs keep
# half of capm.11 (1.34 um to unrelated met3) from the slot's right edge, and every other met3 line keeps as
# much from the left edge, so that a neighbour's port lines may abut.
MIM_SIZE = 31.5
MIM_X = snap(CIRCUIT_WIDTH - 0.67 - MIM_SIZE)
MIM_Y = {"EXT": 1.14, "INT": 33.48}
PLATE_TOP = snap(MIM_Y["INT"] + MIM_SIZE + 0.14)
# The device rows above the plate: the lower row's tap, its devices, then the lines
BASE_Y = snap(PLATE_TOP + 1.5)
ROW_Y = snap(BASE_Y + 2.0)
# The integrator's lines, one met2 track each between its two device rows: first those of the lower row
# alone, then those that both rows reach, then those of the upper row alone. Two VSS lines keep RESET_B
# off the bias lines and the gate drive's switched lines off the upper row and the column half above it.
LINES = ["SFOUT", "DUMP", "INT", "EXT", "CAP4P", "CAP4P_B", "VRST", "RESET_B", "VSS_RESET", "VBN", "VISO", "COL",
         "GATE", "VCOLH", "HOLD", "OFF_B", "OFF", "ON_D", "ON_B", "ON", "ISO_B", "ISO", "VSS_UPPER"]
LINE_Y = {name: snap(BASE_Y + 11.2 + 0.6 * k) for k, name in enumerate(LINES)}
# The upper row faces its lines, gates down, with VDD on met2 above it
UPPER_Y = snap(LINE_Y["VSS_UPPER"] + 0.9)
UPPER_VDD_Y = snap(UPPER_Y + 4.35)
INTEGRATOR_HEIGHT = snap(UPPER_Y + 5.4)
INTEGRATOR_PORTS = ["SFOUT", "VISO", "ISO", "VRST", "RESET_B", "CAP4P"]
# The COL holder's replica, below the lower row left of the plate
REPLICA_Y = snap(BASE_Y - 6.6)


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
    slot_ring(integrator, INTEGRATOR_HEIGHT)
    lines = Lines(integrator, LINE_Y)
    top = INTEGRATOR_HEIGHT

    # Cext below Cint on one VSS plate, which the VSS bus reaches from above
    integrator.box("met3", MIM_X - 0.14, MIM_Y["EXT"] - 0.14, MIM_X + MIM_SIZE + 0.14, PLATE_TOP)
    for name in ("EXT", "INT"):
        mim(integrator, MIM_X, MIM_Y[name], MIM_SIZE, MIM_SIZE)

    # Top plates to their lines on met4: Cint's straight up, Cext's round Cint's left side
    plate_top = MIM_Y["INT"] + MIM_SIZE - 0.1
    int_x, ext_x, side_x, jog_y = 45.0, 30.0, 26.5, snap(PLATE_TOP + 0.6)
    integrator.box("met4", int_x - 0.25, plate_top - 0.5, int_x + 0.25, LINE_Y["INT"])
    integrator.box("met4", side_x - 0.25, MIM_Y["INT"] - 2.0, MIM_X + 0.2, MIM_Y["INT"] - 1.0)
    integrator.box("met4", side_x - 0.25, MIM_Y["INT"] - 2.0, side_x + 0.25, jog_y + 0.25)
    integrator.box("met4", side_x - 0.25, jog_y - 0.25, ext_x + 0.25, jog_y + 0.25)
    integrator.box("met4", ext_x - 0.25, jog_y - 0.25, ext_x + 0.25, LINE_Y["EXT"])
    for x, name in ((int_x, "INT"), (ext_x, "EXT")):
        stack(integrator, x, LINE_Y[name], 2, 3)
        lines.reach(name, x)

    # Power rails under the lower row: p tap for VSS, VDD on met2
    vdd_y, vss_y = snap(BASE_Y + 1.0), snap(BASE_Y + 0.205)
    tap(integrator, 9.87, BASE_Y, 45.55, BASE_Y + 0.41)
    via(integrator, 1, 45.25, vss_y)
    integrator.wire("met2", 45.25, vss_y, CIRCUIT_WIDTH - 0.205, vss_y, 0.3)
    via(integrator, 1, CIRCUIT_WIDTH - 0.205, vss_y)
    integrator.wire("met2", 7.3, vdd_y, 46.8, vdd_y, 0.3)
    via(integrator, 2, CIRCUIT_BUS["VDD"], vdd_y)

    # Follower in its own deep n-well, which keeps its margin from the slot's edge; its p-well is tapped to
    # the source
    left = DEEP_WELL_MARGIN
    integrator.box("dnwell", left, BASE_Y + 0.5, left + 5.03, BASE_Y + 12.03)
    integrator.box("nwell", left - 0.4, BASE_Y + 0.1, left + 5.43, BASE_Y + 1.53)
    integrator.box("nwell", left - 0.4, BASE_Y + 11.0, left + 5.43, BASE_Y + 12.43)
    integrator.box("nwell", left - 0.4, BASE_Y + 1.53, left + 1.03, BASE_Y + 11.0)
    integrator.box("nwell", left + 4.0, BASE_Y + 1.53, left + 5.43, BASE_Y + 11.0)
    ring(integrator, left + 0.11, BASE_Y + 0.61, left + 4.92, BASE_Y + 11.92, pmos_body=True, metal=False)
    via(integrator, 0, left + 4.715, vdd_y)
    via(integrator, 1, left + 4.715, vdd_y)
    tap(integrator, left + 1.2, ROW_Y, left + 1.61, ROW_Y + 8)
    follower = mos(integrator, left + 2.0, ROW_Y, 8, 1)
    integrator.box("met1", left + 1.26, BASE_Y + 9.4, follower.source[0].right, BASE_Y + 9.7)
    lines.strip("SFOUT", follower.source[0])
    strip = follower.drain[0]
    integrator.box("met1", strip.left, vdd_y - 0.15, strip.right, strip.top)
    via(integrator, 1, (strip.left + strip.right) / 2, vdd_y)
    lines.gate("INT", follower, left + 2.9)

    # Follower sink and DUMP holder
    sink = mos(integrator, 10.865, ROW_Y, 4, 1, fingers=4, source_bar=True, drain_bar=True)
    integrator.box("met1", sink.source_bar.left, vss_y, sink.source_bar.right, sink.source_bar.top)
    lines.strip("SFOUT", integrator.box("met1", sink.drain[0].left, sink.drain_bar.bottom, sink.drain[0].right,
                                        sink.drain_bar.top))
    lines.gate("VBN", sink, 10.465)
    holder = mos(integrator, 17.865, ROW_Y, 4, 1, fingers=15, lvt=True, source_bar=True, drain_bar=True)
    for strip in (holder.source[0], holder.source[-1]):
        integrator.box("met1", strip.left, vdd_y, strip.right, holder.source_bar.top)
        via(integrator, 1, (strip.left + strip.right) / 2, vdd_y)
    lines.strip("DUMP", integrator.box("met1", holder.drain[0].left, holder.drain_bar.bottom, holder.drain[0].right,
                                       holder.drain_bar.top))
    lines.gate("VISO", holder, 17.465)

    # Single devices: (x, w, l, lvt, gate, source, drain); a source on VSS or VDD runs down to its tap
    nmos = [(39.365, 4, 1, True, "GATE", "COL", "INT"), (42.365, 2, 0.15, False, "CAP4P", "EXT", "INT"),
            (44.865, 0.42, 0.15, False, "CAP4P", "VSS", "CAP4P_B")]
    pmos = [(47.0, 8, 0.15, False, "RESET_B", "VRST", "INT"), (49.0, 4, 0.15, False, "CAP4P_B", "EXT", "INT"),
            (51.0, 4, 0.15, False, "CAP4P", "VRST", "EXT"), (53.0, 0.84, 0.15, False, "CAP4P", "VDD", "CAP4P_B")]
    integrator.box("nwell", 46.0, BASE_Y - 0.3, 54.5, BASE_Y + 10.3)
    tap(integrator, 46.5, BASE_Y, 54.0, BASE_Y + 0.41, pmos_body=True)
    integrator.box("met1", 46.64, BASE_Y + 0.2, 46.96, vdd_y)
    via(integrator, 1, 46.8, vdd_y)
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

    # COL holder's replica left of the plate: sources on VDD below, drains on VCOLH above, its gate taken out
    # at its left end to VISO
    replica = mos(integrator, 1.5, REPLICA_Y, 4, 1, fingers=20, lvt=True, source_bar=True, drain_bar=True)
    bar_y = (replica.source_bar.bottom + replica.source_bar.top) / 2
    stack(integrator, CIRCUIT_BUS["VDD"], bar_y, 1, 2)
    gate_y = (replica.gate.bottom + replica.gate.top) / 2
    gate_out(integrator, replica.gate, 0.935, 1.1, gate_y, CIRCUIT_BUS["VISO"])
    vcolh_y = (replica.drain_bar.bottom + replica.drain_bar.top) / 2
    stack(integrator, CIRCUIT_BUS["VCOLH"], vcolh_y, 1, 2)

    # Upper row: COL holder and the Miso gate drive
    integrator.wire("met2", 2.0, UPPER_VDD_Y, 37.8, UPPER_VDD_Y, 0.3)
    via(integrator, 2, CIRCUIT_BUS["VDD"], UPPER_VDD_Y)

    def to_rail(strip, net):
        """A source on VSS runs up to the ring, one on VDD up to the met2 rail."""
        if net == "VSS":
            integrator.box("met1", strip.left, strip.bottom, strip.right, top - 0.3)
        else:
            integrator.box("met1", strip.left, strip.bottom, strip.right, UPPER_VDD_Y + 0.15)
            via(integrator, 1, (strip.left + strip.right) / 2, UPPER_VDD_Y)

    sink = mos(integrator, 2.0, UPPER_Y, 4, 1, flip=True)
    lines.gate("VBN", sink, 1.6)
    lines.strip("VCOLH", sink.drain[0])
    to_rail(sink.source[0], "VSS")

    # Single devices: (x, w, l, lvt, gate, source, drain). Each series pair of the NOR gates meets on a met1
    # bridge (ON_MID, OFF_MID); the upper device of a pair takes its gate out on its right, clear of the bridge,
    # and every other device on its left.
    nmos = [(4.6, 0.42, 0.15, True, "HOLD", "VCOLH", "COL"),
            (6.4, 0.42, 0.15, False, "ISO", "VSS", "ISO_B"),
            (7.9, 0.42, 0.15, False, "ISO_B", "VSS", "ON"), (9.4, 0.42, 0.15, False, "HOLD", "VSS", "ON"),
            (10.9, 0.42, 0.15, False, "ISO", "VSS", "OFF"), (12.4, 0.42, 0.15, False, "ON_D", "VSS", "OFF"),
            (13.9, 0.42, 0.15, False, "ON", "VSS", "ON_B"), (15.4, 0.42, 0.15, False, "ON_B", "VSS", "ON_D"),
            (16.9, 0.42, 0.15, False, "OFF", "VSS", "OFF_B"), (18.4, 0.42, 0.15, False, "OFF_B", "VSS", "HOLD"),
            (19.9, 0.42, 0.15, False, "OFF", "VSS", "GATE"), (21.4, 1, 0.15, True, "ON", "GATE", "VISO")]
    pmos = [(23.6, 1, 0.35, True, "ON_B", "GATE", "VISO"),
            (25.3, 0.84, 0.15, False, "ISO", "VDD", "ISO_B"),
            (26.8, 1.26, 0.15, False, "HOLD", "VDD", "ON_MID"), (27.8, 1.26, 0.15, False, "ISO_B", "ON_MID", "ON"),
            (29.9, 1.26, 0.15, False, "ON_D", "VDD", "OFF_MID"), (30.9, 1.26, 0.15, False, "ISO", "OFF_MID", "OFF"),
            (33.0, 0.84, 0.15, False, "ON", "VDD", "ON_B"), (34.5, 0.84, 0.15, False, "ON_B", "VDD", "ON_D"),
            (36.0, 0.84, 0.15, False, "OFF", "VDD", "OFF_B"), (37.5, 0.84, 0.15, False, "OFF_B", "VDD", "HOLD")]
    well_left, well_right, tap_y = 22.9, 38.8, snap(UPPER_Y + 1.71)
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
    for (left_device, first), (right_device, second) in bridges.values():
        integrator.box("met1", first.left, max(first.bottom, second.bottom), second.right, min(first.top, second.top))
        integrator.box("psdm", left_device.diff.left - 0.125, left_device.diff.bottom - 0.125,
                       right_device.diff.right + 0.125, right_device.diff.top + 0.125)

    # Vertical lines: the ports from the far end, the pixel buses from the top edge
    for name in ("VBN", "VBP", "VCOM", "VDD"):
        vertical(integrator, CIRCUIT_BUS[name], 0, top)

    # VCASC steps left above the plate, clear of the MIMs
    step_y = snap(BASE_Y + 5.0)
    vertical(integrator, PIXEL_BUS["VCASC"], step_y - 0.25, top)
    integrator.box("met3", CIRCUIT_BUS["VCASC"] - 0.25, step_y - 0.25, PIXEL_BUS["VCASC"] + 0.25, step_y + 0.25)
    vertical(integrator, CIRCUIT_BUS["VCASC"], 0, step_y + 0.25)
    for name in INTEGRATOR_PORTS:
        vertical(integrator, CIRCUIT_BUS[name], 0, LINE_Y[name] + 0.25)
    for name in INTEGRATOR_PORTS + ["VBN"]:
        via(integrator, 2, CIRCUIT_BUS[name], LINE_Y[name])
        lines.reach(name, CIRCUIT_BUS[name])
    for name in ("COL", "DUMP"):
        x = PIXEL_BUS[name]
        vertical(integrator, x, LINE_Y[name] - 0.25, top)
        via(integrator, 2, x, LINE_Y[name])
        lines.reach(name, x)
    x = CIRCUIT_BUS["VCOLH"]
    vertical(integrator, x, vcolh_y - 0.25, LINE_Y["VCOLH"] + 0.25)
    via(integrator, 2, x, LINE_Y["VCOLH"])
    lines.reach("VCOLH", x)
    vss = PIXEL_BUS["VSS"]
    vertical(integrator, vss, PLATE_TOP - 0.5, top, PIXEL_BUS_WIDTH.get("VSS", LINE_WIDTH))

    # VSS lines across the slot, tied to the ring at both ends, to the shields and to the VSS bus
    for x in SHIELDS:
        vertical(integrator, x, 0.05, LINE_Y["VSS_UPPER"] + 0.25)
        stack(integrator, x, 0.3, 1, 2)
    for name in ("VSS_RESET", "VSS_UPPER"):
        integrator.box("met2", 0, LINE_Y[name] - 0.16, CIRCUIT_WIDTH, LINE_Y[name] + 0.16)
        lines.drop(name, 0.205)
        lines.drop(name, CIRCUIT_WIDTH - 0.205)
        for x in SHIELDS + [vss]:
            via(integrator, 2, x, LINE_Y[name])
    lines.draw()

    # Ring to the VSS bus
    stack(integrator, vss, top - 0.25, 1, 2)
    return integrator


# Column circuits in place

CIRCUIT_HEIGHT = snap(INTEGRATOR_HEIGHT + HALF_HEIGHT)
# Ports of the column circuits on met3: those of the far end, then those of the pixel end
FAR_PORTS = ["VCASC", "VCOM", "SFOUT", "VISO", "ISO", "VRST", "RESET_B", "CAP4P", "VBP", "VBN", "VDD", "VSS"]
NEAR_PORTS = ["COL", "DUMP", "COMS", "COMG", "VNW"]


def circuit_ports():
    """Each port's place in the circuits, x from the left edge and y from the far end."""
    far = {name: CIRCUIT_BUS.get(name) for name in FAR_PORTS}
    far["VSS"] = SHIELDS[0]
    ports = {name: (x, 0.3) for name, x in far.items()}
    ports.update({name: (PIXEL_BUS[name], CIRCUIT_HEIGHT - 0.3) for name in NEAR_PORTS})
    return ports


def place_column_circuits(layout, column, x, y, mirrored=False, suffix=""):
    """Places the integrator and the column half in a column cell, their pixel end on height y: below it, or
    mirrored about the horizontal axis above it. Labels every port of the circuits, its name followed by
    suffix, and returns the height of the far end."""
    blocks = []
    for name, draw in (("integrator", draw_integrator), ("column_half", draw_column_half)):
        cell = layout.cell(name)
        blocks.append(cell if cell is not None else draw(layout).cell)
    sign = -1 if mirrored else 1
    far = y - sign * CIRCUIT_HEIGHT
    for cell, offset in zip(blocks, (0, INTEGRATOR_HEIGHT)):
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(x, far + sign * offset))
        column.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    for name, (port_x, port_y) in circuit_ports().items():
        column.label("met3", name if name == "VSS" else name + suffix, x + port_x, far + sign * port_y)
    return far


# Column core

COLUMN_PIXELS = 16


def draw_core(layout):
    core = Block(layout, "column_core")
    pixel = draw_pixel(layout)
    check_pitch(layout, pixel)

    # Sixteen pixels abutted on the pitch above the column circuits, and their ports
    base = CIRCUIT_HEIGHT
    place_column_circuits(layout, core, 0, base)
    for k in range(COLUMN_PIXELS):
        y = base + k * PIXEL_PITCH
        core.place(pixel, 0, y)
        for name in ("DET", "ROW", "ROW_B"):
            layer, x, offset = PIXEL_PORTS[name]
            core.label(layer, f"{name}{k}", x, y + offset)
    return core


# Check cell: three columns of an array

def label_pixels(block, x, y, suffix):
    for k in range(COLUMN_PIXELS):
        layer, port_x, offset = PIXEL_PORTS["DET"]
        block.label(layer, f"DET{k}{suffix}", x + port_x, y + k * PIXEL_PITCH + offset)


def draw_column_array(layout):
    """Columns 0 and 2 with their circuits at the bottom, column 1 between them with its circuits mirrored
    above its pixels, as neighbouring columns of an array alternate. Pixel k of every column sits at the
    same height, so the row lines join across the three."""
    core = draw_core(layout)
    pixel = layout.cell("pixel")
    array = Block(layout, "column_array")
    base = CIRCUIT_HEIGHT
    for column, x in ((0, 0.0), (2, 2 * PIXEL_PITCH)):
        array.place(core, x, 0)
        for name, (port_x, port_y) in circuit_ports().items():
            array.label("met3", name if name == "VSS" else f"{name}_{column}", x + port_x, port_y)
        label_pixels(array, x, base, f"_{column}")
    for k in range(COLUMN_PIXELS):
        array.cell.insert(db.DCellInstArray(pixel.cell_index(), db.DTrans(db.DVector(PIXEL_PITCH,
                                                                                     base + k * PIXEL_PITCH))))
    place_column_circuits(layout, array, PIXEL_PITCH, base + COLUMN_PIXELS * PIXEL_PITCH, mirrored=True,
                          suffix="_1")
    label_pixels(array, PIXEL_PITCH, base, "_1")

    # Row lines, shared by the three columns
    for k in range(COLUMN_PIXELS):
        for name in ("ROW", "ROW_B"):
            layer, port_x, offset = PIXEL_PORTS[name]
            array.label(layer, f"{name}{k}", port_x, base + k * PIXEL_PITCH + offset)
    return array


def write(draw, out):
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/gds/column_core.gds")
    write(draw_core, out)
    write(draw_column_array, out.with_name("column_array.gds"))


if __name__ == "__main__":
    main()
