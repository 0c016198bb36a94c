import math

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5),
}
GRID = 0.005

# CONTACT RULES
LICON = 0.17
LICON_PITCH = 0.36          # mcon spacing (0.19) sets the pitch of stacked contacts
SD = 0.29                   # source or drain strip: licon and 0.06 either side
STRIP = 0.26                # met1 over a source or drain, wide enough for via1
VIA_PADS = {"via1": ("met1", "met2", 0.15, 0.085), "via2": ("met2", "met3", 0.2, 0.085),
            "via3": ("met3", "met4", 0.2, 0.09)}
MIN_PAD = {"met1": 0.32, "met2": 0.32, "met3": 0.5, "met4": 0.5}


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    """A cell with named layers and the shapes of its own terminals."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, left, bottom, right, top):
        box = db.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def rect(self, name, x, y, width, height):
        return self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, name, points, width):
        """Manhattan wire through points, square ends."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
                raise ValueError(f"diagonal wire on {name}: {(x1, y1)} to {(x2, y2)}")
            self.box(name, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)

    def via(self, kind, x, y, pads=True):
        """A cut with its pads. A second cut too close to one already drawn is left out, since both
        land on the same shapes."""
        lower, upper, size, enclosure = VIA_PADS[kind]
        cuts = self.__dict__.setdefault("cuts", [])
        if not any(k == kind and abs(x - cx) < size + 0.21 and abs(y - cy) < size + 0.21 for k, cx, cy in cuts):
            self.rect(kind, x, y, size, size)
            cuts.append((kind, x, y))
        if pads:
            for metal in (lower, upper):
                side = max(size + 2 * enclosure, MIN_PAD[metal])
                self.rect(metal, x, y, side, side)

    def array(self, kind, box):
        """As many cuts as fit in box (the cut area), with both metals over the box and their enclosures.
        Returns the number of cuts."""
        lower, upper, size, enclosure = VIA_PADS[kind]
        space = {"via1": 0.17, "via2": 0.2, "via3": 0.2}[kind]
        columns = max(1, math.floor((box.width() - size) / (size + space)) + 1)
        rows = max(1, math.floor((box.height() - size) / (size + space)) + 1)
        x0 = box.center().x - (columns - 1) * (size + space) / 2
        y0 = box.center().y - (rows - 1) * (size + space) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(kind, x0 + i * (size + space), y0 + j * (size + space), size, size)
        for metal in (lower, upper):
            self.box(metal, box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)
        return columns * rows

    def stack(self, x, y, lower, upper):
        """Vias from metal lower up to metal upper at one point."""
        order = ["met1", "met2", "met3", "met4"]
        for index in range(order.index(lower), order.index(upper)):
            self.via(f"via{index + 1}", x, y)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(f"{metal}.label")).insert(db.DText(text, snap(x), snap(y)))

    def place(self, part, x, y, rotation=0, mirror=False):
        """Place part (a Canvas) and return its pins moved into this cell."""
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        return {name: (layer, trans * box) for name, (layer, box) in part.pins.items()}


def contact_column(canvas, x, bottom, top):
    """licon, li, mcon and met1 down a strip between bottom and top (edges of the diffusion or tap)."""
    count = max(1, math.floor((top - bottom - 0.12 - LICON) / LICON_PITCH) + 1)
    span = (count - 1) * LICON_PITCH
    first = snap((bottom + top) / 2 - span / 2)
    ys = [first + index * LICON_PITCH for index in range(count)]
    for y in ys:
        canvas.rect("licon", x, y, LICON, LICON)
        canvas.rect("mcon", x, y, LICON, LICON)
    low, high = ys[0] - LICON / 2, ys[-1] + LICON / 2
    canvas.box("li", x - LICON / 2, low - 0.1, x + LICON / 2, high + 0.1)
    return low, high


