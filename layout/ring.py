import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import Canvas, mim, mos, res_high_po, tap_strip  # noqa: E402

# SIZES
# Kind, width, length, finger count and lvt of every device, as in the ring's schematic, which gives each
# size its reason. Fingers are a layout choice where the schematic gives none; a device split in two
# halves is drawn as two parallel devices.
P, N = "p", "n"
STAGE = {
    "ps": (P, 108, 0.15, 18, False), "psl": (P, 27, 0.15, 5, False),  # psl: each half of 54
    "pm": (P, 18, 0.35, 3, True), "lp": (P, 9, 0.35, 2, True), "hp": (P, 0.84, 0.15, 1, False),
    "ns": (N, 54, 0.15, 9, False), "nsl": (N, 13.5, 0.15, 3, False),  # nsl: each half of 27
    "nm": (N, 9, 0.15, 2, True), "ln": (N, 4.5, 0.15, 1, True), "hn": (N, 0.42, 0.15, 1, False),
}
TUNE = {
    "bias": (P, 4, 1, 1, False), "nref": (P, 4, 1, 1, False), "fix": (P, 172, 1, 43, False),
    "pt1": (P, 15, 1, 3, False), "pt2": (P, 15, 1, 3, False),
    "tdio": (P, 56, 0.5, 28, False), "tune": (P, 480, 0.5, 240, False),  # tune: each half of 960
    "ndio": (N, 2, 1, 1, False), "nsink": (N, 18, 1, 9, False), "nmin": (N, 8, 1, 4, False),
    "lim": (N, 22, 1, 11, False), "vin": (N, 18, 0.5, 4, True),
    "vip": (P, 16, 0.5, 4, True), "vir": (P, 16, 0.5, 4, True),
}
START = {"ibp": (P, 0.84, 0.15, 1, False), "irp": (P, 1.68, 0.15, 1, False),
         "ibn": (N, 0.42, 0.15, 1, False), "irn": (N, 0.84, 0.15, 1, False)}
DECODER_P = (P, 0.84, 0.15, 1, False)
DECODER_P3 = (P, 1.26, 0.15, 1, False)      # three in series
DECODER_N = (N, 0.42, 0.15, 1, False)
RESISTORS = {"rdegp": 24, "rdegn": 16.8, "ren": 59}  # res_high_po, 1 um wide, length in um
CAPS = {"crail": 16, "cen": 5}                      # cap_mim_m3_1, square side in um
# Bank units: MIM side and switch width (um), unit 1 first.
BANK = [(5.82, 4.23), (5.42, 3.68), (5.06, 3.2), (4.72, 2.78), (4.4, 2.42), (4.1, 2.1), (3.82, 1.83)]

TRACK = 0.5                                         # channel track pitch
WIRE = 0.3                                          # channel track width
GAP = 0.4                                           # between devices in a row


def drop(canvas, x, y_from, y_to, width=0.2):
    """via1 at both ends of a met2 run between two met1 shapes at x."""
    canvas.via("via1", x, y_from)
    canvas.via("via1", x, y_to)
    canvas.wire("met2", [(x, y_from), (x, y_to)], width)


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# DEVICE ROWS
def block(layout, name, n_row, p_row, nets, wiring, n_supply="vss", p_supply="vdd", aligned=False, stagger=None,
          n_offset=0.0):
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
    if stagger is not None:
        # one pitch for both rows, the pfets shifted so that their drops fall between those of the nfets
        width = max(cells[size].size[2] for _, size in n_row + p_row)
        pitch = 0.6 + width + GAP + 0.6 + 1.2
        for row, shift in ((n_row, 0.0), (p_row, stagger)):
            for index, (instance, size) in enumerate(row):
                places[instance] = 0.6 + index * pitch + shift
        right = max(places[instance] + cells[size].size[2] for instance, size in n_row + p_row) + 0.6
    elif aligned:
        x = 0.0
        for (n_name, n_size), (p_name, p_size) in zip(n_row, p_row):
            width = max(cells[n_size].size[2], cells[p_size].size[2])
            places[n_name] = places[p_name] = x + 0.6
            x += 0.6 + width + GAP + 0.6
        right = x - GAP
    else:
        right = 0.0
        for row, start in ((n_row, n_offset), (p_row, 0.0)):
            x = start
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
        if "g2" in devices[instance]:
            pins = {**pins, "g2": pins["g"]}
        for pin, net in pins.items():
            box = devices[instance][pin][1]
            if pin == "s" and net == supply:
                if row == "n":
                    canvas.box("met1", box.left, ties["n"].top - 0.05, box.right, box.bottom + 0.05)
                else:
                    canvas.box("met1", box.left, box.top - 0.05, box.right, ties["p"].bottom + 0.05)
                continue
            if pin in ("g", "g2"):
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
    size = STAGE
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


