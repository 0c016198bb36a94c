import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parts import Canvas, mim, mos, res_high_po, res_series, tap_strip  # noqa: E402

# SIZES
# Kind, width, length, finger count and lvt of every device, as in the ring's schematic, which gives each
# size its reason. Fingers are a layout choice where the schematic gives none. Every placement below is
# computed from these tables, so a new size or device needs only its row here and its wiring.
P, N = "p", "n"
STAGE = {
    "ps": (P, 81, 0.15, 18, False), "psl": (P, 40.5, 0.15, 9, False),
    "pm": (P, 13.5, 0.35, 4, True), "lp": (P, 6.75, 0.35, 2, True), "hp": (P, 0.84, 0.15, 1, False),
    "ns": (N, 40.5, 0.15, 12, False), "nsl": (N, 20.25, 0.15, 6, False),
    "nm": (N, 6.75, 0.15, 2, True), "ln": (N, 3.4, 0.15, 2, True), "hn": (N, 0.42, 0.15, 1, False),
}
TUNE = {
    "bias": (P, 12.6, 3.2, 2, False), "nref": (P, 12.6, 3.2, 2, False),
    "pt1": (P, 15.2, 1, 4, False), "pt2": (P, 15.2, 1, 4, False),
    "ndio": (N, 6.3, 3.2, 1, False), "bnb": (N, 1.68, 0.15, 1, True), "bnbp": (P, 12, 0.15, 4, False),
    "bib": (N, 0.42, 0.15, 1, False),
    "nsink": (N, 60.8, 3.2, 8, False), "nmin": (N, 44.1, 3.2, 6, False),
    "lim": (N, 35.52, 1, 8, False), "vin": (N, 19.3, 0.5, 4, True),  # lim: 8 fingers of 4.44 on the grid
    "vip": (P, 17, 0.5, 4, True), "vir": (P, 17, 0.5, 4, True),
}
# Mirror rows, bottom first: size of one row, row count, gate and drain nets. The tuning mirror's 344
# fingers are split in rows of 43, so that each row's drain and gate straps stay short.
MIRROR = [
    ("tune", (P, 86, 0.35, 43, False), 8, "td", "rail"),
    ("tdio", (P, 56, 0.35, 28, False), 1, "td", "td"),
]
START = {"ibp": (P, 0.84, 0.15, 1, False), "irp": (P, 1.68, 0.15, 1, False),
         "ibn": (N, 0.42, 0.15, 1, False), "irn": (N, 0.84, 0.15, 1, False)}
# Filter start-up. Each sense device has the fingers of the diode that it copies.
START_UP = {
    "nsense": (N, 6.3, 3.2, 1, False), "isense": (P, 12.6, 3.2, 2, False),
    "nload": (P, 0.42, 20, 1, False), "iweak": (P, 0.42, 20, 1, False), "nkick": (P, 2, 0.5, 1, False),
    "nsp": (P, 0.84, 0.15, 1, False), "isp": (P, 0.84, 0.15, 1, False),
    "iwdio": (N, 0.42, 4, 1, False), "iload": (N, 0.42, 4, 1, False), "ikick": (N, 0.42, 1, 1, False),
    "nsn": (N, 0.42, 0.15, 1, False), "isn": (N, 0.42, 0.15, 1, False),
}
DECODER_P = (P, 0.84, 0.15, 1, False)
DECODER_P3 = (P, 1.26, 0.15, 1, False)      # three in series
DECODER_N = (N, 0.42, 0.15, 1, False)
# res_high_po: width, length and the number of straight segments in series
RESISTORS = {"rdegp": (1, 17.5, 1), "rdegn": (1, 15.5, 1), "ren": (1, 59, 1),
             "rib": (0.35, 250, 9), "rnb": (0.35, 250, 9)}
CAPS = {"crail": 16, "cen": 5, "cib1": 20, "cib2": 20, "cnb1": 20, "cnb2": 20}  # cap_mim_m3_1, square side in um
# Bank units: MIM side and switch width (um), unit 1 first. Each switch is drawn as two fingers.
BANK = [(5.81, 4.22), (5.37, 3.61), (4.97, 3.09), (4.59, 2.64), (4.25, 2.25), (3.93, 1.93), (3.63, 1.65)]

# CURRENTS
# DC currents at ss_hot, band 7, vtune at the top of the window (1.25 V), from the osc deck of commit ffa201f
# with the ring's supplies, the tuning mirror's drains and the tuning diode probed (note "Ring layout: the
# compact core on the ring's new circuit"). A stage's share is a quarter of the rail current, and "other" is
# the supply current outside the rail (tuning diode, references, V-to-I, decoder and start control).
CURRENT = {"tune": 2.06e-3, "rail": 2.06e-3, "vdd": 2.39e-3, "vss": 2.38e-3, "td": 0.23e-3, "other": 0.33e-3}
CURRENT["stage"] = CURRENT["rail"] / 4
CURRENT["row"] = CURRENT["tune"] / MIRROR[0][2]
CURRENT["start-up"] = 0.1e-3                        # while stopped, the kicks at most; none while running

# METALS
# Sheet resistance at ss_hot: the kit's res_high corner (rm1 0.139, rm3 0.0533 ohm/sq at 30 C) raised by
# its tc1 (3.18e-3 and 3.42e-3 per K) to 105 C. Cut resistance likewise (rcvia 11.85, rcvia2 and rcvia3
# 6.62 ohm). The current limits are the kit's DCCURRENTDENSITY AVERAGE of each layer (sky130_fd_sc_hd
# technology LEF, Iavg_max at Tj = 90 C), and a wire may carry half of it, for the 105 C corner.
SHEET = {"met1": 0.172, "met2": 0.172, "met3": 0.067, "met4": 0.067}
LIMIT = {"met1": 2.8e-3, "met2": 2.8e-3, "met3": 6.8e-3, "met4": 6.8e-3}   # A per um of width
CUT = {"via1": (12.8, 0.29e-3), "via2": (7.8, 0.48e-3), "via3": (7.8, 0.48e-3)}  # ohm, A per cut
DROP = 0.010
WIRES = []

TRACK = 0.5                                         # channel track pitch
WIRE = 0.3                                          # channel track width
NODE = 0.14                                         # ring node track width
GAP = 0.4                                           # between devices in a row


def centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def drop(canvas, x, y_from, y_to, width=0.2, end="via1"):
    """A met2 run at x from a met1 shape (via1) to a met1 or met3 shape (end: via1 or via2)."""
    canvas.via("via1", x, y_from)
    canvas.via(end, x, y_to)
    canvas.wire("met2", [(x, y_from), (x, y_to)], width)


def pin_point(box, pin):
    """Where a drop leaves a device pin: a gate pad's centre, a bus's outer strip."""
    if pin in ("g", "g2"):
        return centre(box)
    if pin == "s":
        return box.left + 0.13, (box.bottom + box.top) / 2
    return box.right - 0.13, (box.bottom + box.top) / 2


# SUPPLY WIRES
def supply(canvas, name, metal, points, width, current, share=1.0, draw=True):
    """A supply or tuning wire with its DC current. The drop is worked from the sheet resistance over the
    whole path; share < 1 is for a wire that collects its current evenly along its length (a tie or strap fed
    from one end), whose drop is half that of the full current at the far end."""
    length = sum(abs(x2 - x1) + abs(y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
    drop_v = current * share * SHEET[metal] * length / width
    limit = LIMIT[metal] * width / 2
    if drop_v >= DROP or current > limit:
        raise ValueError(f"{name}: {current * 1e3:.2f} mA on {width} um of {metal} over {length:.1f} um drops "
                         f"{drop_v * 1e3:.1f} mV, limit {limit * 1e3:.2f} mA")
    # flush at both ends of the path, squared at its corners
    last = len(points) - 2 if draw else -1
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:] if draw else [])):
        grow_start = 0.0 if index == 0 else width / 2
        grow_end = 0.0 if index == last else width / 2
        if abs(x1 - x2) < 1e-6:
            low, high = (y1 - grow_start, y2 + grow_end) if y2 >= y1 else (y2 - grow_end, y1 + grow_start)
            canvas.box(metal, x1 - width / 2, low, x1 + width / 2, high)
        else:
            low, high = (x1 - grow_start, x2 + grow_end) if x2 >= x1 else (x2 - grow_end, x1 + grow_start)
            canvas.box(metal, low, y1 - width / 2, high, y1 + width / 2)
    WIRES.append((name, metal, width, length, current, drop_v, limit))
    return drop_v