# TRANSISTORS
def mos(layout, name, kind, width, length, fingers=1, lvt=False, strap=False):
    """Fingers side by side. Sources run down to a met1 bus below the diffusion, drains over the gate bar to a
    met1 bus above it, and the gate bar is contacted at its left end. Pins: g, d, s (met1 boxes). A strapped
    gate bar is contacted between the drain strips as well and joined by a met2 strap (pin strap)."""
    canvas = Canvas(layout, name)
    finger = snap(width / fingers)
    if abs(finger * fingers - width) > 1e-6:
        raise ValueError(f"{name}: {width} um does not split into {fingers} fingers on the grid")
    pitch = length + SD
    right = fingers * length + (fingers + 1) * SD
    canvas.box("diff", 0, 0, right, finger)
    canvas.box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, right + 0.125, finger + 0.125)
    if lvt:
        canvas.box("lvtn", -0.18, -0.18, right + 0.18, finger + 0.18)

    # gates and their bar
    bar_low, bar_high = finger + 0.2, finger + 0.53
    for index in range(fingers):
        left = SD + index * pitch
        canvas.box("poly", left, -0.13, left + length, bar_low)
    # a long bar is contacted at both ends
    both_ends = fingers >= 18 and not strap
    canvas.box("poly", -0.6, bar_low, right + 0.6 if both_ends else right - SD, bar_high)
    for pin, gate_x in (("g", -0.435), ("g2", right + 0.435))[:2 if both_ends else 1]:
        gate_y = (bar_low + bar_high) / 2
        canvas.rect("licon", gate_x, gate_y, LICON, LICON)
        canvas.rect("npc", gate_x, gate_y, 0.37, 0.37)
        canvas.rect("li", gate_x, gate_y, 0.33, 0.33)
        canvas.rect("mcon", gate_x, gate_y, LICON, LICON)
        canvas.pins[pin] = ("met1", canvas.rect("met1", gate_x, gate_y, 0.33, 0.33))

    # gate strap
    # The bar is contacted over each inner source column, between the drain strips that cross it.
    if strap:
        gate_y = (bar_low + bar_high) / 2
        columns = [index * pitch + SD / 2 for index in range(2, fingers, 2)]
        canvas.box("npc", -0.62, gate_y - 0.185, max(columns + [-0.25]) + 0.185, gate_y + 0.185)
        for x in [-0.435] + columns:
            if x > 0:
                canvas.rect("licon", x, gate_y, LICON, LICON)
                canvas.rect("li", x, gate_y, 0.33, 0.19)
                canvas.rect("mcon", x, gate_y, LICON, LICON)
                canvas.rect("met1", x, gate_y, 0.33, 0.33)
            canvas.rect("via1", x, gate_y, 0.15, 0.15)
        canvas.pins["strap"] = ("met2", canvas.box("met2", -0.6, gate_y - 0.15, max(columns + [-0.435]) + 0.16, gate_y + 0.15))

    # sources down, drains up
    source_bus, drain_bus = (-0.55, -0.25), (finger + 0.7, finger + 1.0)
    sources, drains = [], []
    for index in range(fingers + 1):
        x = index * pitch + SD / 2
        low, high = contact_column(canvas, x, 0, finger)
        if index % 2 == 0:
            canvas.box("met1", x - STRIP / 2, source_bus[0], x + STRIP / 2, high + 0.06)
            sources.append(x)
        else:
            canvas.box("met1", x - STRIP / 2, min(low - 0.06, 0), x + STRIP / 2, drain_bus[1])
            drains.append(x)
    canvas.pins["s"] = ("met1", canvas.box("met1", sources[0] - STRIP / 2, source_bus[0], sources[-1] + STRIP / 2, source_bus[1]))
    canvas.pins["d"] = ("met1", canvas.box("met1", drains[0] - STRIP / 2, drain_bus[0], drains[-1] + STRIP / 2, drain_bus[1]))
    canvas.size = (-0.6, -0.55, right + 0.6 if both_ends else right, drain_bus[1])
    return canvas


