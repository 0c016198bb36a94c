import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import Canvas, guard_ring, mim, mos, res_high_po, snap, tap_strip  # noqa: E402

# SIZES
# Width, length and finger count of every device, as in the ring's schematic. Fingers are a layout choice
# where the schematic gives none; a device split in two halves is drawn as two parallel devices.
STAGE = {
    "ps": ("p", 45, 0.15, 10, False), "psl": ("p", 12, 0.15, 3, False),   # psl: each half of 24
    "pm": ("p", 7.5, 0.35, 2, True), "lp": ("p", 4, 0.35, 1, True), "hp": ("p", 0.84, 0.15, 1, False),
    "ns": ("n", 22, 0.15, 4, False), "nsl": ("n", 6, 0.15, 2, False),     # nsl: each half of 12
    "nm": ("n", 3.75, 0.15, 1, True), "ln": ("n", 2, 0.15, 1, True), "hn": ("n", 0.42, 0.15, 1, False),
}
# Bank units: MIM side and switch width (um), unit 1 first.
BANK = [(4.24, 2.25), (3.87, 1.88), (3.54, 1.56), (3.24, 1.31), (2.92, 1.06), (2.65, 0.88), (2.45, 0.75)]

TRACK = 0.5
WIRE = 0.3
GAP = 0.4


def drop(canvas, x, y_from, y_to, width=0.2):
    """via1 at both ends of a met2 run between two met1 shapes at x."""
    canvas.via("via1", x, y_from)
    canvas.via("via1", x, y_to)
    canvas.wire("met2", [(x, y_from), (x, y_to)], width)


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# DEVICE ROWS
def block(layout, name, n_row, p_row, nets, wiring, n_supply="vss", p_supply="vdd", aligned=False):
    """nfets below a channel of met1 tracks and pfets above it, drains and gates facing the channel. Rows are
    lists of (instance, (kind, width, length, fingers, lvt)); wiring gives each instance's d, g and s nets.
    A terminal on its row's supply goes to the row's tie, every other one drops on met2 to its track."""
    canvas = Canvas(layout, name)
    cells = {}
    for instance, size in n_row + p_row:
        if size not in cells:
            kind, width, length, fingers, lvt = size
            cells[size] = mos(layout, f"{name}_{kind}{len(cells)}", kind, width, length, fingers, lvt)

    places = {}
    if aligned:
        x = 0.0
        for (n_name, n_size), (p_name, p_size) in zip(n_row, p_row):
            width = max(cells[n_size].size[2], cells[p_size].size[2])
            places[n_name] = places[p_name] = x + 0.6
            x += 0.6 + width + GAP + 0.6
        right = x - GAP
    else:
        right = 0.0
        for row in (n_row, p_row):
            x = 0.0
            for instance, size in row:
                places[instance] = x + 0.6
                x += 0.6 + cells[size].size[2] + GAP + 0.6
            right = max(right, x - GAP)
    n_top = max([cells[size].size[3] for _, size in n_row] or [0])
    p_depth = max([cells[size].size[3] for _, size in p_row] or [0])

    channel_low = n_top + 0.35
    tracks = {net: channel_low + TRACK / 2 + index * TRACK for index, net in enumerate(nets)}
    channel_high = channel_low + len(nets) * TRACK
    p_base = channel_high + 0.35 + p_depth

    devices = {}
    for instance, size in n_row:
        devices[instance] = canvas.place(cells[size], places[instance], 0)
    for instance, size in p_row:
        devices[instance] = canvas.place(cells[size], places[instance], p_base, mirror=True)

    # substrate and well ties
    ties = {}
    if n_row:
        ties["n"] = tap_strip(canvas, "p", -0.4, -1.55, right + 0.4, -1.14)
        canvas.pins[n_supply] = ("met1", ties["n"])
    if p_row:
        ties["p"] = tap_strip(canvas, "n", -0.4, p_base + 1.14, right + 0.4, p_base + 1.55)
        canvas.box("nwell", -0.8, p_base - p_depth + 0.82, right + 0.8, p_base + 1.9)
        canvas.pins[p_supply] = ("met1", ties["p"])
    for net in nets:
        canvas.pins[net] = ("met1", canvas.box("met1", -0.6, tracks[net] - WIRE / 2, right + 0.6, tracks[net] + WIRE / 2))

    runs = []
    for instance, pins in wiring.items():
        row = "n" if instance in dict(n_row) else "p"
        supply = n_supply if row == "n" else p_supply
        for pin, net in pins.items():
            box = devices[instance][pin][1]
            if pin == "s" and net == supply:
                if row == "n":
                    canvas.box("met1", box.left, ties["n"].top - 0.05, box.right, box.bottom + 0.05)
                else:
                    canvas.box("met1", box.left, box.top - 0.05, box.right, ties["p"].bottom + 0.05)
                continue
            if pin == "g":
                x, y = centre(box)
            elif pin == "s":
                x, y = box.left + 0.13, (box.bottom + box.top) / 2
            else:
                x, y = box.right - 0.13, (box.bottom + box.top) / 2
            end = centre(ties[row])[1] if net == supply else tracks[net]
            drop(canvas, x, y, end)
            runs.append((x, min(y, end), max(y, end), net))

    # met2 drops of different nets must not meet (lines 0.2 wide, pads 0.32, spacing 0.14)
    for index, (x1, low1, high1, net1) in enumerate(runs):
        for x2, low2, high2, net2 in runs[index + 1:]:
            if net1 == net2:
                continue
            dx = abs(x1 - x2)
            lines = dx < 0.34 and low1 < high2 + 0.3 and low2 < high1 + 0.3
            pads = dx < 0.4 and any(low2 - 0.3 < y < high2 + 0.3 for y in (low1, high1))
            pads = pads or (dx < 0.4 and any(low1 - 0.3 < y < high1 + 0.3 for y in (low2, high2)))
            corners = dx < 0.46 and any(abs(y1 - y2) < 0.46 for y1 in (low1, high1) for y2 in (low2, high2))
            if lines or pads or corners:
                raise ValueError(f"{name}: drops of {net1} and {net2} meet near x = {x1:.3f}")

    canvas.tracks = tracks
    canvas.devices = devices
    canvas.size = (-0.8, -1.7 if n_row else channel_low - 0.5, right + 0.8, p_base + 1.9 if p_row else channel_high + 0.5)
    return canvas