# PERIPHERY
def tuning(layout):
    n_row = [(name, TUNE[name]) for name in ("ndio", "nsink", "nmin", "lim", "vin")]
    p_row = [(name, TUNE[name]) for name in ("bias", "nref", "pt1", "pt2", "fix", "tdio")]
    nets = ["vtl", "vsn", "vtune", "nb", "td", "ib_ring", "rail", "sp1", "sp2"]
    wiring = {
        "bias": {"d": "ib_ring", "g": "ib_ring", "s": "vdd"}, "nref": {"d": "nb", "g": "ib_ring", "s": "vdd"},
        "fix": {"d": "rail", "g": "ib_ring", "s": "vdd"}, "tdio": {"d": "td", "g": "td", "s": "vdd"},
        "pt1": {"d": "sp1", "g": "ib_ring", "s": "vdd"}, "pt2": {"d": "sp2", "g": "ib_ring", "s": "vdd"},
        "ndio": {"d": "nb", "g": "nb", "s": "vss"},
        "nsink": {"d": "td", "g": "nb", "s": "vss"}, "nmin": {"d": "td", "g": "nb", "s": "vss"},
        "lim": {"d": "vtl", "g": "nb", "s": "vss"}, "vin": {"d": "td", "g": "vtune", "s": "vsn"},
    }
    # the nfets sit under the middle of the fixed-current pfet, where no pfet drop comes down
    return block(layout, "ring_tuning", n_row, p_row, nets, wiring, n_offset=25.0)


def mirror_half(layout, name):
    """Half of the tuning mirror's output pfet in a row of its own."""
    return block(layout, f"ring_{name}", [], [(name, TUNE["tune"])], ["td", "rail"], {name: {"d": "rail", "g": "td", "s": "vdd"}})


def low_side(layout, name, drain, gate, source):
    """One lvt pfet of the V-to-I's low-side pair, in a well of its own tied to its source."""
    return block(layout, f"ring_{name}", [], [(name, TUNE[name])], [gate, drain], {name: {"d": drain, "g": gate, "s": source}},
                 p_supply=source)


def start(layout):
    n_row = [("ibn", START["ibn"]), ("irn", START["irn"])]
    p_row = [("ibp", START["ibp"]), ("irp", START["irp"])]
    wiring = {"ibp": {"d": "run_b", "g": "en_rc", "s": "vdd"}, "irp": {"d": "run", "g": "run_b", "s": "vdd"},
              "ibn": {"d": "run_b", "g": "en_rc", "s": "vss"}, "irn": {"d": "run", "g": "run_b", "s": "vss"}}
    return block(layout, "ring_start", n_row, p_row, ["en_rc", "run_b", "run"], wiring, aligned=True)