# TAPS
def tap_strip(canvas, kind, left, bottom, right, top):
    """A tap under met1 along the longer side of the box; kind "p" (substrate) or "n" (well)."""
    canvas.box("tap", left, bottom, right, top)
    canvas.box("psdm" if kind == "p" else "nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    if right - left >= top - bottom:
        y = (bottom + top) / 2
        count = max(1, math.floor((right - left - 0.24 - LICON) / LICON_PITCH) + 1)
        first = snap((left + right) / 2 - (count - 1) * LICON_PITCH / 2)
        for index in range(count):
            canvas.rect("licon", first + index * LICON_PITCH, y, LICON, LICON)
            canvas.rect("mcon", first + index * LICON_PITCH, y, LICON, LICON)
        canvas.box("li", first - 0.085 - 0.08, y - 0.085, first + (count - 1) * LICON_PITCH + 0.085 + 0.08, y + 0.085)
        return canvas.box("met1", left, y - 0.145, right, y + 0.145)
    x = (left + right) / 2
    count = max(1, math.floor((top - bottom - 0.24 - LICON) / LICON_PITCH) + 1)
    first = snap((bottom + top) / 2 - (count - 1) * LICON_PITCH / 2)
    for index in range(count):
        canvas.rect("licon", x, first + index * LICON_PITCH, LICON, LICON)
        canvas.rect("mcon", x, first + index * LICON_PITCH, LICON, LICON)
    canvas.box("li", x - 0.085, first - 0.085 - 0.08, x + 0.085, first + (count - 1) * LICON_PITCH + 0.085 + 0.08)
    return canvas.box("met1", x - 0.145, bottom, x + 0.145, top)


# POLY RESISTOR
def res_high_po(layout, name, width, length):
    """P+ poly resistor, body vertical, contact slots 0.19 x 2.0 at both heads. Pins a (bottom), b (top)."""
    canvas = Canvas(layout, name)
    head = 2.08
    half = width / 2
    canvas.box("poly", -half, -head, half, length + head)
    canvas.box("polyres", -half, 0, half, length)
    canvas.box("rpm", -half - 0.29, -head - 0.2, half + 0.29, length + head + 0.2)
    canvas.box("psdm", -half - 0.11, -head - 0.11, half + 0.11, length + head + 0.11)
    canvas.box("npc", -half - 0.095, -head - 0.095, half + 0.095, length + head + 0.095)
    for end, (low, high) in (("a", (-2.0, 0.0)), ("b", (length, length + 2.0))):
        canvas.box("licon", -0.095, low, 0.095, high)
        canvas.box("li", -half, low - 0.08, half, high + 0.08)
        count = 5
        ys = [low + 0.2 + index * 0.4 for index in range(count)]
        for y in ys:
            canvas.rect("mcon", 0, y, LICON, LICON)
        canvas.pins[end] = ("met1", canvas.box("met1", -half + 0.05, low - 0.03, half - 0.05, high + 0.03))
    canvas.size = (-half - 0.29, -head - 0.2, half + 0.29, length + head + 0.2)
    return canvas


def res_series(layout, name, width, length, segments, pitch=1.0):
    """Straight res_high_po bodies side by side, joined head to head on li, under one rpm. Each body is
    length long. Pins a (first body's bottom) and b (last body's far head)."""
    canvas = Canvas(layout, name)
    head = 2.08
    half = width / 2
    right = (segments - 1) * pitch
    canvas.box("rpm", -half - 0.29, -head - 0.2, right + half + 0.29, length + head + 0.2)
    canvas.box("psdm", -half - 0.11, -head - 0.11, right + half + 0.11, length + head + 0.11)
    canvas.box("npc", -half - 0.095, -head - 0.095, right + half + 0.095, length + head + 0.095)
    ends = {}
    for index in range(segments):
        x = index * pitch
        canvas.box("poly", x - half, -head, x + half, length + head)
        canvas.box("polyres", x - half, 0, x + half, length)
        for end, (low, high) in (("a", (-2.0, 0.0)), ("b", (length, length + 2.0))):
            canvas.box("licon", x - 0.095, low, x + 0.095, high)
            canvas.box("li", x - half, low - 0.08, x + half, high + 0.08)
            ends[(index, end)] = (low, high)
    # heads joined alternately at the top and at the bottom
    for index in range(segments - 1):
        end = "b" if index % 2 == 0 else "a"
        low, high = ends[(index, end)]
        canvas.box("li", index * pitch - half, low - 0.08, (index + 1) * pitch + half, high + 0.08)
    last = "b" if segments % 2 == 1 else "a"
    for pin, index, end in (("a", 0, "a"), ("b", segments - 1, last)):
        x = index * pitch
        low, high = ends[(index, end)]
        for y in [low + 0.2 + step * 0.4 for step in range(5)]:
            canvas.rect("mcon", x, y, LICON, LICON)
        canvas.pins[pin] = ("met1", canvas.box("met1", x - half + 0.05, low - 0.03, x + half - 0.05, high + 0.03))
    canvas.size = (-half - 0.29, -head - 0.2, right + half + 0.29, length + head + 0.2)
    return canvas


# MIM CAPACITOR
def mim(layout, name, width, length, bottom_side="right", edge=False):
    """cap_mim_m3_1: capm over a met3 plate that reaches out on one side for via2. Pins top (met4), bottom (met3).
    An edge-contacted capacitor has its top plate's met4 only over a pair of via3 near the middle of its lower
    edge, because Magic counts met4 over the capm as wiring to the bottom plate (about 3 fF on a 6 um unit)."""
    canvas = Canvas(layout, name)
    canvas.box("capm", 0, 0, width, length)
    reach = 0.14 + 0.1 + 0.5
    if bottom_side == "right":
        plate = canvas.box("met3", -0.14, -0.14, width + reach, length + 0.14)
        canvas.pins["bottom"] = ("met3", db.DBox(width + 0.24, -0.14, width + reach, length + 0.14))
    else:
        plate = canvas.box("met3", -reach, -0.14, width + 0.14, length + 0.14)
        canvas.pins["bottom"] = ("met3", db.DBox(-reach, -0.14, -0.24, length + 0.14))
    if edge:
        for x in (width / 2 - 0.2, width / 2 + 0.2):
            canvas.rect("via3", x, 0.52, 0.2, 0.2)
        canvas.pins["top"] = ("met4", canvas.box("met4", width / 2 - 0.45, 0.27, width / 2 + 0.45, 0.77))
        canvas.size = (plate.left, plate.bottom, plate.right, plate.top)
        return canvas
    inner = 0.42
    count_x = max(1, math.floor((width - 2 * inner - 0.2) / 0.4) + 1)
    count_y = max(1, math.floor((length - 2 * inner - 0.2) / 0.4) + 1)
    x0 = width / 2 - (count_x - 1) * 0.2
    y0 = length / 2 - (count_y - 1) * 0.2
    for i in range(count_x):
        for j in range(count_y):
            canvas.rect("via3", x0 + 0.4 * i, y0 + 0.4 * j, 0.2, 0.2)
    canvas.pins["top"] = ("met4", canvas.box("met4", 0.195, 0.195, width - 0.195, length - 0.195))
    canvas.size = (plate.left, plate.bottom, plate.right, plate.top)
    return canvas