# STAGE
def stage(layout):
    """One ring stage, the two halves mirrored about the tail switches."""
    size = {key: value for key, value in STAGE.items()}
    n_row = [("hna", size["hn"]), ("lna", size["ln"]), ("nsla", size["nsl"]), ("nma", size["nm"]), ("ns", size["ns"]),
             ("nmb", size["nm"]), ("nslb", size["nsl"]), ("lnb", size["ln"]), ("hnb", size["hn"])]
    p_row = [("hpa", size["hp"]), ("lpa", size["lp"]), ("psla", size["psl"]), ("pma", size["pm"]), ("ps", size["ps"]),
             ("pmb", size["pm"]), ("pslb", size["psl"]), ("lpb", size["lp"]), ("hpb", size["hp"])]
    nets = ["nll", "xa", "nl", "run", "ya", "hold_a", "ph", "phl", "hold_b", "yb", "run_b", "xb"]  # nodes apart from their complements
    wiring = {
        "hna": {"d": "ya", "g": "hold_a", "s": "vss"}, "lna": {"d": "ya", "g": "yb", "s": "nll"},
        "nsla": {"d": "nll", "g": "run", "s": "vss"}, "nma": {"d": "ya", "g": "xa", "s": "nl"},
        "ns": {"d": "nl", "g": "run", "s": "vss"}, "nmb": {"d": "yb", "g": "xb", "s": "nl"},
        "nslb": {"d": "nll", "g": "run", "s": "vss"}, "lnb": {"d": "yb", "g": "ya", "s": "nll"},
        "hnb": {"d": "yb", "g": "vss", "s": "vss"},
        "hpa": {"d": "ya", "g": "rail", "s": "rail"}, "lpa": {"d": "ya", "g": "yb", "s": "phl"},
        "psla": {"d": "phl", "g": "run_b", "s": "rail"}, "pma": {"d": "ya", "g": "xa", "s": "ph"},
        "ps": {"d": "ph", "g": "run_b", "s": "rail"}, "pmb": {"d": "yb", "g": "xb", "s": "ph"},
        "pslb": {"d": "phl", "g": "run_b", "s": "rail"}, "lpb": {"d": "yb", "g": "ya", "s": "phl"},
        "hpb": {"d": "yb", "g": "hold_b", "s": "rail"},
    }
    return block(layout, "ring_stage", n_row, p_row, nets, wiring, "vss", "rail", aligned=True)