def cuts(canvas, name, kind, box, current):
    """A via array carrying a DC current, checked as a supply wire."""
    count = canvas.array(kind, box)
    resistance, limit = CUT[kind]
    drop_v = current * resistance / count
    if drop_v >= DROP or current > limit * count / 2:
        raise ValueError(f"{name}: {count} {kind} cuts for {current * 1e3:.2f} mA drop {drop_v * 1e3:.1f} mV")
    WIRES.append((name, kind, count, 0.0, current, drop_v, limit * count / 2))
    return drop_v


# DEVICE ROWS
def block(layout, name, n_row, p_row, nets, wiring, n_supply="vss", p_supply="vdd", aligned=False, stagger=None,
          n_offset=0.0, raised=False):
    """nfets below a channel of met1 tracks and pfets above it, drains and gates facing the channel. Rows are
    lists of (instance, (kind, width, length, fingers, lvt)); wiring gives each instance's d, g and s nets.
    A terminal on its row's supply goes to the row's tie, every other one drops on met2 to its track. raised
    puts every nfet's drain bus at the channel, so that a short device's drops stay short."""
    canvas = Canvas(layout, name)
    made, cells = {}, {}
    for instance, size in n_row + p_row:
        kind, width, length, fingers, lvt = size
        strap = fingers >= 6 and wiring[instance]["s"] == (n_supply if kind == "n" else p_supply)
        if (size, strap) not in made:
            made[(size, strap)] = mos(layout, f"{name}_{kind}{len(made)}", kind, width, length, fingers, lvt, strap)
        cells[instance] = made[(size, strap)]

    places = {}
    if stagger is not None:
        # one pitch for both rows, the pfets shifted so that their drops fall between those of the nfets
        width = max(cells[instance].size[2] for instance, _ in n_row + p_row)
        pitch = 0.6 + width + GAP + 0.6 + 1.2
        for row, shift in ((n_row, 0.0), (p_row, stagger)):
            for index, (instance, size) in enumerate(row):
                places[instance] = 0.6 + index * pitch + shift
        right = max(places[instance] + cells[instance].size[2] for instance, size in n_row + p_row) + 0.6
    elif aligned:
        x = 0.0
        for (n_name, n_size), (p_name, p_size) in zip(n_row, p_row):
            width = max(cells[n_name].size[2], cells[p_name].size[2])
            places[n_name] = places[p_name] = x + 0.6
            x += 0.6 + width + GAP + 0.6
        right = x - GAP
    else:
        right = 0.0
        for row, start in ((n_row, n_offset), (p_row, 0.0)):
            x = start
            for instance, size in row:
                places[instance] = x + 0.6
                x += 0.6 + cells[instance].size[2] + GAP + 0.6
            right = max(right, x - GAP)
    n_top = max([cells[instance].size[3] for instance, _ in n_row] or [0])
    p_depth = max([cells[instance].size[3] for instance, _ in p_row] or [0])

    channel_low = n_top + 0.35
    tracks = {net: channel_low + TRACK / 2 + index * TRACK for index, net in enumerate(nets)}
    channel_high = channel_low + len(nets) * TRACK
    p_base = channel_high + 0.35 + p_depth

    devices = {}
    for instance, size in n_row:
        devices[instance] = canvas.place(cells[instance], places[instance], n_top - cells[instance].size[3] if raised else 0)
    for instance, size in p_row:
        devices[instance] = canvas.place(cells[instance], places[instance], p_base, mirror=True)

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
        row_supply = n_supply if row == "n" else p_supply
        if "g2" in devices[instance]:
            pins = {**pins, "g2": pins["g"]}
        for pin, net in pins.items():
            box = devices[instance][pin][1]
            if pin == "s" and net == row_supply:
                if row == "n":
                    canvas.box("met1", box.left, ties["n"].top - 0.05, box.right, box.bottom + 0.05)
                else:
                    canvas.box("met1", box.left, box.top - 0.05, box.right, ties["p"].bottom + 0.05)
                continue
            x, y = pin_point(box, pin)
            end = centre(ties[row])[1] if net == row_supply else tracks[net]
            drop(canvas, x, y, end)
            runs.append((x, min(y, end), max(y, end), net))

    check_drops(name, runs)
    # two drops of one net that land side by side on their track are joined there
    bridge(canvas, runs, tracks, dict.fromkeys(nets, "met1"))

    canvas.tracks = tracks
    canvas.devices = devices
    canvas.size = (-0.8, -1.7 if n_row else channel_low - 0.5, right + 0.8, p_base + 1.9 if p_row else channel_high + 0.5)
    return canvas


def check_drops(name, runs, pad=0.32):
    """met2 drops of different nets must not meet (lines 0.2 wide, pads as given, spacing 0.14)."""
    for index, (x1, low1, high1, net1) in enumerate(runs):
        for x2, low2, high2, net2 in runs[index + 1:]:
            if net1 == net2:
                continue
            dx = abs(x1 - x2)
            lines = dx < 0.34 and low1 < high2 + 0.3 and low2 < high1 + 0.3
            near, reach = pad / 2 + 0.24, pad / 2 + 0.14
            pads = dx < near and any(low2 - reach < y < high2 + reach for y in (low1, high1))
            pads = pads or (dx < near and any(low1 - reach < y < high1 + reach for y in (low2, high2)))
            corners = dx < pad + 0.14 and any(abs(y1 - y2) < pad + 0.14 for y1 in (low1, high1) for y2 in (low2, high2))
            if lines or pads or corners:
                raise ValueError(f"{name}: drops of {net1} and {net2} meet near x = {x1:.3f}")