def decoder(layout):
    """Thermometer decoder of the band: unit k is switched in while the band is below k."""
    p_row = [("d1pa", DECODER_P3, "d1a", "band0", "vdd"), ("d1pb", DECODER_P3, "d1b", "band1", "d1a"),
             ("d1pc", DECODER_P3, "s1", "band2", "d1b"), ("d2pa", DECODER_P, "d2a", "band1", "vdd"),
             ("d2pb", DECODER_P, "s2", "band2", "d2a"), ("d3pa", DECODER_P, "d3a", "band0", "vdd"),
             ("d3pb", DECODER_P, "d3a", "band1", "vdd"), ("d3pc", DECODER_P, "s3", "band2", "d3a"),
             ("d4p", DECODER_P, "s4", "band2", "vdd"), ("d5pa", DECODER_P, "d5a", "band0", "vdd"),
             ("d5pb", DECODER_P, "s5", "band1", "d5a"), ("d5pc", DECODER_P, "s5", "band2", "vdd"),
             ("d6pa", DECODER_P, "s6", "band1", "vdd"), ("d6pb", DECODER_P, "s6", "band2", "vdd"),
             ("d7pa", DECODER_P, "s7", "band0", "vdd"), ("d7pb", DECODER_P, "s7", "band1", "vdd"),
             ("d7pc", DECODER_P, "s7", "band2", "vdd")]
    n_row = [("d1na", DECODER_N, "s1", "band0", "vss"), ("d1nb", DECODER_N, "s1", "band1", "vss"),
             ("d1nc", DECODER_N, "s1", "band2", "vss"), ("d2na", DECODER_N, "s2", "band1", "vss"),
             ("d2nb", DECODER_N, "s2", "band2", "vss"), ("d3na", DECODER_N, "s3", "band0", "d3b"),
             ("d3nb", DECODER_N, "d3b", "band1", "vss"), ("d3nc", DECODER_N, "s3", "band2", "vss"),
             ("d4n", DECODER_N, "s4", "band2", "vss"), ("d5na", DECODER_N, "d5b", "band0", "vss"),
             ("d5nb", DECODER_N, "d5b", "band1", "vss"), ("d5nc", DECODER_N, "s5", "band2", "d5b"),
             ("d6na", DECODER_N, "s6", "band1", "d6a"), ("d6nb", DECODER_N, "d6a", "band2", "vss"),
             ("d7na", DECODER_N, "s7", "band0", "d7a"), ("d7nb", DECODER_N, "d7a", "band1", "d7b"),
             ("d7nc", DECODER_N, "d7b", "band2", "vss")]
    nets = ["band0", "band1", "band2", "d1a", "d1b", "d2a", "d3a", "d5a", "d3b", "d5b", "d6a", "d7a", "d7b",
            "s1", "s2", "s3", "s4", "s5", "s6", "s7"]
    wiring = {name: {"d": d, "g": g, "s": s} for name, _, d, g, s in p_row + n_row}
    return block(layout, "ring_decoder", [row[:2] for row in n_row], [row[:2] for row in p_row], nets, wiring, stagger=1.48)