# BANK
def bank(layout):
    """The seven units of one node in a row: switches above a substrate tie, MIMs above the switches, the top
    plates joined by a met4 bar. Pins: g1 to g7 (gate pads), vss, top."""
    canvas = Canvas(layout, "ring_bank")
    y_switch = 1.55
    y_mim = y_switch + max(width for _, width in BANK) + 1.0 + 0.4
    x = 0.8
    for unit, (side, width) in enumerate(BANK, start=1):
        capm_x = x + 0.14
        canvas.place(mim(layout, f"bank_c{unit}", side, side), capm_x, y_mim)
        plate_x = capm_x + side + 0.49
        switch = canvas.place(mos(layout, f"bank_m{unit}", "n", width, 0.15, 1), plate_x - 0.585, y_switch)
        drain = switch["d"][1]
        canvas.via("via1", plate_x, centre(drain)[1])
        canvas.wire("met2", [(plate_x, centre(drain)[1]), (plate_x, y_mim + 0.3)], 0.2)
        canvas.via("via2", plate_x, y_mim + 0.3)
        source = switch["s"][1]
        canvas.box("met1", source.left, 0.3, source.right, source.bottom + 0.05)
        canvas.pins[f"g{unit}"] = switch["g"]
        x = plate_x + 0.25 + 1.4
    right = x - 1.4 + 0.4
    canvas.pins["vss"] = ("met1", tap_strip(canvas, "p", 0, 0, right, 0.41))
    canvas.pins["top"] = ("met4", canvas.box("met4", 0.8 + 0.14 + 0.3, y_mim + 0.4, right, y_mim + 1.2))
    canvas.size = (0, -0.13, right, y_mim + BANK[0][0] + 0.14)
    return canvas