def bridge(canvas, runs, tracks, metals):
    """Join the track ends of two drops of one net that lie too close for their pads to stand apart."""
    for index, (x1, low1, high1, net1) in enumerate(runs):
        for x2, low2, high2, net2 in runs[index + 1:]:
            if net1 == net2 and 0 < abs(x1 - x2) < 0.7:
                for y in {low1, high1} & {low2, high2} & {tracks.get(net1)}:
                    for metal in ("met2", metals[net1]):
                        half = {"met1": 0.16, "met2": 0.185, "met3": 0.25}[metal]
                        canvas.box(metal, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def pin_drop(canvas, box, pin, end, runs, net, metal="met1"):
    """Drop from a device pin (met1 box) on met2 to a track on metal at the height end."""
    x, y = pin_point(box, pin)
    drop(canvas, x, y, end, end="via1" if metal == "met1" else "via2")
    runs.append((x, min(y, end), max(y, end), net))


def gate_to_source(canvas, pins):
    """A gate tied to the device's own source, on met1 beside the device."""
    pad, source = pins["g"][1], pins["s"][1]
    canvas.box("met1", pad.left, min(pad.bottom, source.bottom), pad.right, max(pad.top, source.top))
    canvas.box("met1", pad.left, source.bottom, source.left + 0.1, source.top)


# STAGE
# Groups west to east: the outer pfet (switch), the inner pfets, the inner nfets and the outer nfet. The
# switches sit outside the inverters they feed, with their drain bus facing the inverters' source bus, so ph,
# phl, nl and nll are short met1 sheets and the channel holds only the ring nodes and the hold gates.
STAGE_GROUPS = [
    ("psl", ("lpb", "lpa"), ("lnb", "lna"), "nsl"),
    (None, ("hpa", "hpb"), ("hna", "hnb"), None),
    ("ps", ("pma", "pmb"), ("nma", "nmb"), "ns"),
]
STAGE_WIRING = {  # drain, gate, source
    "lnb": ("yb", "ya", "nll"), "lna": ("ya", "yb", "nll"), "nsl": ("nll", "run", "vss"),
    "hna": ("ya", "hold_a", "vss"), "hnb": ("yb", "vss", "vss"),
    "nma": ("ya", "xa", "nl"), "nmb": ("yb", "xb", "nl"), "ns": ("nl", "run", "vss"),
    "lpb": ("yb", "ya", "phl"), "lpa": ("ya", "yb", "phl"), "psl": ("phl", "run_b", "rail"),
    "hpa": ("ya", "rail", "rail"), "hpb": ("yb", "hold_b", "rail"),
    "pma": ("ya", "xa", "ph"), "pmb": ("yb", "xb", "ph"), "ps": ("ph", "run_b", "rail"),
}
STAGE_KIND = {"lnb": "ln", "lna": "ln", "nsl": "nsl", "hna": "hn", "hnb": "hn", "nma": "nm", "nmb": "nm", "ns": "ns",
              "lpb": "lp", "lpa": "lp", "psl": "psl", "hpa": "hp", "hpb": "hp", "pma": "pm", "pmb": "pm", "ps": "ps"}
# Channel tracks, bottom first, with the pitch from the track below and the metal. The ring nodes run on narrow
# met1, each between static tracks, and complements lie apart.
CHANNEL = [("xa", 0.0, "met1"), ("ya", 1.0, "met1"), ("hold_a", 0.8, "met1"), ("hold_b", 0.6, "met1"),
           ("yb", 0.8, "met1"), ("xb", 1.0, "met1")]
METAL = {net: metal for net, _, metal in CHANNEL}
STAGE_RISERS = ["hold_b", "hold_a", "run_b", "run"]  # west of the node via stacks, east first, to the north edge
RISER_PITCH = 0.6
RISER_START = -2.6                                   # the node via stacks lie between it and the devices
WEST = RISER_START - RISER_PITCH * len(STAGE_RISERS) - 1.8  # stage's west edge, past the vss riser


def stage(layout):
    """One ring stage. Pins: node and input tracks (met1), control risers (met2), rail and vss (met3)."""
    canvas = Canvas(layout, "ring_stage")
    cells = {}

    def cell(instance):
        key = STAGE_KIND[instance]
        if key not in cells:
            kind, width, length, fingers, lvt = STAGE[key]
            cells[key] = mos(layout, f"ring_stage_{key}", kind, width, length, fingers, lvt, strap=fingers >= 6)
        return cells[key]

    def extent(instance):
        return cell(instance).size[2] + 0.6

    # columns
    places, x = {}, 0.0
    for outer_p, inner_p, inner_n, outer_n in STAGE_GROUPS:
        outers = [name for name in (outer_p, outer_n) if name]
        width = max([extent(name) for name in outers] +
                    [sum(extent(name) for name in row) + 1.0 * (len(row) - 1) for row in (inner_p, inner_n)])
        for name in outers:
            places[name] = x + 0.6
        for row in (inner_p, inner_n):
            places[row[0]] = x + 0.6
            places[row[-1]] = x + width - cell(row[-1]).size[2]
        x += width + 1.0
    right = x - 1.0

    # rows
    outer_n = [group[3] for group in STAGE_GROUPS if group[3]]
    outer_p = [group[0] for group in STAGE_GROUPS if group[0]]
    inner_n = [name for group in STAGE_GROUPS for name in group[2]]
    inner_p = [name for group in STAGE_GROUPS for name in group[1]]
    y_outer_n = -0.85 - max(cell(name).size[3] for name in outer_n)
    channel_low = max(cell(name).size[3] for name in inner_n) + 0.35
    tracks, y = {}, channel_low + 0.25
    for net, pitch, _ in CHANNEL:
        y += pitch
        tracks[net] = y
    channel_high = y + 0.25
    p_base = channel_high + 0.35 + max(cell(name).size[3] for name in inner_p)
    y_outer_p = p_base + 0.85 + max(cell(name).size[3] for name in outer_p)

    # the inner rows line up their drain buses along the channel, so a short device sits nearer to it
    n_top = channel_low - 0.35
    p_low = channel_high + 0.35
    flipped = {row[0] for group in STAGE_GROUPS if group[0] for row in group[1:3]}
    devices = {}
    for row, y0, mirror in ((inner_n, None, False), (outer_n, y_outer_n, False), (inner_p, None, True),
                            (outer_p, y_outer_p, True)):
        for name in row:
            if y0 is not None:
                y = y0
            elif mirror:
                y = p_low + cell(name).size[3]
            else:
                y = n_top - cell(name).size[3]
            if name in flipped:
                # turned end for end, so that the pair's gate pads meet in the middle of the group
                x = places[name] - 0.6 + cell(name).size[2]
                devices[name] = canvas.place(cell(name), x, y, rotation=180, mirror=not mirror)
            else:
                devices[name] = canvas.place(cell(name), places[name], y, mirror=mirror)

    # ties; each is widened up to the source bus it serves, because it carries the stage's current
    vss_tie = tap_strip(canvas, "p", -0.4, y_outer_n - 1.55, right + 0.4, y_outer_n - 1.14)
    vss_tie = canvas.box("met1", WEST, vss_tie.bottom, right + 0.4, y_outer_n - 0.55)
    rail_tie = tap_strip(canvas, "n", -0.4, y_outer_p + 1.14, right + 0.4, y_outer_p + 1.55)
    rail_tie = canvas.box("met1", WEST, y_outer_p + 0.55, right + 0.4, rail_tie.top)
    deepest = max(cell(name).size[3] - 1.0 for name in inner_p)
    canvas.box("nwell", -0.8, p_base - deepest - 0.18, right + 0.8, y_outer_p + 1.9)
    # 0.52 mA spread along 27 um of 0.94 um met1 (4.87 ohm): 1.25 mV, limit 1.32 mA
    supply(canvas, "stage vss tie", "met1", [(WEST, centre(vss_tie)[1]), (right, centre(vss_tie)[1])],
           vss_tie.height(), CURRENT["stage"], share=0.5)
    # 0.52 mA spread along 27 um of 0.94 um met1 (4.87 ohm): 1.25 mV, limit 1.32 mA
    supply(canvas, "stage rail tie", "met1", [(WEST, centre(rail_tie)[1]), (right, centre(rail_tie)[1])],
           rail_tie.height(), CURRENT["stage"], share=0.5)

    # switch to inverter sheets (ph, phl, nl, nll)
    # Each sheet is as wide as its group and 0.9 um long: at most the stage's 0.52 mA across 5.3 um of met1
    # (0.03 ohm), 0.02 mV; limit 7.4 mA.
    for outer, inner in [(group[3], group[2]) for group in STAGE_GROUPS if group[3]]:
        drain = devices[outer]["d"][1]
        sources = [devices[name]["s"][1] for name in inner]
        canvas.box("met1", min([drain.left] + [box.left for box in sources]), drain.bottom,
                   max([drain.right] + [box.right for box in sources]), max(box.top for box in sources))
    for outer, inner in [(group[0], group[1]) for group in STAGE_GROUPS if group[0]]:
        drain = devices[outer]["d"][1]
        sources = [devices[name]["s"][1] for name in inner]
        canvas.box("met1", min([drain.left] + [box.left for box in sources]), min(box.bottom for box in sources),
                   max([drain.right] + [box.right for box in sources]), drain.top)

    # sources on a supply go straight to their tie; a gate on a supply goes to its own source
    runs = []
    for name, (drain_net, gate_net, source_net) in STAGE_WIRING.items():
        pins = devices[name]
        if source_net in ("vss", "rail"):
            box = pins["s"][1]
            if source_net == "vss":
                canvas.box("met1", box.left, vss_tie.top - 0.05, box.right, box.bottom + 0.05)
            else:
                canvas.box("met1", box.left, box.top - 0.05, box.right, rail_tie.bottom + 0.05)
        if gate_net == source_net:
            gate_to_source(canvas, pins)
        if name in inner_n + inner_p:
            pin_drop(canvas, pins["d"][1], "d", tracks[drain_net], runs, drain_net, METAL[drain_net])
            if gate_net != source_net:
                pin_drop(canvas, pins["g"][1], "g", tracks[gate_net], runs, gate_net, METAL[gate_net])
    check_drops("ring_stage", runs, pad=0.37)
    bridge(canvas, runs, tracks, METAL)
    canvas.runs = runs

    # channel tracks
    for net, y in tracks.items():
        xs = [x for x, low, high, run_net in runs if run_net == net]
        width = NODE if METAL[net] == "met1" else 0.3
        canvas.pins[net] = (METAL[net], canvas.box(METAL[net], min(xs) - 0.25, y - width / 2, max(xs) + 0.25, y + width / 2))

    # switch gates: each row's gate straps joined, then on met1 to the risers
    risers = {net: RISER_START - RISER_PITCH * index for index, net in enumerate(STAGE_RISERS)}
    for row, net in ((outer_n, "run"), (outer_p, "run_b")):
        straps = [devices[name]["strap"][1] for name in row]
        y = centre(straps[0])[1]
        canvas.wire("met2", [(min(box.left for box in straps), y), (max(box.right for box in straps), y)], 0.3)
        pad = devices[row[0]]["g"][1]
        canvas.box("met1", risers[net] - 0.2, pad.bottom, pad.right, pad.top)
        canvas.via("via1", risers[net], y)
    for net in ("hold_a", "hold_b"):
        box = canvas.pins[net][1]
        canvas.box("met1", risers[net] - 0.2, box.bottom, box.left + 0.5, box.top)
        canvas.via("via1", risers[net], tracks[net])
    north = y_outer_p + 1.9
    starts = {"run": centre(devices[outer_n[0]]["g"][1])[1], "run_b": centre(devices[outer_p[0]]["g"][1])[1],
              "hold_a": tracks["hold_a"], "hold_b": tracks["hold_b"]}
    for net, x in risers.items():
        canvas.wire("met2", [(x, starts[net]), (x, north)], 0.2)
        canvas.pins[net] = ("met2", db.DBox(x - 0.1, north - 0.3, x + 0.1, north))

    # supplies up to met3 through via arrays
    x_vss = WEST + 0.2
    for net, tie, west in (("vss", vss_tie, x_vss), ("rail", rail_tie, 0.5)):
        area = db.DBox(west, tie.bottom + 0.1, west + 1.4, tie.top - 0.1)
        # each tie: 0.52 mA on 8 via1 cuts (1.60 ohm): 0.82 mV, limit 1.16 mA
        cuts(canvas, f"stage {net} via1", "via1", area, CURRENT["stage"])
        # the rail tie, the fewer: 0.52 mA on 6 via2 cuts (1.30 ohm): 0.67 mV, limit 1.44 mA
        cuts(canvas, f"stage {net} via2", "via2", area, CURRENT["stage"])
    # 0.52 mA over 29 um of 1.4 um met3 (1.37 ohm): 0.71 mV, limit 4.76 mA
    supply(canvas, "stage vss riser", "met3", [(x_vss + 0.7, centre(vss_tie)[1]), (x_vss + 0.7, north)], 1.4,
           CURRENT["stage"])
    canvas.pins["vss"] = ("met3", db.DBox(x_vss, north - 1.4, x_vss + 1.4, north))
    canvas.pins["rail"] = ("met3", db.DBox(0.5, rail_tie.bottom, 1.9, rail_tie.top))

    canvas.tracks = tracks
    canvas.size = (WEST, y_outer_n - 1.7, right + 0.8, north)
    return canvas


# BANK
# A node's seven units in two rows that face each other across the met4 bar of their top plates. Each MIM
# is contacted by a pair of via3 at its edge next to the bar and joined to it by a short stub, so no met4
# lies over a capm, where Magic counts it as node wiring to the bottom plate.
BANK_ROWS = [(1, 2, 3), (4, 5, 6, 7)]


def bank_row(layout, name, units):
    """Switches above a substrate tie, their gate pads dropping to one met1 track each below the tie, and the
    MIMs above them, tops aligned. Pins: s<unit> tracks, vss, t<unit> (stub ends at the top edge)."""
    canvas = Canvas(layout, name)
    switches = {unit: mos(layout, f"bank_m{unit}", "n", BANK[unit - 1][1], 0.15, 2) for unit in units}
    y_switch = 1.55
    tallest = max(BANK[unit - 1][0] for unit in units)
    capm_top = y_switch + max(cell.size[3] for cell in switches.values()) + 0.45 + tallest
    tracks = {unit: -0.6 - index * TRACK for index, unit in enumerate(units)}
    x = 0.8
    for unit in units:
        side = BANK[unit - 1][0]
        capm_x, capm_y = x + 0.14, capm_top - side
        cap = canvas.place(mim(layout, f"bank_c{unit}", side, side, bottom_side="left", edge=True), capm_x + side,
                           capm_top, rotation=180)
        plate_x = capm_x + side + 0.49
        switch = canvas.place(switches[unit], plate_x - 0.585, y_switch)
        drain = switch["d"][1]
        canvas.via("via1", plate_x, centre(drain)[1])
        canvas.wire("met2", [(plate_x, centre(drain)[1]), (plate_x, capm_y + 0.3)], 0.2)
        canvas.via("via2", plate_x, capm_y + 0.3)
        source = switch["s"][1]
        canvas.box("met1", source.left, 0.3, source.right, source.bottom + 0.05)
        pad_x, pad_y = centre(switch["g"][1])
        drop(canvas, pad_x, pad_y, tracks[unit])
        canvas.pins[f"s{unit}"] = ("met1", canvas.box("met1", -1.0, tracks[unit] - WIRE / 2, pad_x + 0.2,
                                                      tracks[unit] + WIRE / 2))
        pad = cap["top"][1]
        canvas.pins[f"t{unit}"] = ("met4", canvas.box("met4", pad.left, pad.bottom, pad.right, capm_top + 0.75))
        x = plate_x + 0.25 + 1.4
    right = x - 1.4 + 0.4
    canvas.pins["vss"] = ("met1", tap_strip(canvas, "p", -1.0, 0, right, 0.41))
    canvas.size = (-1.0, tracks[units[-1]] - 0.3, right, capm_top + 0.75)
    return canvas


def bank(layout):
    """Row A below the bar, row B turned over above it. Pins: s<unit> (row A's at the bottom, row B's at the
    top), vss_a, vss_b, top (the bar)."""
    canvas = Canvas(layout, "ring_bank")
    rows = [bank_row(layout, f"ring_bank_{index}", units) for index, units in enumerate(BANK_ROWS)]
    pins_a = canvas.place(rows[0], 0, 0)
    bar_low = rows[0].size[3]
    bar_high = bar_low + 0.3
    pins_b = canvas.place(rows[1], 0, bar_high + rows[1].size[3], mirror=True)
    right = max(row.size[2] for row in rows)
    stubs = [pins[f"t{unit}"][1] for pins, units in ((pins_a, BANK_ROWS[0]), (pins_b, BANK_ROWS[1])) for unit in units]
    canvas.pins["top"] = ("met4", canvas.box("met4", min(box.left for box in stubs), bar_low, right + 0.5, bar_high))
    for pins, units in ((pins_a, BANK_ROWS[0]), (pins_b, BANK_ROWS[1])):
        for unit in units:
            canvas.pins[f"s{unit}"] = pins[f"s{unit}"]
    canvas.pins["vss_a"], canvas.pins["vss_b"] = pins_a["vss"], pins_b["vss"]
    canvas.size = (-1.0, rows[0].size[1], right + 0.5, bar_high + rows[1].size[3] - rows[1].size[1])
    return canvas


# TILE
def tile(layout):
    """A stage with the banks of its two outputs. The stage sits at the east end with its node tracks rising
    to met4 at the east edge; the banks lie west of it, mirrored about the middle of the node tracks with
    their capacitors facing, and their switch lines leave by the west edge. The input tracks reach the
    landings of the previous tile's outputs (landings). Pins in the stage's coordinates; the inner corner is
    at size[2], size[1]."""
    canvas = Canvas(layout, "ring_tile")
    part = stage(layout)
    pins = canvas.place(part, 0, 0)
    tracks = part.tracks
    left, bottom, right, top = part.size
    middle = (tracks["ya"] + tracks["yb"]) / 2

    # banks: yb's above, ya's below, each reached by its own via stack and met4 riser of equal length
    bank_cell = bank(layout)
    stack_a, stack_b = -0.6, -1.6
    bank_x = left - 1.6 - bank_cell.size[2]
    upper = canvas.place(bank_cell, bank_x, middle + 1.5 - bank_cell.size[1])
    lower = canvas.place(bank_cell, bank_x, middle - 1.5 + bank_cell.size[1], mirror=True)
    west = bank_x + bank_cell.size[0] - 0.6
    east = right + 1.0

    for unit in range(1, len(BANK) + 1):
        for pins_, end in ((upper, "n"), (lower, "s")):
            box = pins_[f"s{unit}"][1]
            canvas.pins[f"s{unit}{end}"] = ("met1", canvas.box("met1", west, box.bottom, box.right, box.top))
    for pins_, end in ((upper, "n"), (lower, "s")):
        for row in "ab":
            box = pins_[f"vss_{row}"][1]
            canvas.pins[f"vss{row}{end}"] = ("met1", canvas.box("met1", west, box.bottom, box.left + 0.5, box.top))

    # node tracks west to the bank stacks, east up to met4 at the edge
    out = right + 0.5
    for net in ("ya", "yb"):
        box = pins[net][1]
        canvas.box(METAL[net], stack_b - 0.25, box.bottom, out + 0.1, box.top)
        canvas.stack(out, tracks[net], METAL[net], "met4")
        canvas.pins[net] = ("met4", canvas.box("met4", out - 0.25, tracks[net] - 0.15, east, tracks[net] + 0.15))
    for net, stack, bar in (("yb", stack_a, upper["top"][1]), ("ya", stack_b, lower["top"][1])):
        y = tracks[net]
        canvas.stack(stack, y, METAL[net], "met4")
        canvas.box("met4", bar.left, bar.bottom, stack + 0.25, bar.top)
        canvas.wire("met4", [(stack, y), (stack, centre(bar)[1])], 0.3)

    # inputs: the previous tile's outputs come in on met4 from the south edge, straight across the gap, and
    # land on the input tracks where their heights meet them (xa and xb each take either output)
    # land on both tracks, clear of the drops that cross them, as near the output's own height as the drops
    # allow; the link jogs by the difference
    south = bottom - 0.6
    blocked = [x for x, low, high, net in part.runs
               if net not in ("xa", "xb") and any(low - 0.3 < tracks[input_] < high + 0.3 for input_ in ("xa", "xb"))]
    landings = {}
    for net in ("ya", "yb"):
        natural = east + south - tracks[net]
        candidates = [natural + 0.05 * step for step in range(-30, 31)]
        landings[net] = min((x for x in candidates if all(abs(x - other) >= 0.45 for other in blocked)),
                            key=lambda x: abs(x - natural))
    # xa runs on to the west, because it carries about 0.45 fF less than xb and would leave its nodes low
    for net, reach in (("xa", XA_STUB), ("xb", 0.0)):
        box = pins[net][1]
        canvas.pins[net] = (METAL[net], canvas.box(METAL[net], min(landings.values()) - 0.25 - reach, box.bottom,
                                                   max(box.right, max(landings.values()) + 0.25), box.top))
    canvas.landings = landings
    canvas.tracks = tracks

    for net in ("run", "run_b", "hold_a", "hold_b", "rail", "vss"):
        canvas.pins[net] = pins[net]
    height = bank_cell.size[3] - bank_cell.size[1]
    canvas.size = (west, south, east, max(top, middle + 1.5 + height))
    canvas.reach = middle - 1.5 - height   # the lower bank reaches below the south edge, far from the corner
    return canvas


# CORE
GAP_HALF = 1.5
XA_STUB = 2.5                                       # xa track reach west of the landings
# Loops around the four tiles, innermost first: net, width, metal. The rail loop is fed from the mirror at
# the south and the vss loop carries the return to the vss pin beside it; each side carries at most half
# of its current.
LOOPS = [("rail", 4.0, "met4"), ("vss", 4.0, "met3"), ("vdd", 0.8, "met3")] + \
    [(f"s{unit}", 0.5, "met3") for unit in range(1, 8)]
PHASES = [("o0", "o180"), ("o45", "o225"), ("o90", "o270"), ("o135", "o315")]


def link(layout, name, part, crossed):
    """One tile's outputs on met4 straight across the gap into the next tile, each down to the input track
    it meets there (crossed: ya to xb and yb to xa). Drawn in the frame of the first tile pair, where the
    outputs run east at their own heights and the next tile's input tracks run north; a jog in the gap moves
    each line to its landing. Both lines run on to the far input track, so that every node carries the same
    met4 whichever track it lands on. On met4 the lines sit far above the next tile's switch and inverter
    rows, and each node carries 0.3 fF less than on met3."""
    canvas = Canvas(layout, name)
    west, south, east, north = part.size
    dy = GAP_HALF - south
    far = max(part.tracks["xa"], part.tracks["xb"]) + dy
    routes = [("ya", "xb"), ("yb", "xa")] if crossed else [("ya", "xa"), ("yb", "xb")]
    for output, target in routes:
        y = part.tracks[output] + dy
        landing = GAP_HALF + east - part.landings[output]
        canvas.wire("met4", [(-GAP_HALF, y), (-0.6, y), (-0.6, landing), (far, landing)], 0.3)
        canvas.stack(part.tracks[target] + dy, landing, METAL[target], "met4")
    return canvas


def core(layout, top):
    """Four tiles turned by quarter turns about the centre, so that every node sees the same wiring, and
    the supply and switch-line loops around them."""
    part = tile(layout)
    west, south, east, north = part.size
    width, height = east - west, north - min(south, part.reach)
    base = db.DCplxTrans(1, 0, False, -GAP_HALF - east, GAP_HALF - south)
    frames = [db.DCplxTrans(1, -90 * k, False, 0, 0) * base for k in range(4)]
    turns = [db.DCplxTrans(1, -90 * k, False, 0, 0) for k in range(4)]
    pins = []
    for frame in frames:
        top.cell.insert(db.DCellInstArray(part.cell.cell_index(), frame))
        pins.append({net: (metal, frame * box) for net, (metal, box) in part.pins.items()})

    # links between the tiles
    crossed = link(layout, "ring_link_crossed", part, True)
    straight = link(layout, "ring_link_straight", part, False)
    for k in range(4):
        top.cell.insert(db.DCellInstArray((crossed if k < 3 else straight).cell.cell_index(), turns[k]))
        for net, name in zip(("ya", "yb"), PHASES[k]):
            x, y = centre(pins[0][net][1])
            top.label("met4", name, *centre(turns[k] * db.DBox(-GAP_HALF, y - 0.1, -GAP_HALF + 0.4, y + 0.1)))

    # loops
    reach = GAP_HALF + max(width, height) + 2.0
    loops, metals = {}, {}
    for net, wide, metal in LOOPS:
        half = reach + wide / 2
        corners = [(-half, -half), (half, -half), (half, half), (-half, half), (-half, -half)]
        top.wire(metal, corners, wide)
        if net in ("rail", "vss"):
            for side in range(4):
                # Each side carries at most half of the current. vss, the larger: 1.19 mA over 138 um of 4 um
                # met3 (2.30 ohm): 2.74 mV, limit 13.60 mA; rail 1.03 mA on met4: 2.21 mV
                supply(top, f"{net} loop", metal, corners[side:side + 2], wide, CURRENT[net] / 2, draw=False)
        loops[net], metals[net] = half, metal
        reach += wide + 0.6
    top.loops, top.reach, top.metals = loops, reach, metals

    # spokes from every tile to the loops, drawn for the first tile and turned
    spokes = Canvas(layout, "ring_spokes")
    box = pins[0]["rail"][1]
    x, y = centre(box)
    # 0.52 mA on 6 via3 cuts (1.30 ohm): 0.67 mV, limit 1.44 mA
    cuts(spokes, "tile rail via3", "via3", box, CURRENT["stage"])
    # 0.52 mA over 34 um of 1.4 um met4 (1.63 ohm): 0.84 mV, limit 4.76 mA
    supply(spokes, "tile rail spoke", "met4", [(x, box.bottom), (x, loops["rail"])], 1.4,
           CURRENT["stage"])
    box = pins[0]["vss"][1]
    x = centre(box)[0]
    # 0.52 mA over 39 um of 1.4 um met3 (1.85 ohm): 0.95 mV, limit 4.76 mA
    supply(spokes, "tile vss spoke", "met3", [(x, box.bottom), (x, loops["vss"])], 1.4,
           CURRENT["stage"])
    for net in [f"s{unit}{end}" for unit in range(1, 8) for end in "ns"] + [f"vss{row}{end}" for row in "ab" for end in "ns"]:
        loop = net[:-2] if net.startswith("vss") else net[:-1]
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
            start, end = turns[k] * db.DPoint(x, box.bottom), turns[k] * db.DPoint(x, loops[loop])
            top.wire("met2", [(start.x, start.y), (end.x, end.y)], 0.2)
            top.stack(end.x, end.y, "met2", metals[loop])
    return pins


# PERIPHERY
def tuning(layout):
    n_row = [(name, TUNE[name]) for name in ("ndio", "bnb", "bib", "nsink")]
    # xbnbp closes the pfet row, east of every ibf drop, and its gate drops only to run, the top track.
    # Magic lists it with nbf as drain, as the schematic does. With nb as drain the operating point of the
    # switch box reset deck at ff_cold needs true gmin stepping, so check the order after moving it.
    p_row = [(name, TUNE[name]) for name in ("bias", "nref", "pt1", "pt2", "bnbp")]
    wiring = {
        "bias": {"d": "ib_ring", "g": "ib_ring", "s": "vdd"}, "bib": {"d": "ibf", "g": "run_b", "s": "ib_ring"},
        "nref": {"d": "nb", "g": "ibf", "s": "vdd"},
        "pt1": {"d": "sp1", "g": "ibf", "s": "vdd"}, "pt2": {"d": "sp2", "g": "ibf", "s": "vdd"},
        "ndio": {"d": "nb", "g": "nb", "s": "vss"}, "bnb": {"d": "nbf", "g": "run_b", "s": "nb"},
        "bnbp": {"d": "nbf", "g": "run", "s": "nb"},
        "nsink": {"d": "td", "g": "nbf", "s": "vss"},
    }
    return block(layout, "ring_tuning", n_row, p_row, TUNING_NETS, wiring, raised=True)


def sinks(layout):
    n_row = [(name, TUNE[name]) for name in ("nmin", "lim", "vin")]
    wiring = {"nmin": {"d": "td", "g": "nbf", "s": "vss"}, "lim": {"d": "vtl", "g": "nbf", "s": "vss"},
              "vin": {"d": "td", "g": "vtune", "s": "vsn"}}
    return block(layout, "ring_sinks", n_row, [], SINK_NETS, wiring)


SINK_NETS = ["vtl", "vsn", "vtune", "nbf", "td"]
# Tracks bottom first, columns west first. run and run_b swing rail to rail when the ring starts, so they lie at
# the top of the references' channel and at the east end of the columns, with sp1 and sp2 between them and ibf.
TUNING_NETS = ["nb", "nbf", "td", "ibf", "ib_ring", "sp1", "sp2", "run_b", "run"]
COLUMNS = ["vtune", "nb", "nbf", "vsn", "vtl", "ib_ring", "ibf", "sp1", "sp2", "run", "run_b"]
COLUMN_PITCH = 0.7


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


# FILTER START-UP
# The sense devices are as tall as their diodes, so they have a block of their own beside the others.
# Channel tracks, bottom first. ib_weak and run move when the ring starts, so they lie at the channel's edges,
# two static tracks away from ibf and nbf.
# Each filtered gate also lies apart from its own sense node, which it would pull against the sense device
# while it is kicked, so that the kick would stop late.
START_UP_NETS = ["ib_weak", "nb_sense", "nb_kick_b", "ibf", "nbf", "ib_kick", "ib_sense", "run"]
SENSE_NETS = ["nb_sense", "ib_sense", "nbf", "ibf"]


def start_up(layout):
    n_row = [(name, START_UP[name]) for name in ("iwdio", "iload", "ikick", "nsn", "isn")]
    p_row = [(name, START_UP[name]) for name in ("nkick", "nsp", "isp", "nload", "iweak")]
    wiring = {
        "nkick": {"d": "nbf", "g": "nb_kick_b", "s": "vdd"}, "nsp": {"d": "nb_kick_b", "g": "nb_sense", "s": "vdd"},
        "isp": {"d": "ib_kick", "g": "ib_sense", "s": "vdd"}, "nload": {"d": "nb_sense", "g": "run", "s": "vdd"},
        "iweak": {"d": "ib_weak", "g": "run", "s": "vdd"},
        "ikick": {"d": "ibf", "g": "ib_kick", "s": "vss"}, "nsn": {"d": "nb_kick_b", "g": "nb_sense", "s": "vss"},
        "isn": {"d": "ib_kick", "g": "ib_sense", "s": "vss"}, "iwdio": {"d": "ib_weak", "g": "ib_weak", "s": "vss"},
        "iload": {"d": "ib_sense", "g": "ib_weak", "s": "vss"},
    }
    return block(layout, "ring_start_up", n_row, p_row, START_UP_NETS, wiring)


def sense(layout):
    wiring = {"nsense": {"d": "nb_sense", "g": "nbf", "s": "vss"}, "isense": {"d": "ib_sense", "g": "ibf", "s": "vdd"}}
    return block(layout, "ring_sense", [("nsense", START_UP["nsense"])], [("isense", START_UP["isense"])],
                 SENSE_NETS, wiring)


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




# MIRROR
def mirror(layout):
    """The rows of MIRROR in one well, each pfet turned so that its drain bus and gate bar face down and its
    sources rise to a vdd tie above it. Gate straps run east to the td column; the rail rows'
    drains go up through via arrays to a met3 strap over the row and west to the rail column; the ties run
    west to the vdd column. Pins: td (met2 column), rail and vdd (met3 columns)."""
    canvas = Canvas(layout, "ring_mirror")
    cells = {name: mos(layout, f"ring_{name}", *size, strap=True) for name, size, _, _, _ in MIRROR}
    right = max(cell.size[2] for cell in cells.values())
    columns = {"td": right + 1.0}
    x_rail, x_vdd = (-2.8, -1.0), (-6.0, -3.6)
    spans = {net: [] for net in ("td", "rail", "vdd")}
    y = 0.0
    for name, size, count, gate, drain in MIRROR:
        cell = cells[name]
        current = CURRENT["row"] if name == "tune" else CURRENT[name] if name in CURRENT else CURRENT["td"]
        for _ in range(count):
            origin = y + cell.size[3]
            pins = canvas.place(cell, right - cell.size[2], origin, mirror=True)

            # sources on the tie
            source = pins["s"][1]
            tie = tap_strip(canvas, "n", -0.4, origin + 1.14, right + 0.4, origin + 1.55)
            canvas.box("met1", source.left, source.top - 0.05, source.right, tie.bottom + 0.05)
            canvas.box("met1", x_vdd[0], source.bottom, tie.left, tie.top)
            area = db.DBox(x_vdd[0] + 0.2, source.bottom + 0.1, x_vdd[1] - 0.2, tie.top - 0.1)
            # each tuning row: 0.26 mA on 18 via1 cuts (0.71 ohm): 0.18 mV, limit 2.61 mA
            cuts(canvas, f"{name} vdd via1", "via1", area, current)
            # each tuning row: 0.26 mA on 15 via2 cuts (0.52 ohm): 0.13 mV, limit 3.60 mA
            cuts(canvas, f"{name} vdd via2", "via2", area, current)
            # each tuning row, the largest: 0.26 mA spread along 34 um of 1.24 um met1 (4.74 ohm): 0.61 mV,
            # limit 1.74 mA
            supply(canvas, f"{name} tie", "met1", [(x_vdd[0], centre(tie)[1]), (tie.right, centre(tie)[1])],
                   tie.top - source.bottom, current, share=0.5)
            spans["vdd"].append(centre(tie)[1])

            # gate strap east to its column
            strap = pins["strap"][1]
            canvas.box("met2", strap.right - 0.1, strap.bottom, columns[gate] + 0.15, strap.top)
            spans[gate].append(centre(strap)[1])

            # drains
            bus = pins["d"][1]
            line = db.DBox(bus.left + 0.1, centre(bus)[1] - 0.075, bus.right - 0.1, centre(bus)[1] + 0.075)
            # each tuning row: 0.26 mA on 84 via1 cuts (0.15 ohm): 0.04 mV, limit 12.18 mA
            cuts(canvas, f"{name} drain via1", "via1", line, current)
            if drain == "rail":
                line = db.DBox(bus.left + 0.1, centre(bus)[1] - 0.1, bus.right - 0.1, centre(bus)[1] + 0.1)
                # each tuning row: 0.26 mA on 67 via2 cuts (0.12 ohm): 0.03 mV, limit 16.08 mA
                cuts(canvas, f"{name} drain via2", "via2", line, current)
                strap_y = (bus.bottom + origin - 0.6) / 2
                # each tuning row: 0.26 mA spread along 31 um of 2.4 um met3 (0.85 ohm): 0.11 mV, limit 8.16 mA
                supply(canvas, f"{name} drain strap", "met3", [(x_rail[0], strap_y), (bus.right, strap_y)],
                       origin - 0.6 - bus.bottom, current, share=0.5)
                spans["rail"].append(strap_y)
            else:
                canvas.box("met2", bus.right - 0.1, bus.bottom - 0.01, columns[drain] + 0.15, bus.top + 0.01)
                spans[drain].append(centre(bus)[1])
            y = origin + 1.9 + 0.4
    canvas.box("nwell", -0.8 + x_vdd[0], -0.2, right + 0.8, y - 0.4)
    spans["td"].append(y - 0.5)

    for net, x in columns.items():
        canvas.pins[net] = ("met2", canvas.box("met2", x - 0.15, min(spans[net]) - 0.15, x + 0.15, max(spans[net]) + 0.15))
    # 2.06 mA spread along 47 um of 1.8 um met3 (1.73 ohm): 1.78 mV, limit 6.12 mA
    supply(canvas, "mirror rail column", "met3", [(sum(x_rail) / 2, min(spans["rail"])),
                                                         (sum(x_rail) / 2, y)], x_rail[1] - x_rail[0],
                  CURRENT["rail"], share=0.5)
    canvas.pins["rail"] = ("met3", db.DBox(x_rail[0], y - 1.0, x_rail[1], y))
    # 2.39 mA spread along 43 um of 2.4 um met3 (1.21 ohm): 1.45 mV, limit 8.16 mA
    supply(canvas, "mirror vdd column", "met3", [(sum(x_vdd) / 2, min(spans["vdd"])), (sum(x_vdd) / 2, y)],
           x_vdd[1] - x_vdd[0], CURRENT["vdd"], share=0.5)
    canvas.pins["vdd"] = ("met3", db.DBox(x_vdd[0], y - 1.0, x_vdd[1], y))
    canvas.size = (x_vdd[0] - 0.8, -0.2, columns["td"] + 0.6, y)
    return canvas


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ring")
    pins = core(layout, top)
    loops, reach = top.loops, top.reach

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
    # run_b also drives the filter switches south of the loops, and run the pfet across xrnb and the start-up's
    # loads: along the north channel on met1, down the east side outside the loops on met2
    for index, net in enumerate(("run", "run_b")):
        y, x = reach + 1.0 + 0.6 * index, reach + 1.0 + 0.6 * index
        top.via("via1", risers[net], y)
        top.wire("met1", [(risers[net], y), (x, y)], 0.2)
        top.via("via1", x, y)
        top.wire("met2", [(x, y), (x, -reach - 1.0 - 0.6 * index)], 0.2)
    east = x0 + part.size[2]
    for net, x in (("vdd", east + 0.8), ("vss", east + 1.6)):
        y = track_to(top, st, net, x, side="east")
        top.wire("met2", [(x, y), (x, loops[net])], 0.3)
        top.via("via2", x, loops[net])

    # en through its RC: the resistor lies above the block, the capacitor east of it
    stack_x = east + 3.0
    enrc_y = track_to(top, st, "en_rc", stack_x, side="east")
    top.stack(stack_x, enrc_y, "met1", "met4")
    width, length, _ = RESISTORS["ren"]
    ren = top.place(res_high_po(layout, "ring_ren", width, length), stack_x + length, y0 + part.size[3] + 3.0,
                    rotation=90)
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

    # MIRROR, south of the loops, its rail column under the feed to the rail loop; the V-to-I east of it,
    # its nets on met2 columns between them, and the resistors east of the V-to-I
    mirror_part, upper, lower = mirror(layout), tuning(layout), sinks(layout)
    sides = {name: low_side(layout, name, *nets) for name, nets in (("vip", ("td", "vtune", "sp1")),
                                                                    ("vir", ("vss", "nb", "sp2")))}
    side = CAPS["crail"]
    gap = 1.4 + COLUMN_PITCH * len(COLUMNS) + 0.6
    vtoi = max(part.size[2] - part.size[0] for part in [upper, lower] + list(sides.values()))
    resistors_width = 1.5 + 3.0 * 2 + (RESISTORS["rib"][2] + 2.0) * 2
    span_west = mirror_part.size[0] - 2.0 - side - 0.74
    span_east = mirror_part.size[2] + gap + vtoi + 1.6 + resistors_width
    x_mirror = -(span_west + span_east) / 2
    y_mirror = -reach - 3.0 - mirror_part.size[3]
    mi = top.place(mirror_part, x_mirror, y_mirror)
    box = mi["rail"][1]
    x = centre(box)[0]
    # 2.06 mA on 12 via3 cuts (0.65 ohm): 1.34 mV, limit 2.88 mA
    cuts(top, "rail feed via3", "via3", box, CURRENT["rail"])
    # 2.06 mA over 20 um of 2.4 um met4 (0.57 ohm): 1.17 mV, limit 8.16 mA
    supply(top, "rail feed", "met4", [(x, box.bottom), (x, -loops["rail"])], 2.4,
           CURRENT["rail"])
    box = mi["vdd"][1]
    x = centre(box)[0]
    top.label("met3", "vdd", x, centre(box)[1])
    top.via("via2", x, box.top - 0.3)
    # The V-to-I, decoder and start control draw their supply through the vdd loop; CURRENT["other"] bounds it.
    # 0.33 mA over 12 um of 0.4 um met2 (5.16 ohm): 1.70 mV, limit 0.56 mA
    supply(top, "vdd link", "met2", [(x, box.top - 0.3), (x, -loops["vdd"])], 0.4,
           CURRENT["other"])
    top.via("via2", x, -loops["vdd"])
    half = loops["vdd"]
    # 0.33 mA over 287 um of 0.8 um met3 (24.03 ohm): 7.93 mV, limit 2.72 mA
    supply(top, "vdd loop", "met3", [(-half, -half), (half, -half), (half, half)], LOOPS[2][1],
           CURRENT["other"], draw=False)
    top.label("met3", "vss", 6.0, -loops["vss"])

    # rail capacitor west of the mirror, its top plate on met4 to the feed
    mirror_top = y_mirror + mirror_part.size[3]
    cap_x, cap_y = x_mirror + mirror_part.size[0] - 2.0 - side, mirror_top - side
    crail = top.place(mim(layout, "ring_crail", side, side, bottom_side="left"), cap_x, cap_y)
    feed = mi["rail"][1]
    top.box("met4", crail["top"][1].right - 0.5, feed.bottom, feed.right, feed.top)
    plate = crail["bottom"][1]
    x = centre(plate)[0]
    top.via("via2", x, plate.top - 0.4)
    top.wire("met2", [(x, plate.top - 0.4), (x, -loops["vss"])], 0.3)
    top.via("via2", x, -loops["vss"])

    # V-TO-I: the references and the pair's tails above, the sinks below, then the low-side pair
    mirror_east = x_mirror + mirror_part.size[2]
    x0 = mirror_east + gap - upper.size[0]
    columns = {net: mirror_east + 1.4 + COLUMN_PITCH * index for index, net in enumerate(COLUMNS)}
    columns["td"] = centre(mi["td"][1])[0]
    spans = {net: [] for net in COLUMNS}
    spans["td"] = [mi["td"][1].bottom + 0.15, mi["td"][1].top - 0.15]
    east = x0 + vtoi + upper.size[0]
    spokes = {"vdd": east + 0.8, "vss": east + 1.6}
    lowest = {}
    y_low = mirror_top
    for part, nets, supplies in ((upper, TUNING_NETS, ("vdd", "vss")), (lower, SINK_NETS, ("vss",))):
        y_low -= part.size[3]
        block_pins = top.place(part, x0, y_low)
        y_low += part.size[1] - 2.0
        for net in nets:
            y = track_to(top, block_pins, net, columns[net])
            if net in spans:
                spans[net].append(y)
        for net in supplies:
            lowest[net] = track_to(top, block_pins, net, spokes[net], side="east")
        if part is upper:
            # td carries the tuning diode's current from the mirror's column to the V-to-I's sinks along
            # its tracks
            column = mi["td"][1]
            y_td = centre(block_pins["td"][1])[1]
            # 0.23 mA over 12 um of 0.3 um met2 (6.88 ohm): 1.58 mV, limit 0.42 mA
            supply(top, "td column", "met2", [(centre(column)[0], column.top), (centre(column)[0], y_td)], 0.3,
                   CURRENT["td"], draw=False)
            # 0.23 mA spread along 49 um of 0.3 um met1 (27.98 ohm): 3.22 mV, limit 0.42 mA
            supply(top, "td track", "met1", [(centre(column)[0], y_td), (block_pins["td"][1].right, y_td)], WIRE,
                   CURRENT["td"], share=0.5, draw=False)
    for name, (drain, gate, source) in (("vip", ("td", "vtune", "sp1")), ("vir", ("vss", "nb", "sp2"))):
        part = sides[name]
        y_low -= part.size[3]
        block_pins = top.place(part, x0, y_low)
        y_low += part.size[1] - 2.0
        for net in (drain, gate, source):
            if net == "vss":
                lowest[net] = track_to(top, block_pins, net, spokes[net], side="east")
            elif net in spans:
                spans[net].append(track_to(top, block_pins, net, columns[net]))
            else:
                track_to(top, block_pins, net, columns[net])
    y_low += 2.0
    for net, x in spokes.items():
        # each, vss the longer: 0.33 mA over 76 um of 0.6 um met2 (21.67 ohm): 7.15 mV, limit 0.84 mA
        supply(top, f"v-to-i {net}", "met2", [(x, lowest[net]), (x, -loops[net])], 0.6,
               CURRENT["other"])
        top.via("via2", x, -loops[net])

    # Resistors lie east of the V-to-I. They reach their columns on met3, which crosses the blocks' met1 and
    # met2 freely; their heads stand at different heights, so the met3 runs never meet.
    def to_column(x, y, net):
        top.box("met3", columns[net] - 0.25, y - 0.25, x + 0.25, y + 0.25)
        top.via("via2", columns[net], y)
        spans[net].append(y)

    def resistor(name, x, y_top, top_net, bottom_net):
        width, length, segments = RESISTORS[name]
        length = length / segments
        part = res_series(layout, f"ring_{name}", width, length, segments)
        pins_ = top.place(part, x, y_top - length - 2.1)
        heads = {"b": top_net, "a": bottom_net} if segments % 2 else {"a": bottom_net}
        for pin, net in heads.items():
            px, py = centre(pins_[pin][1])
            top.stack(px, py, "met1", "met3")
            to_column(px, py, net)
        return pins_

    x_res = spokes["vss"] + 1.5
    resistor("rdegp", x_res, mirror_top - 1.0, "sp2", "sp1")
    resistor("rdegn", x_res + 3.0, mirror_top - 4.0, "vtl", "vsn")
    resistor("rib", x_res + 6.0, mirror_top - 7.0, "ibf", "ib_ring")
    resistor("rnb", x_res + 8.0 + RESISTORS["rib"][2], mirror_top - 10.0, "nbf", "nb")

    # FILTER CAPACITORS, south-west, far from the ring: ibf's pair above nbf's, each pair on one bottom
    # plate, their supplies on met2 lines up to the loops, their top plates on met4 bars to the columns
    # vss continues the rail capacitor's own line and vdd rises to the vdd loop's corner. Lines placed from the
    # capacitors' edge would follow the south blocks' width and could land on the wrong loop.
    side = CAPS["cib1"]
    x_caps = cap_x
    y_caps = min(y_mirror, cap_y) - 3.0
    lines = {"vss": centre(plate)[0], "vdd": -loops["vdd"]}
    pairs = (("vdd", "ibf", ("cib1", "cib2"), 1), ("vss", "nbf", ("cnb1", "cnb2"), -1))
    bars = {}
    for row, (supply_net, net, names, facing) in enumerate(pairs):
        y = y_caps - side - row * (side + 1.9)
        plates = []
        for index, name in enumerate(names):
            x = x_caps + index * (side + 0.86)
            plates.append(top.place(mim(layout, f"ring_{name}", side, side, bottom_side="left"), x, y))
        # bottom plates to the supply line
        line = lines[supply_net]
        top.box("met3", line - 0.25, y + side / 2 - 0.5, x_caps - 0.5, y + side / 2 + 0.5)
        top.via("via2", line, y + side / 2)
        top.wire("met2", [(line, y + side / 2), (line, -loops[supply_net])], 0.3)
        top.via("via2", line, -loops[supply_net])
        # top plates: a bar along the facing edge, on to the column
        tops = [pins_["top"][1] for pins_ in plates]
        bar_y = y + side + 0.9 if facing > 0 else y - 0.9
        top.box("met4", tops[0].left, bar_y - 0.3, columns[net] + 0.25, bar_y + 0.3)
        for box in tops:
            edge = box.top if facing > 0 else box.bottom
            top.box("met4", box.left, min(edge, bar_y), box.left + 2.0, max(edge, bar_y))
        top.stack(columns[net], bar_y, "met2", "met4")
        spans[net].append(bar_y)
        bars[net] = bar_y
    caps_east = x_caps + 2 * side + 0.86 + 0.14

    # DECODER, below the mirror, its outputs and supplies on met4 lanes east of it, over the V-to-I, up to
    # the loops
    part = decoder(layout)
    nets = [f"s{unit}" for unit in range(1, 8)] + ["vdd", "vss"]
    x_lanes = loops["vss"] - 2.0 - 0.9 * len(nets)
    x_dec = x_lanes - 1.0 - part.size[2]
    # the ibf, nbf and run columns pass its west end on their way to the start-up
    if x_dec + part.size[0] < max(caps_east, max(columns[net] for net in ("ibf", "nbf", "run")) + 0.5):
        raise ValueError(f"decoder at x = {x_dec + part.size[0]:.1f} meets the filter capacitors or their columns")
    y_dec = y_low - part.size[3]
    dec = top.place(part, x_dec, y_dec)
    lanes = {}
    for index, net in enumerate(nets):
        x = x_lanes + 0.9 * index
        y = track_to(top, dec, net, x, side="east")
        top.stack(x, y, "met2", "met4")
        top.wire("met4", [(x, y), (x, -loops[net])], 0.3)
        top.stack(x, -loops[net], "met3", "met4")
        lanes[net] = (x, y)
    for net in ("band0", "band1", "band2"):
        box = dec[net][1]
        top.label("met1", net, box.right - 0.3, centre(box)[1])

    # FILTER START-UP, under the decoder: the kicks, loads and inverters west of the lanes, the sense devices
    # east of them, joined by met2 jumpers. ibf, nbf and run come down their columns, the supplies down the
    # decoder's vdd and vss lanes. It stands only 0.5 um below the decoder, so that it stays within the height
    # of the filter capacitors.
    start_part, sense_part = start_up(layout), sense(layout)
    x_vdd, y_vdd = lanes["vdd"]
    x_vss, y_vss = lanes["vss"]
    y0 = y_dec + part.size[1] - 0.5 - start_part.size[3]
    kicks = top.place(start_part, x_vdd - 1.0 - start_part.size[2], y0)
    jumpers = {net: x_vss + 0.6 * (index + 1) for index, net in enumerate(SENSE_NETS)}
    senses = top.place(sense_part, max(jumpers.values()) + 1.1, y0)
    for net in ("ibf", "nbf", "run"):
        spans[net].append(track_to(top, kicks, net, columns[net]))
    for net, x in jumpers.items():
        low = track_to(top, kicks, net, x, side="east")
        high = track_to(top, senses, net, x, side="west")
        top.wire("met2", [(x, low), (x, high)], 0.2)

    # supplies, each lane run on down to both blocks' ties
    low_vss = track_to(top, kicks, "vss", x_vss, side="east")
    track_to(top, senses, "vss", x_vss, side="west")
    top.stack(x_vss, low_vss, "met2", "met4")
    top.wire("met4", [(x_vss, low_vss), (x_vss, y_vss)], 0.3)
    low_vdd = track_to(top, kicks, "vdd", x_vdd, side="east")
    high_vdd = track_to(top, senses, "vdd", x_vdd, side="west")
    for y in (low_vdd, high_vdd):
        top.stack(x_vdd, y, "met2", "met4")
    top.wire("met4", [(x_vdd, low_vdd), (x_vdd, y_vdd)], 0.3)
    for net, x, y in (("vdd", x_vdd, low_vdd), ("vss", x_vss, low_vss)):
        supply(top, f"start-up {net} lane", "met4", [(x, y), (x, -loops[net])], 0.3, CURRENT["start-up"],
               draw=False)
    box = kicks["vdd"][1]
    supply(top, "start-up vdd tie", "met1", [(box.left, centre(box)[1]), (x_vdd, centre(box)[1])], box.height(),
           CURRENT["start-up"], draw=False)

    # kick currents to the filter capacitors, taken over the whole track
    for net in ("ibf", "nbf"):
        y = centre(kicks[net][1])[1]
        supply(top, f"{net} kick track", "met1", [(kicks[net][1].right, y), (columns[net], y)], WIRE,
               CURRENT["start-up"], draw=False)
        supply(top, f"{net} kick column", "met2", [(columns[net], y), (columns[net], bars[net])], 0.2,
               CURRENT["start-up"], draw=False)

    for net, ys in spans.items():
        top.wire("met2", [(columns[net], min(ys)), (columns[net], max(ys))], 0.2)
    top.label("met2", "vtune", columns["vtune"], min(spans["vtune"]))
    top.label("met2", "ib_ring", columns["ib_ring"], max(spans["ib_ring"]))

    # Below the V-to-I only ibf, nbf and run go on south, so a vss line from the start-up's tie takes the place
    # of sp2's column. Without it run couples about 0.7 fF onto ibf there.
    x = columns["sp2"]
    y = track_to(top, kicks, "vss", x)
    top.wire("met2", [(x, y), (x, min(spans["sp2"]) - 1.0)], 0.2)

    # run and run_b from the east side along the south channel to their columns
    for index, net in enumerate(("run", "run_b")):
        y = -reach - 1.0 - 0.6 * index
        x = reach + 1.0 + 0.6 * index
        top.wire("met1", [(columns[net], y), (x, y)], 0.2)
        top.via("via1", x, y)
        top.via("via1", columns[net], y)
        top.wire("met2", [(columns[net], y), (columns[net], max(spans[net]))], 0.2)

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
    parser.add_argument("--wires", action="store_true", help="print every supply wire's current, drop and limit")
    arguments = parser.parse_args()
    if arguments.plot:
        if not Path(arguments.gds).exists():
            sys.exit(f"{arguments.gds} is missing: run make layout first")
        plot(arguments.gds, arguments.plot)
    else:
        Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
        build(arguments.gds)
        if arguments.wires:
            print(f"{'wire':28} {'metal':6} {'width':>6} {'length':>7} {'mA':>6} {'mV':>5} {'limit mA':>8}")
            for name, metal, width, length, current, drop_v, limit in WIRES:
                print(f"{name:28} {metal:6} {width:6.2f} {length:7.1f} {current * 1e3:6.2f} {drop_v * 1e3:5.2f} "
                      f"{limit * 1e3:8.2f}")