def track_to(top, pins, net, x, side="west"):
    """Carry a block's track (or tie) on met1 to x and put a via1 there."""
    box = pins[net][1]
    y = centre(box)[1]
    if side == "west":
        top.box("met1", x - 0.2, box.bottom, box.left + 0.5, box.top)
    else:
        top.box("met1", box.right - 0.5, box.bottom, x + 0.2, box.top)
    top.via("via1", x, y)
    return y


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ring")
    pins = core(layout, top)
    loops, reach = top.loops, top.reach
    for net in ("vdd", "vss"):
        top.label("met3", net, 0, -loops[net])

    # DECODER, east of the loops
    part = decoder(layout)
    x0, y0 = reach + 3.0 - part.size[0], 4.0 - part.size[1]
    dec = top.place(part, x0, y0)
    for net in [f"s{unit}" for unit in range(1, 8)] + ["vdd", "vss"]:
        y = track_to(top, dec, net, x0 - 1.0 if net.startswith("s") else x0 - 1.6)
        x = x0 - 1.0 if net.startswith("s") else x0 - 1.6
        top.wire("met2", [(x, y), (loops[net], y)], 0.2 if net.startswith("s") else 0.3)
        top.via("via2", loops[net], y)
    for net in ("band0", "band1", "band2"):
        box = dec[net][1]
        top.label("met1", net, box.right - 0.3, centre(box)[1])

    # START CONTROL, north of the loops over the first tile's control pins
    part = start(layout)
    risers = {net: centre(pins[0][net][1])[0] for net in ("run", "run_b", "hold_a", "hold_b")}
    x0 = max(risers.values()) + 0.6 - part.size[0]
    y0 = reach + 3.0 - part.size[1]
    st = top.place(part, x0, y0)
    for track in ("run", "run_b"):
        box = st[track][1]
        top.box("met1", min(risers.values()) - 0.3, box.bottom, box.left + 0.5, box.top)
    for net, track in (("run", "run"), ("run_b", "run_b"), ("hold_a", "run_b"), ("hold_b", "run")):
        box = pins[0][net][1]
        y = centre(st[track][1])[1]
        top.wire("met2", [(risers[net], box.bottom), (risers[net], y)], 0.2)
        top.via("via1", risers[net], y)
    east = x0 + part.size[2]
    for net, x in (("vdd", east + 0.8), ("vss", east + 1.6)):
        y = track_to(top, st, net, x, side="east")
        top.wire("met2", [(x, y), (x, loops[net])], 0.3)
        top.via("via2", x, loops[net])

    # en through its RC: the resistor lies above the block, the capacitor east of it
    stack_x = east + 3.0
    enrc_y = track_to(top, st, "en_rc", stack_x, side="east")
    top.stack(stack_x, enrc_y, "met1", "met4")
    length = RESISTORS["ren"]
    ren = top.place(res_high_po(layout, "ring_ren", 1.0, length), stack_x + length, y0 + part.size[3] + 3.0, rotation=90)
    b_box = ren["b"][1]
    top.wire("met2", [(stack_x - 1.0, enrc_y), (stack_x - 1.0, centre(b_box)[1])], 0.2)
    top.via("via1", stack_x - 1.0, enrc_y)
    top.via("via1", stack_x - 1.0, centre(b_box)[1])
    top.box("met1", stack_x - 1.2, b_box.bottom, b_box.right, b_box.top)
    top.label("met1", "en", *centre(ren["a"][1]))
    side = CAPS["cen"]
    cen = top.place(mim(layout, "ring_cen", side, side), stack_x + 1.8, enrc_y - side / 2)
    top.box("met4", stack_x - 0.25, enrc_y - 0.3, cen["top"][1].left + 0.5, enrc_y + 0.3)
    plate = cen["bottom"][1]
    strip = st["vss"][1]
    top.box("met1", strip.right - 0.5, strip.bottom, centre(plate)[0] + 0.2, strip.top)
    top.via("via1", centre(plate)[0], centre(strip)[1])
    top.wire("met2", [(centre(plate)[0], centre(strip)[1]), (centre(plate)[0], plate.bottom + 0.4)], 0.3)
    top.via("via2", centre(plate)[0], plate.bottom + 0.4)

    # V-TO-I AND FIXED CURRENT, south of the loops, with their nets on a bus of met2 columns to the west
    part = tuning(layout)
    x0, y0 = -24.0 - part.size[0], -reach - 3.0 - part.size[3]
    tu = top.place(part, x0, y0)
    names = ["rail", "vdd", "vss", "ib_ring", "vtune", "td", "vsn", "vtl", "nb", "sp1", "sp2"]
    columns = {net: -28.0 - 0.7 * index for index, net in enumerate(names)}
    spans = {net: [] for net in names}
    for net in ("rail", "vdd", "vss", "ib_ring", "vtune", "td", "vsn", "vtl", "nb", "sp1", "sp2"):
        spans[net].append(track_to(top, tu, net, columns[net]))
    for net in ("rail", "vdd", "vss"):
        spans[net].append(-loops[net])
        top.via("via2", columns[net], -loops[net])

    part = low_side(layout, "vip", "td", "vtune", "sp1")
    y_vip = tu["vss"][1].bottom - 2.0 - part.size[3]
    vi = top.place(part, x0, y_vip)
    for net in ("td", "vtune", "sp1"):
        spans[net].append(track_to(top, vi, net, columns[net]))
    y_vir = y_vip + part.size[1] - 2.0
    part = low_side(layout, "vir", "vss", "nb", "sp2")
    y_vir -= part.size[3]
    vr = top.place(part, x0, y_vir)
    for net in ("vss", "nb", "sp2"):
        spans[net].append(track_to(top, vr, net, columns[net]))
    y_half = y_vir + part.size[1]
    for name in ("tunea", "tuneb"):
        part = mirror_half(layout, name)
        y_half -= 2.0 + part.size[3]
        half = top.place(part, x0, y_half)
        y_half += part.size[1]
        for net in ("td", "rail", "vdd"):
            spans[net].append(track_to(top, half, net, columns[net]))

    # Resistors and the rail capacitor lie west of the bus. They reach their columns on met3, which
    # crosses the blocks' met1 runs to the bus freely.
    def to_column(x, y, net):
        top.box("met3", x - 0.25, y - 0.25, columns[net] + 0.25, y + 0.25)
        top.via("via2", columns[net], y)
        spans[net].append(y)

    def resistor(name, x, y_top, top_net, bottom_net):
        length = RESISTORS[name]
        pins_ = top.place(res_high_po(layout, f"ring_{name}", 1.0, length), x, y_top - length - 2.1)
        for pin, net in (("b", top_net), ("a", bottom_net)):
            px, py = centre(pins_[pin][1])
            top.stack(px, py, "met1", "met3")
            to_column(px, py, net)

    resistor("rdegp", columns["sp2"] - 3.0, -reach - 1.2, "sp2", "sp1")
    resistor("rdegn", columns["sp2"] - 6.0, y_half - 3.0, "vtl", "vsn")

    side = CAPS["crail"]
    cap_x, cap_y = columns["sp2"] - 9.0 - 1.8 - side, -reach - 6.0 - side
    crail = top.place(mim(layout, "ring_crail", side, side, bottom_side="left"), cap_x, cap_y)
    stack_x, stack_y = cap_x + side + 1.8, cap_y + side / 2
    top.box("met4", crail["top"][1].right - 0.5, stack_y - 0.4, stack_x + 0.25, stack_y + 0.4)
    top.via("via3", stack_x, stack_y)
    to_column(stack_x, stack_y, "rail")
    plate = crail["bottom"][1]
    low = cap_y - 2.6
    top.box("met3", plate.left, low - 0.25, plate.right, plate.bottom + 0.1)
    to_column(plate.left + 0.25, low, "vss")

    for net, ys in spans.items():
        top.wire("met2", [(columns[net], min(ys)), (columns[net], max(ys))], 0.3 if net in ("rail", "vdd", "vss") else 0.2)
    top.label("met2", "vtune", columns["vtune"], min(spans["vtune"]))
    top.label("met2", "ib_ring", columns["ib_ring"], min(spans["ib_ring"]))

    layout.write(str(path))
    return top


def plot(gds, png):
    """The drawn GDS rendered with the kit's layer colours."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 900)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/gds/ring.gds")
    parser.add_argument("--plot", help="render the GDS into this PNG instead of drawing it")
    arguments = parser.parse_args()
    if arguments.plot:
        if not Path(arguments.gds).exists():
            sys.exit(f"{arguments.gds} is missing: run make layout first")
        plot(arguments.gds, arguments.plot)
    else:
        Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
        build(arguments.gds)