# TILE
def tile(layout):
    """A stage with the banks of its two outputs. The stage sits at the east end with its channel running out of
    the east edge; the banks lie west of it, one either side of the channel's continuation, which carries the
    switch lines out of the west edge. Pins in the stage's coordinates; the inner corner is at size[2], size[1]."""
    canvas = Canvas(layout, "ring_tile")
    part = stage(layout)
    pins = canvas.place(part, 0, 0)
    tracks = part.tracks
    left, bottom, right, top = part.size
    middle = (tracks["nll"] + tracks["phl"]) / 2

    # banks
    bank_cell = bank(layout)
    stack_a, stack_b = -4.4, -5.4
    bank_x = stack_b - 1.65 - bank_cell.size[2]
    upper = canvas.place(bank_cell, bank_x, middle + 2.05)
    lower = canvas.place(bank_cell, bank_x, middle - 2.05, mirror=True)
    west = bank_x - 1.0
    south = min(bottom - 0.6, middle - 2.05 - bank_cell.size[3] - 0.6)
    north = max(top + 0.6, middle + 2.05 + bank_cell.size[3] + 0.6)
    east = right + 0.4

    # switch lines
    s_tracks = {f"s{unit}": middle + (unit - 4) * TRACK for unit in range(1, 8)}
    for unit in range(1, 8):
        net = f"s{unit}"
        pad_x = centre(upper[f"g{unit}"][1])[0]
        canvas.pins[net] = ("met1", canvas.box("met1", west, s_tracks[net] - WIRE / 2, pad_x + 0.2, s_tracks[net] + WIRE / 2))
        drop(canvas, pad_x, centre(upper[f"g{unit}"][1])[1], s_tracks[net])
        drop(canvas, pad_x, centre(lower[f"g{unit}"][1])[1], s_tracks[net])
    for name, pins_ in (("vss_a", upper), ("vss_b", lower)):
        box = pins_["vss"][1]
        canvas.pins[name] = ("met1", canvas.box("met1", west, box.bottom, box.left + 0.5, box.top))

    # node tracks west to the bank stacks, east to the edge
    for net in ("ya", "yb"):
        box = pins[net][1]
        canvas.pins[net] = ("met1", canvas.box("met1", stack_b - 0.2, box.bottom, east, box.top))
    for net, stack, bar in (("ya", stack_a, upper["top"][1]), ("yb", stack_b, lower["top"][1])):
        y = tracks[net]
        canvas.stack(stack, y, "met1", "met4")
        canvas.box("met4", bar.left, bar.bottom, stack + 0.25, bar.top)
        canvas.wire("met4", [(stack, y), (stack, centre(bar)[1])], 0.5)

    # inputs up from the south edge
    for net, x in (("xa", right - 0.5), ("xb", right)):
        box = pins[net][1]
        canvas.box("met1", box.left, box.bottom, x + 0.2, box.top)
        canvas.via("via1", x, tracks[net])
        canvas.wire("met2", [(x, south), (x, tracks[net])], 0.2)
        canvas.pins[net] = ("met2", db.DBox(x - 0.1, south, x + 0.1, south + 0.3))

    # risers to the north edge
    for net, x in (("run", -1.0), ("run_b", -1.6), ("hold_a", -2.2), ("hold_b", -2.8)):
        box = pins[net][1]
        canvas.box("met1", x - 0.2, box.bottom, box.left + 0.5, box.top)
        canvas.via("via1", x, tracks[net])
        canvas.wire("met2", [(x, tracks[net]), (x, north)], 0.2)
        canvas.pins[net] = ("met2", db.DBox(x - 0.1, north - 0.3, x + 0.1, north))
    strip = pins["vss"][1]
    canvas.box("met1", -3.6, strip.bottom, strip.left + 0.5, strip.top)
    canvas.via("via1", -3.4, centre(strip)[1])
    canvas.wire("met2", [(-3.4, centre(strip)[1]), (-3.4, north)], 0.3)
    canvas.pins["vss"] = ("met2", db.DBox(-3.55, north - 0.3, -3.25, north))
    strip = pins["rail"][1]
    canvas.via("via1", 0.165, centre(strip)[1])
    canvas.wire("met2", [(0.165, centre(strip)[1]), (0.165, north)], 0.3)
    canvas.pins["rail"] = ("met2", db.DBox(0.015, north - 0.3, 0.315, north))

    canvas.size = (west, south, east, north)
    return canvas


# CORE
GAP_HALF = 1.5
LOOPS = [("rail", 1.2), ("vss", 1.2), ("vdd", 0.8)] + [(f"s{unit}", 0.5) for unit in range(1, 8)]
PHASES = [("o0", "o180"), ("o45", "o225"), ("o90", "o270"), ("o135", "o315")]


def link(layout, name, outputs, inputs, crossed):
    """Wires across the gap from one tile's outputs (met1, heights outputs) to the next tile's input risers
    (met2, heights inputs = (xa, xb)). Crossed: ya goes to xb and yb to xa."""
    canvas = Canvas(layout, name)
    (y_a, y_b), (h_xa, h_xb) = outputs, inputs
    routes = [(y_a, h_xb, -0.5), (y_b, h_xa, 0.3)] if crossed else [(y_a, h_xa, 0.3), (y_b, h_xb, -0.5)]
    for level, target, column in routes:
        canvas.wire("met1", [(-GAP_HALF, level), (column, level)], WIRE)
        canvas.via("via1", column, level)
        canvas.wire("met2", [(column, level), (column, target), (GAP_HALF + 0.2, target)], 0.2)
    return canvas


def core(layout, top):
    """Four tiles turned by quarter turns about the centre, so that every node sees the same wiring, and
    the supply and switch-line loops around them."""
    part = tile(layout)
    west, south, east, north = part.size
    width, height = east - west, north - south
    base = db.DCplxTrans(1, 0, False, -GAP_HALF - east, GAP_HALF - south)
    frames = [db.DCplxTrans(1, -90 * k, False, 0, 0) * base for k in range(4)]
    turns = [db.DCplxTrans(1, -90 * k, False, 0, 0) for k in range(4)]
    pins = []
    for frame in frames:
        top.cell.insert(db.DCellInstArray(part.cell.cell_index(), frame))
        pins.append({net: (metal, frame * box) for net, (metal, box) in part.pins.items()})

    # links between the tiles
    outputs = (centre(pins[0]["ya"][1])[1], centre(pins[0]["yb"][1])[1])
    inputs = (centre(pins[1]["xa"][1])[1], centre(pins[1]["xb"][1])[1])
    crossed = link(layout, "ring_link_crossed", outputs, inputs, True)
    straight = link(layout, "ring_link_straight", outputs, inputs, False)
    for k in range(4):
        top.cell.insert(db.DCellInstArray((crossed if k < 3 else straight).cell.cell_index(), turns[k]))
        for net, name in zip(("ya", "yb"), PHASES[k]):
            x, y = centre(pins[0][net][1])
            top.label("met1", name, *centre(turns[k] * db.DBox(-GAP_HALF, y - 0.1, -GAP_HALF + 0.4, y + 0.1)))

    # loops
    reach = GAP_HALF + max(width, height) + 2.0
    loops = {}
    for net, wide in LOOPS:
        half = reach + wide / 2
        for box in ((-half - wide / 2, -half - wide / 2, half + wide / 2, -half + wide / 2),
                    (-half - wide / 2, half - wide / 2, half + wide / 2, half + wide / 2),
                    (-half - wide / 2, -half, -half + wide / 2, half), (half - wide / 2, -half, half + wide / 2, half)):
            top.box("met3", *box)
        loops[net] = half
        reach += wide + 0.6
    top.loops, top.reach = loops, reach

    # spokes from every tile to the loops, drawn for the first tile and turned
    spokes = Canvas(layout, "ring_spokes")
    for net in ("vss", "rail"):
        box = pins[0][net][1]
        x = centre(box)[0]
        spokes.wire("met2", [(x, box.bottom), (x, loops[net])], 0.3)
        spokes.via("via2", x, loops[net])
    for net, loop in [(f"s{unit}", f"s{unit}") for unit in range(1, 8)] + [("vss_a", "vss"), ("vss_b", "vss")]:
        box = pins[0][net][1]
        y = centre(box)[1]
        spokes.via("via1", box.left + 0.2, y)
        spokes.wire("met2", [(box.left + 0.2, y), (-loops[loop], y)], 0.2)
        spokes.via("via2", -loops[loop], y)
    for k in range(4):
        top.cell.insert(db.DCellInstArray(spokes.cell.cell_index(), turns[k]))

    # stage controls: the first stage takes run and run_b, the others are tied on
    ties = {"run": "vdd", "run_b": "vss", "hold_a": "vss", "hold_b": "rail"}
    for k in range(1, 4):
        for net, loop in ties.items():
            box = pins[0][net][1]
            x = centre(box)[0]
            top.wire("met2", [centre(turns[k] * db.DBox(x, box.bottom, x, box.bottom)), centre(turns[k] * db.DBox(x, loops[loop], x, loops[loop]))], 0.2)
            top.via("via2", *centre(turns[k] * db.DBox(x, loops[loop], x, loops[loop])))
    return pins


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ring")
    pins = core(layout, top)
    for net in ("rail", "vss", "vdd") + tuple(f"s{unit}" for unit in range(1, 8)):
        half = top.loops[net]
        top.label("met3", net, 0, -half)
    for net in ("run", "run_b", "hold_a", "hold_b"):
        metal, box = pins[0][net]
        top.label(metal, net, *centre(box))
    layout.write(str(path))
    return top


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/ring.gds")
    arguments = parser.parse_args()
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    build(arguments.gds)
