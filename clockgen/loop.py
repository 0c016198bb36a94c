import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from clockgen import calibration, decks, measure, spice

FREF = decks.FREF
PERIOD = 1 / FREF
N = 16
FORMS = {
    "behavioural": "behavioural pfd, pump, oscillator and divider around the transistor filter",
    "pfd": "transistor pfd and filter, behavioural pump, oscillator and divider",
    "pump": "transistor bias, pump and filter, behavioural pfd, oscillator and divider",
    "split": "behavioural oscillator and divider fitted at this corner, around the transistor bias, pfd, pump and filter",
    "full": "every block on transistors",
}
TRANSISTOR_BLOCKS = {"behavioural": (), "pfd": ("pfd",), "pump": ("cp",), "split": ("pfd", "cp")}

BEHAVIOURAL_PFD = """
* BEHAVIOURAL PFD
.model loop_adc adc_bridge(in_low={lo:g} in_high={hi:g} rise_delay=1p fall_delay=1p)
.model loop_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={half:g} t_rise=30p t_fall=30p)
.model loop_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
.model loop_and d_and(rise_delay=190p fall_delay=20p)
.model loop_or d_or(rise_delay=20p fall_delay=20p)
.model loop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model loop_one d_pullup
abref [ref] [ref_d] loop_adc
abfb [fb] [fb_d] loop_adc
abhold [hold] [hold_d] loop_adc
aone one loop_one
aup one ref_d null clear up_d null loop_ff
adn one fb_d null clear dn_d null loop_ff
aboth [up_d dn_d] both loop_and
aclear [both hold_d] clear loop_or
aupb up_d upb_d loop_inv
adnb dn_d dnb_d loop_inv
adac [up_d upb_d dn_d dnb_d] [up up_b dn dn_b] loop_dac
"""

BEHAVIOURAL_PUMP = """
* BEHAVIOURAL PUMP
.model loop_switch sw(vt={half:g} vh=0.05 ron=1k roff=1e12)
bpump 0 vcp i={icp:g}*(v(up)-v(dn))/{vdd:g}
vpre pre 0 {vpre:g}
shold1 vcp pre hold 0 loop_switch
shold2 vc1 pre hold 0 loop_switch
cpump_load_up up 0 5f
cpump_load_dn dn 0 5f
"""

BEHAVIOURAL_OSC = """
* BEHAVIOURAL OSCILLATOR AND DIVIDER
* One phase integrator gives the fb edges directly. It holds only the excess phase, so its value stays small and
* reltol keeps it exact. It is held at zero while hold resets the divider, so the first fb edge after the release
* is where offset puts it. The fit holds between its end points and is flat outside them.
bphase 0 excess i={{(1-v(hold)/{vdd:g})*({a0:.6e}+{a1:.6e}*min(max(v(vtune),{low:g}),{high:g})+{a2:.6e}*pow(min(max(v(vtune),{low:g}),{high:g}),2)-{f0:.6e})*1e-9}}
cphase excess 0 1e-9
bdiv fb_raw 0 v={{{half:g}*(1+tanh(40*sin(2*pi*({fref:.6e}*time+v(excess)/{n}-{offset:.6f}))))}}
xfb_drive fb_raw fb vdd 0 bench_drive
.ic v(excess)=0
"""


# VTUNE LOAD
# The stopped ring loads vtune only through its V-to-I. The split form takes every device and capacitor of the
# ring's netlist whose nodes all lie among these as a load cell, with the wiring from them to any other node
# returned to vss. The inner nodes of a resistor that the extraction cuts into segments join them when the chain
# starts at one of these and touches nothing but other segments. load_check compares the cell with the whole
# stopped ring at every run.
VTUNE_NODES = ("vdd", "vss", "vtune", "ib_ring", "ibf", "nb", "nbf", "td", "sp1", "sp2", "vsn", "vtl", "rail",
               "nb_sense", "nb_kick_b", "ib_sense", "ib_weak", "ib_kick")
# The stopped ring holds en low, so run is low and run_b high and the switches across the bias filters are on.
STOPPED = {"run": "vss", "run_b": "vdd"}
RAILS = ("vdd", "vss")
LOAD_CHECK_HZ = (1e6, 3e6, 10e6, 30e6, 100e6)
LOAD_TOLERANCE = 0.05


def ring_elements(netlist):
    """Element lines of subcircuit ring in netlist, each as its words without the comment."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"can't read the ring's netlist: {error}") from None
    elements, ports, inside = [], None, False
    for line in lines:
        words = line.split(";")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "ring"
            if inside:
                ports = words[2:]
            continue
        if not inside or head.startswith("*"):
            continue
        if head.startswith(".ends"):
            inside = False
            continue
        if head.startswith("+"):
            raise measure.MeasureError("the ring's netlist has a continued line, which the load cell can't read")
        elements.append(words)
    if ports is None:
        raise measure.MeasureError(f"{netlist} holds no subcircuit ring")
    return elements, ports


def device_nodes(words):
    """Nodes and model of a PDK device line, or None for any other line."""
    if not words[0].lower().startswith("x"):
        return None
    model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
    return None if model is None else (words[1:model], words[model])


def segment_nodes(elements, ports, known):
    """Inner nodes of the resistor chains that start at a node of known and reach no other device."""
    resistors, elsewhere = [], set(ports)
    for words in elements:
        device = device_nodes(words)
        if device is None:
            continue
        nodes, model = device
        if model.startswith("sky130_fd_pr__res_"):
            resistors.append(nodes[:2])
            elsewhere.update(nodes[2:])
        else:
            elsewhere.update(nodes)
    inner, grown = set(), True
    while grown:
        grown = False
        for ends in resistors:
            for near, far in (ends, ends[::-1]):
                if (near in known or near in inner) and far not in known and far not in elsewhere and far not in inner:
                    inner.add(far)
                    grown = True
    return inner


def ring_cut(netlist, nodes, stopped):
    """Element lines of subcircuit ring in netlist whose nodes all lie among nodes and the inner nodes of their
    resistor chains, once the nodes of stopped are tied where it maps them. Capacitors from them to any other node
    return to vss."""
    elements, ports = ring_elements(netlist)
    kept = set(nodes) | segment_nodes(elements, ports, set(nodes))
    cell = []
    for words in elements:
        head = words[0].lower()
        if head.startswith("c") and len(words) >= 4:
            ends = [stopped.get(node, node) for node in words[1:3]]
            if not any(node in kept and node not in RAILS for node in ends):
                continue
            ends = [node if node in kept else "vss" for node in ends]
            if ends[0] != ends[1]:
                cell.append(" ".join([words[0], *ends, *words[3:]]))
            continue
        device = device_nodes(words)
        if device is None:
            continue
        terminals = [stopped.get(node, node) for node in device[0]]
        # A device left with only the rails, such as the run inverter of the stopped ring, loads nothing.
        if all(node in kept for node in terminals) and not all(node in RAILS for node in terminals):
            cell.append(" ".join([words[0], *terminals, *words[len(terminals) + 1:]]))
    return cell


def vtune_load(netlist):
    """The load cell as subcircuit vtune_load (vdd vss vtune ib_ring), from subcircuit ring in netlist."""
    cell = ring_cut(netlist, VTUNE_NODES, STOPPED)
    gates = [line for line in cell if line.lower().startswith("x") and "vtune" in line.split()[1:5]]
    if len(gates) < 2:
        raise measure.MeasureError(f"the load cell found {len(gates)} devices on vtune in the ring's netlist")
    return ".subckt vtune_load vdd vss vtune ib_ring\n" + "\n".join(cell) + "\n.ends vtune_load\n"


def load_check_deck(where, band, volts):
    """The whole stopped ring and the load cell side by side, each from its own bias, vtune driven at each of volts."""
    text = spice.preamble(where, "vtune load of the stopped ring and of its load cell") + vtune_load(where.netlist)
    text += "vdd vdd 0 {vdd}\n"
    bits = " ".join("vdd" if high else "0" for high in bits3(band))
    probes = []
    for index, level in enumerate(volts):
        for kind in ("ring", "cell"):
            name = f"{kind}{index}"
            text += (f"xbias_{name} vdd 0 icp_{name} iamp_{name} ib_{name} bias\n"
                     f"xcp_diode_{name} icp_{name} icp_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
                     f"xamp_diode_{name} iamp_{name} iamp_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
                     f"vt_{name} vt_{name} 0 dc {level:.4f} ac 1\n")
            if kind == "ring":
                text += (f"x{name} vdd 0 vt_{name} {bits} 0 ib_{name} "
                         + " ".join(f"{name}_o{phase}" for phase in range(0, 360, 45)) + " ring\n")
            else:
                text += f"x{name} vdd 0 vt_{name} ib_{name} vtune_load\n"
            probes.append(f"real(i(vt_{name})) imag(i(vt_{name}))")
    start, stop = LOAD_CHECK_HZ[0], LOAD_CHECK_HZ[-1]
    return text + spice.control(f"ac dec 20 {start:.0e} {stop:.0e}", "load_check.txt", " ".join(probes))


def load_mismatch(frequency, ring, cell, points=LOAD_CHECK_HZ):
    """Largest |Y_cell - Y_ring| / |Y_ring| of the vtune admittance at points, from complex currents at 1 V."""
    frequency = np.asarray(frequency)
    if frequency.size < 2 or points[0] < frequency[0] * (1 - 1e-9) or points[-1] > frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError("the load check did not sweep the frequencies asked for")
    ring_at = np.interp(points, frequency, ring.real) + 1j * np.interp(points, frequency, ring.imag)
    cell_at = np.interp(points, frequency, cell.real) + 1j * np.interp(points, frequency, cell.imag)
    if np.any(np.abs(ring_at) == 0) or not np.all(np.isfinite(cell_at)):
        raise measure.MeasureError("the load check gave no admittance")
    return float(np.max(np.abs(cell_at - ring_at) / np.abs(ring_at)))


def load_check(where, band, volts):
    """The load cell against the whole stopped ring at each of volts; fails past LOAD_TOLERANCE."""
    spice.run(load_check_deck(where, band, volts), where.folder / "load_check.sp")
    names = [f"{part}_{kind}{index}" for index in range(len(volts)) for kind in ("ring", "cell") for part in ("re", "im")]
    frequency, wave = measure.read_table(where.folder / "load_check.txt", names)
    worst = 0.0
    for index, level in enumerate(volts):
        ring, cell = (wave[f"re_{kind}{index}"] + 1j * wave[f"im_{kind}{index}"] for kind in ("ring", "cell"))
        mismatch = load_mismatch(frequency, ring, cell)
        print(f"# vtune load cell against the stopped ring at {level:.3f} V: {mismatch * 100:.2f}% apart at most")
        worst = max(worst, mismatch)
    if worst > LOAD_TOLERANCE:
        raise measure.MeasureError(f"the vtune load cell is {worst * 100:.1f}% from the stopped ring")
    return worst


R1, C1, C2 = 20e3, 12e-12, 0.25e-12
TARGET_FC = 3.2e6
WINDOW = (0.45, 1.25)
FIT_VOLTS = (0.45, 0.65, 0.85, 1.05, 1.25)
CANDIDATE_BANDS = range(3, 8)   # bands that can serve N = 16 at some corner with a +/-35% ring spread
SLOPE_STEP = 0.2
START_ERROR = 3.6e-9
RELEASE = 90e-9 + 12e-9
# The slowest settling run on record (ss_hot, N = 16) held its lock error floor from cycle 62 after the release.
# With 100 cycles the 20 cycles of the lock figures begin 18 cycles after that.
SETTLE_CYCLES = 100
# At the default truncation tolerance the integrator's fb edge gives the solver no warning, so an edge that comes
# between ref's edges lands on the step's grid: 250 ps steps put the errors on a 250 ps grid. A tolerance of 3
# finds the edges near ref's, and the step may grow to 200 ps between them. At tt every error stayed within 22 ps
# (band 6, N = 16) and 29 ps (band 4, N = 11) of runs at a fixed 20 ps step, where a fixed 100 ps step stayed
# within 29 and 37 ps. With 400 ps or 1 ns allowed, an fb edge far from ref moved by up to 220 or 620 ps while the
# band 4 run acquired lock.
SETTLE_MAX_STEP = 200e-12
SETTLE_TRTOL = 3


def bandwidth(code, kvco, n=N):
    """Open-loop unity-gain frequency of the plan's loop equation."""
    return (code + 1) * 12e-6 * R1 * kvco / (2 * math.pi * n) * C1 / (C1 + C2)


def pump_code(kvco, n=N):
    """The pump code whose bandwidth lies nearest the middle of 2 to 5 MHz, as the code table stores it."""
    return min(range(8), key=lambda code: abs(math.log(bandwidth(code, kvco, n) / TARGET_FC)))


def bits3(code):
    """LSB first."""
    return [bool(code >> bit & 1) for bit in range(3)]


# OPERATING POINT

def preset_deck(where, hold=100e-9):
    """Bias, pump and filter with hold set from the start, so vc1 ends at the pump's own vpre."""
    text = spice.preamble(where, "pump and filter in hold") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.level_source("hold", "hold", [(0, True)], where.vdd, series=100)
    text += decks.level_source("low", "low", [(0, False)], where.vdd)
    text += ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
             "xring_diode ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xcp vdd 0 low vdd low vdd vdd vdd vdd hold ib_cp ib_amp vcp vc1 cp\n"
             "xlf vcp vc1 vtune 0 lf\n"
             "cvtune_gate vtune 0 30f\n"
             ".ic v(vc1)=0.85 v(vcp)=0.85 v(vtune)=0.85\n")
    return text + spice.control(f"tran 0.1n {hold:.3e} 0 0.5n", "vpre.txt", "v(vc1) v(vcp)")


def preset_voltage(where):
    """vc1 after 100 ns of hold: where calibration counts the bands and where every lock starts."""
    time, wave = spice.simulate(where, preset_deck(where), "vpre", ["vc1", "vcp"])
    last = time >= time[-1] - 5e-9
    vpre = float(np.mean(wave["vc1"][last]))
    if not WINDOW[0] <= vpre <= WINDOW[1]:
        raise measure.MeasureError(f"vpre is {vpre:.3f} V, outside the control window")
    return vpre


def gain(fit, volts):
    """Slope of the fitted f(vtune) at volts."""
    return float(np.polyval(np.polyder(np.asarray(fit)[::-1]), volts))


def lock_voltage(fit, target, near=0.85):
    """The control voltage at which the fitted band runs at target, the root nearest `near` inside the window."""
    roots = np.roots(np.r_[fit[::-1][:-1], fit[0] - target])
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.3 <= root.real <= 1.5]
    if not inside:
        raise measure.MeasureError(f"the chosen band can't reach {target / 1e6:.0f} MHz inside the window")
    return min(inside, key=lambda volts: abs(volts - near))


# BAND CHOICE

# A band change settles within 4.2 ns (note "Model bench: oscillator table read while the ring still settled").
BAND_SETTLE = 5e-9


def band_frequencies(where, vpre, bands=range(8), name="bands"):
    """Frequency of each band at vpre, as the calibration sweep sees it, from whole periods of the four phases in
    the windows of the model's table deck."""
    bands = list(bands)
    sweep = decks.BandSweep([(band, vpre) for band in bands], settle=BAND_SETTLE, start=decks.RUNNING_READ,
                            probes=decks.PHASES, running=True,
                            windows=tuple(decks.period_window(band) for band in bands))
    time, wave = spice.simulate(where, sweep.deck(where, name), name, [*decks.PHASES, "ivdd"])
    edges = [measure.crossings(time, wave[phase], where.vdd / 2) for phase in decks.PHASES]
    return {band: measure.whole_periods(edges, *sweep.times(index)[1:]) for index, band in enumerate(bands)}


# LOCK POINT
# The ring runs up to 12% fast after en while ib_ring, the rail and td settle (time constant about 20 ns), so
# every window of the lock point opens only after it has settled to within 0.01%.
RING_SETTLED = 150e-9
# Step limit of every deck from the refine deck to the ten cycles, 50 steps of an 800 MHz period. The trap
# method's period error grows with the step, so the lock voltage is found at the step that the loop runs at.
LOOP_STEP = 25e-12
REFINE_STEP = 0.015
SET_BY_SWEEP = ("vtune", "band0", "band1", "band2", "ring_en")


def secant_estimate(vpre, step, at_vpre, at_step, target):
    """Lock voltage by the secant through the band's frequencies at vpre and vpre + step, kept inside the window."""
    slope = (at_step - at_vpre) / step
    if not slope > 0:
        raise measure.MeasureError(f"the band does not speed up with vtune: {at_vpre:g} Hz to {at_step:g} Hz")
    return min(max(vpre + (target - at_vpre) / slope, WINDOW[0]), WINDOW[1])


def refined_lock(volts, found, target):
    """Lock voltage and Kvco there from two settled points (V) either side of it and their frequencies (Hz)."""
    (low, high), (slow, fast) = volts, found
    kvco = (fast - slow) / (high - low)
    if not kvco > 0:
        raise measure.MeasureError("the ring does not speed up with vtune near the lock voltage")
    vlock = low + (target - slow) / kvco
    if not WINDOW[0] <= vlock <= WINDOW[1]:
        raise measure.MeasureError(f"the lock voltage {vlock:.4f} V lies outside the control window")
    return vlock, kvco


def row_points(estimate, volts, margin=0.05):
    """The points of the model's table around the estimate: the nearest below estimate - margin, the nearest above
    estimate + margin, and any between, so that the segment in use is measured wherever the lock voltage falls."""
    volts = sorted(volts)
    below = [v for v in volts if v <= estimate - margin]
    above = [v for v in volts if v >= estimate + margin]
    if not below or not above:
        raise measure.MeasureError(f"the model's table has no point beyond {estimate:.3f} +/- {margin} V")
    return [v for v in volts if below[-1] <= v <= above[0]]


def step_limit(text, stop, max_step):
    """A ring sweep's deck, ending at stop, with max_step in place of its 20 ps limit."""
    limit = f"tran 5p {stop:.4e} 0 20p\n"
    if text.count(limit) != 1:
        raise spice.SimulationError("the ring sweep's deck has no single transient line with a 20 ps limit")
    return text.replace(limit, limit.replace(" 20p", f" {max_step * 1e12:g}p"))


def ring_run(where, sweep, name, state=None, keep=None, max_step=None):
    """Frequencies in a ring sweep's windows, and every node at time `keep` when it is given. With `state`, every
    node of an earlier ring deck, the ring runs on from it with en high from the start instead of starting cold, and
    the snapshot is taken at the end unless `keep` says otherwise. max_step replaces the sweep's 20 ps limit."""
    if state is not None and keep is None:
        keep = sweep.times(len(sweep.settings) - 1)[2]
    text = sweep.deck(where, name)
    if max_step is not None:
        text = step_limit(text, sweep.times(len(sweep.settings) - 1)[2], max_step)
    if state is not None:
        enable = decks.level_source("ring_en", "ring_en", [(0, False), (decks.RING_ENABLE, True)], where.vdd)
        if text.count(enable) != 1:
            raise spice.SimulationError("the ring sweep's deck has no single ring_en source to hold high")
        text = text.replace(enable, decks.level_source("ring_en", "ring_en", [(0, True)], where.vdd))
        held = {node: value for node, value in state.items() if not node.endswith("_src") and node not in SET_BY_SWEEP}
        text = text.replace(".control\n", spice.initial_conditions(held) + ".control\n", 1)
    # One interval from the start to keep, so that the snapshot's rows are the hand-over and the state kept.
    if keep is not None:
        text = text.replace(".endc", spice.snapshot(0.0, keep, f"{name}_state.txt") + ".endc")
    time, wave = spice.simulate(where, text, name, ["p0", "ivdd"])
    snapshot = where.folder / f"{name}_state.txt"
    if state is not None:
        spice.check_hand_over(held, spice.read_snapshot(snapshot, row=0))
    edges = measure.crossings(time, wave["p0"], where.vdd / 2)
    frequencies = [measure.frequency(edges, *sweep.times(index)[1:]) for index in range(len(sweep.settings))]
    return np.array(frequencies), None if keep is None else spice.read_snapshot(snapshot)


def lock_point(where, n=N, table=None, row_volts=(), row_periods=2):
    """Band and pump code as the controller stores them for N, the lock voltage of the settled ring and its gain
    there. The band sweep at vpre and 0.2 V away estimates the lock voltage by a secant, and two settled points
    15 mV either side of the estimate refine it. The same deck measures the band at those of row_volts that
    bracket the estimate, each over row_periods of the slowest frequency the band can reach, for the model's
    oscillator row."""
    table = calibration.read_table() if table is None else table
    target = n * FREF
    vpre = preset_voltage(where)
    step = SLOPE_STEP if vpre + SLOPE_STEP <= WINDOW[1] else -SLOPE_STEP
    bands = sorted(set(CANDIDATE_BANDS) | {table["speed_band"]})
    # Every band at vpre first, so that only the band changes between the windows that set the counts.
    settings = [(band, vpre) for band in bands] + [(band, vpre + step) for band in bands]
    frequencies, _ = ring_run(where, decks.Sweep(settings, window=10e-9, start=RING_SETTLED), "bands")
    at_vpre = dict(zip(bands, frequencies[:len(bands)]))
    band, code, speed, counts = calibration.stored_codes(at_vpre, n, table)
    if band is None:
        raise measure.MeasureError(f"no band from {bands[0]} to {bands[-1]} serves N = {n} at vpre {vpre:.3f} V")
    if band == bands[0] and at_vpre[band] > target:
        raise measure.MeasureError(f"band {band} serves from above, so a band below the sweep may lie nearer")
    index = bands.index(band)
    estimate = secant_estimate(vpre, step, frequencies[index], frequencies[len(bands) + index], target)

    refine = [estimate - REFINE_STEP, estimate + REFINE_STEP]
    row = row_points(estimate, row_volts) if row_volts else []
    points = [(band, volts) for volts in refine + row]
    windows = (16e-9, 16e-9) + (decks.band_window(band, row_periods),) * len(row)
    # The refine deck starts the ring afresh. Run on from the band sweep's last state, 30 ns after the change from
    # band 7, its frequency still wandered by 0.2% within each window and Kvco read 6% low. The ring's state at the
    # end of the upper refine point is where the settled ring starts.
    sweep = decks.BandSweep(points, settle=10e-9, windows=windows, start=RING_SETTLED)
    found, state = ring_run(where, sweep, "refine", keep=sweep.times(1)[2], max_step=LOOP_STEP)
    vlock, kvco = refined_lock(refine, found[:2], target)
    return {"vpre": vpre, "band": band, "code": code, "speed": speed, "counts": counts, "frequencies": at_vpre,
            "estimate": estimate, "vlock": vlock, "kvco": kvco, "row": dict(zip(row, found[2:])),
            "ring_state": state}


# SETTLING RUN

def top_level(vdd, band, code, div_release, ring_start=1e-9, n=N):
    """The clock generator at N and /1, its codes fixed, tile clock into 100 fF; ref and hold come from the deck."""
    names = ["n0", "n1", "n2", "n3", "band0", "band1", "band2", "pump0", "pump1", "pump2"]
    levels = [bool(n - 8 >> bit & 1) for bit in range(4)] + bits3(band) + bits3(code)
    text = "".join(decks.level_source(name, f"b{name}", [(0, high)], vdd) for name, high in zip(names, levels))
    text += decks.level_source("ring_en", "ring_en", [(0, False), (ring_start, True)], vdd)
    text += decks.level_source("div_rst_b", "div_rst_b", [(0, False), (div_release, True)], vdd)
    return text + ("xdut vdd 0 ref div_rst_b bn0 bn1 bn2 bn3 bband0 bband1 bband2 bpump0 bpump1 bpump2 hold ring_en "
                   "0 0 0 0 vdd vdd fb late tclk clockgen\ncload tclk 0 100f\n")


def settling_deck(where, form, band, code, fit, start_error, release, stop, n=N, vpre=0.85, name="settle"):
    """One settling run at N from the preset filter and codes, hold released at `release`."""
    vdd = where.vdd
    text = spice.preamble(where, f"settling run at N = {n}, {form} form") + f'.include "{decks.BENCH_PARTS}"\n'
    text += f".option trtol={SETTLE_TRTOL}\nvdd vdd 0 {{vdd}}\n"
    text += decks.clock_source("ref", "ref", PERIOD, delay=PERIOD / 4)
    text += decks.level_source("hold", "hold", [(0, True), (release, False)], vdd, series=100)
    first_ref = PERIOD / 4 + math.ceil((release - PERIOD / 4) / PERIOD) * PERIOD
    if form == "full":
        fvco = np.polyval(fit[::-1], vpre)
        # The divider's first edge comes N ring cycles after its release, so the release sets the starting error.
        text += top_level(vdd, band, code, first_ref + start_error - n / fvco, n=n)
        probes = "v(ref) v(fb) v(xdut.vtune) v(xdut.vcp)"
    else:
        text += "xlf vcp vc1 vtune 0 lf\n"
        values = dict(lo=0.45 * vdd, hi=0.55 * vdd, vdd=vdd, half=vdd / 2, icp=(code + 1) * 12e-6, vpre=vpre)
        transistors = TRANSISTOR_BLOCKS[form]
        text += ("xpfd vdd 0 ref fb hold up up_b dn dn_b late pfd\n" if "pfd" in transistors
                 else BEHAVIOURAL_PFD.format(**values))
        if "cp" in transistors:
            for bit, high in enumerate(bits3(code)):
                text += decks.level_source(f"pump{bit}", f"pump{bit}", [(0, high)], vdd)
            text += ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
                     "xcp vdd 0 up up_b dn dn_b pump0 pump1 pump2 hold ib_cp ib_amp vcp vc1 cp\n")
            text += vtune_load(where.netlist) + "xvtune_load vdd 0 vtune ib_ring vtune_load\n"
        else:
            text += BEHAVIOURAL_PUMP.format(**values) + "cvtune_gate vtune 0 30f\n"
        # Offset so that the first fb edge after the release lags the first ref edge by start_error.
        offset = (first_ref + start_error) * FREF % 1.0
        text += BEHAVIOURAL_OSC.format(a0=fit[0], a1=fit[1], a2=fit[2], vdd=vdd, f0=n * FREF, half=vdd / 2, fref=FREF,
                                       n=n, offset=offset, low=FIT_VOLTS[0], high=FIT_VOLTS[-1])
        text += "cfb fb 0 10f\n"
        probes = "v(ref) v(fb) v(vtune) v(vcp)"
    text += spice.control(f"save {probes}\ntran 10p {stop:.4e} 0 {SETTLE_MAX_STEP:.0e}", f"{name}.txt", probes)
    return text


def settle(where, form, band, code, fit, start_error=START_ERROR, release=RELEASE, cycles=SETTLE_CYCLES, n=N,
           vpre=0.85, name="settle"):
    """Run the settling deck and measure the phase error at the PFD's inputs."""
    stop = release + cycles * PERIOD
    text = settling_deck(where, form, band, code, fit, start_error, release, stop, n, vpre, name)
    time, wave = spice.simulate(where, text, name, ["ref", "fb", "vtune", "vcp"])
    if name == "settle":
        (where.folder / "release.txt").write_text(f"{release:.6e}\n")
    paired, errors = trace_errors(time, wave, where.vdd / 2, release)
    return time, wave, paired, errors


def trace_errors(time, wave, half, release):
    """Phase error fb less ref at each rising ref edge after the release, from the settling run's waveforms."""
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    ref_edges = ref_edges[ref_edges > release]
    return measure.phase_errors(ref_edges, fb_edges, PERIOD)


def worst_stored(frequencies, table, divisions=range(8, 17)):
    """Over the divisions N, the N whose band as the controller stores it runs farthest from N x 50 MHz at vpre by
    ratio, from each band's frequency at vpre ({band: Hz}): (N, band, pump code) and the N that no band serves."""
    n, band, unserved = measure.worst_placement(frequencies, divisions, FREF,
                                                lambda n: calibration.stored_codes(frequencies, n, table)[0])
    return n, band, calibration.stored_codes(frequencies, n, table)[1], unserved


def settling_case(where, form, n, band, code, fit, vpre, name):
    """One settling run from vpre with the controller's band and pump code, and the fitted gain at the lock
    voltage."""
    target = n * FREF
    try:
        vlock = lock_voltage(fit, target, vpre)
        kvco = gain(fit, vlock)
    except measure.MeasureError as missed:
        # Run it anyway, so the miss shows as a lock error, not a crash.
        print(f"# {name}: {missed}")
        vlock = None
        kvco = gain(fit, WINDOW[1] if np.polyval(fit[::-1], vpre) < target else WINDOW[0])
    time, wave, paired, errors = settle(where, form, band, code, fit, n=n, vpre=vpre, name=name)
    figures = measure.lock_figures(paired, errors)
    settled = measure.settle_time(paired, errors, 100e-12)
    return {"n": n, "band": band, "code": code, "fit": fit, "vlock": vlock, "kvco": kvco, "start_error": START_ERROR,
            "release": RELEASE, "paired": paired, "errors": errors, "time": time, "wave": wave, "figures": figures,
            "settled": settled}


def row_fit(volts, row, fit_volts=FIT_VOLTS):
    """Quadratic f(vtune) through the points of a table row at fit_volts, lowest power first."""
    volts = np.asarray(volts, dtype=float)
    row = np.asarray(row, dtype=float)
    if volts.shape != row.shape:
        raise measure.MeasureError(f"a table row of {row.size} points against {volts.size} control voltages")
    points = [int(np.argmin(np.abs(volts - level))) for level in fit_volts]
    if not np.allclose(volts[points], fit_volts):
        raise measure.MeasureError(f"the oscillator table has no point at some of {fit_volts} V")
    return np.polyfit(fit_volts, row[points], 2)[::-1]


def settling_bench(where, table_rows, form="split", worst=True, table=None, beside=None):
    """Band and pump code as the controller stores them for N = 16 at vpre, the band's row of the oscillator table,
    its fit and the settling run, then the same for the worst-placed band that calibration can store at this
    corner; prints the loop bench's figures and returns the N = 16 run with the rows. table_rows(where, bands)
    measures the model's table rows of those bands and gives ({band: [Hz]}, volts). beside(band, code, pool) is
    called once the codes are known, with a pool of two workers for its decks, and its result is returned as
    "beside"."""
    table = calibration.read_table() if table is None else table
    vpre = preset_voltage(where)
    frequencies = band_frequencies(where, vpre)
    band, code, speed, _ = calibration.stored_codes(frequencies, N, table)
    if band is None:
        raise measure.MeasureError(f"no band serves N = {N} at vpre {vpre:.3f} V")
    worst_n, worst_band, worst_code, unserved = worst_stored(frequencies, table)

    print(f"# form: {form}, {FORMS[form]}")
    print("# f(vpre) by band: " + ", ".join(f"{frequencies[b] / 1e6:.0f}" for b in range(8)) + " MHz")
    print(f"# pump codes from the controller's table, speed class {speed}")
    if unserved:
        print("# no band serves N = " + ", ".join(map(str, unserved)) + " at vpre")
    spice.figure("vpre_v", vpre)
    spice.figure("band", band)

    cases = {"settle": (N, band, code)}
    if worst and (worst_n, worst_band) != (N, band):
        cases["settle_worst"] = (worst_n, worst_band, worst_code)
    with ThreadPoolExecutor(spice.workers(2)) as pool:
        extra = beside(band, code, pool) if beside is not None else None
        rows, volts = table_rows(where, [chosen for _, chosen, _ in cases.values()])
        fits = {chosen: row_fit(volts, row) for chosen, row in rows.items()}
        try:
            checked = [vpre, lock_voltage(fits[band], N * FREF, vpre)]
        except measure.MeasureError:
            checked = [vpre]
        load_check(where, band, checked)
        # The two settling runs share nothing, so they run side by side.
        futures = {name: pool.submit(settling_case, where, form, n, chosen, chosen_code, fits[chosen], vpre, name)
                   for name, (n, chosen, chosen_code) in cases.items()}
        runs = {name: future.result() for name, future in futures.items()}
        if extra is not None:
            extra = {name: future.result() if hasattr(future, "result") else future for name, future in extra.items()}

    result = runs["settle"]
    if result["vlock"] is not None:
        spice.figure("lock_voltage_v", result["vlock"])
    spice.figure("kvco_mhz_per_v", result["kvco"] / 1e6)
    spice.figure("pump_code", result["code"])
    report(result, "")
    result.update(vpre=vpre, frequencies=frequencies, rows=rows, volts=volts, beside=extra)

    if worst:
        if "settle_worst" not in runs:
            print("# the worst-placed band is the one for N = 16, so its run is not repeated")
        case = runs.get("settle_worst", dict(result))
        placement = frequencies[worst_band] / (worst_n * FREF) - 1
        print(f"# worst-placed band: band {worst_band} for N = {worst_n}, {placement * 100:+.1f}% from the target at vpre")
        spice.figure("worst_n", worst_n)
        spice.figure("worst_band", worst_band)
        spice.figure("worst_placement_pct", placement * 100)
        spice.figure("worst_kvco_mhz_per_v", case["kvco"] / 1e6)
        spice.figure("worst_pump_code", case["code"])
        report(case, "worst_")
        result["worst"] = case
    return result


def report(case, prefix):
    figures, paired, settled = case["figures"], case["paired"], case["settled"]
    spice.figure(f"{prefix}start_error_ps", figures["start"] * 1e12)
    spice.figure(f"{prefix}lock_error_ps", figures["lock"] * 1e12)
    spice.figure(f"{prefix}static_error_ps", figures["static"] * 1e12)
    if settled is not None:
        spice.figure(f"{prefix}settle_us", (settled - paired[0]) * 1e6)
    if settled is None or settled > paired[-20]:
        run = "worst-placed band's run" if prefix else "run at N = 16"
        print(f"# the {run} ended before the phase error stayed within 100 ps for 20 cycles")


# TEN CYCLES ON TRANSISTORS
# The start deck runs the loop core from the settled ring at the lock voltage, releases the divider and stops
# just past the first fb edge, with a snapshot 2.5 ns before it. The ten cycles start from that state with the
# divider counting, so they need no lead-in.
DIVIDER_RELEASE = 1.05e-9
HAND_OVER_LEAD = 2.5e-9
REF_AFTER_FB = 1e-9
# A 15 mV step of vtune from a settled ring moved its frequency to within 0.05% of the new value in 8 ns.
SETTLED_LEAD = 20e-9
RING_NODES = ("xoring.", "xophbuf.", "xbias.", "ib_ring", "o0", "o45", "o90", "o135", "o180", "o225", "o270", "o315",
              "p0", "p90", "p180", "p270", "pdiv")
DRIVEN = ("vdd", "ref", "ref_in", "hold", "n0", "n1", "n2", "n3", "band0", "band1", "band2", "pump0", "pump1", "pump2",
          "ring_en", "div_rst_b")
TILE_PHASES = ("p0", "p90", "p180", "p270")


def settled_ring(where, band, vlock, state):
    """The ring at the lock voltage, run on from `state` (every node of the refine deck at a point near it): its
    frequency over 16 ns after SETTLED_LEAD, and every node of the ring, phase buffer and bias at the end."""
    sweep = decks.Sweep([(band, vlock)], settle=SETTLED_LEAD, window=16e-9, start=0)
    (frequency,), state = ring_run(where, sweep, "settled", state, max_step=LOOP_STEP)
    keep = {node: value for node, value in state.items()
            if node.startswith(RING_NODES[:3]) or node in RING_NODES[3:]}
    if len(keep) < 100:
        raise measure.MeasureError(f"the settled ring's snapshot holds only {len(keep)} ring nodes")
    return frequency, keep


def core_blocks(load_supply="vdd"):
    """Bias, pfd, pump, filter, ring, phase buffer and divider on vdd, with the four tile phases loaded by the
    standard input stage on load_supply."""
    text = ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
            "xpfd vdd 0 ref fb hold up up_b dn dn_b late pfd\n"
            "xcp vdd 0 up up_b dn dn_b pump0 pump1 pump2 hold ib_cp ib_amp vcp vc1 cp\n"
            "xlf vcp vc1 vtune 0 lf\n"
            "xoring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring\n"
            "xophbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf\n"
            "xodiv vdd 0 pdiv n0 n1 n2 n3 div_rst_b fb div\n")
    return text + "".join(f"xload_{phase} {phase} {load_supply} 0 bench_stage\n" for phase in TILE_PHASES)


def core_deck(where, title, band, code, ref, stop, table, probes, state=None, ring=None, vlock=None, after="",
              load_supply="vdd"):
    """The loop without the tile-clock path: bias, pfd, pump, filter, ring, phase buffer and divider at N = 16, the
    four tile phases loaded by the standard input stage on load_supply, ref a list of rising edges. With `ring`
    (the settled ring's nodes) the deck starts the ring from it with the filter at vlock and releases the divider;
    otherwise every node starts from `state`, a snapshot of the start deck."""
    vdd = where.vdd
    text = spice.preamble(where, title) + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    if load_supply != "vdd":
        text += f"v{load_supply} {load_supply} 0 {{vdd}}\n"
    text += decks.pulse_train("ref", "ref", ref, PERIOD / 2, vdd)
    text += decks.level_source("hold", "hold", [(0, False)], vdd, series=100)
    levels = dict(zip(("n0", "n1", "n2", "n3"), [bool(N - 8 >> bit & 1) for bit in range(4)]))
    levels.update(zip(("band0", "band1", "band2"), bits3(band)))
    levels.update(zip(("pump0", "pump1", "pump2"), bits3(code)))
    levels["ring_en"] = True
    text += "".join(decks.level_source(name, name, [(0, high)], vdd) for name, high in levels.items())
    release = [(0, False), (DIVIDER_RELEASE, True)] if ring is not None else [(0, True)]
    text += decks.level_source("div_rst_b", "div_rst_b", release, vdd)
    text += core_blocks(load_supply)
    if ring is not None:
        text += spice.initial_conditions(ring)
        text += "".join(f".ic v({node})={vlock:.6f}\n" for node in ("vc1", "vcp", "vtune"))
        # Both PFD flops start cleared (y high, q low). hold stays low, because releasing it injects about 5 fC
        # into vcp, which moved the ring 0.3% for the first 20 ns.
        text += "".join(f".ic v(xpfd.{flop}.y)={vdd:g}\n" for flop in ("xfu", "xfd"))
    else:
        text += spice.initial_conditions(state)
    return text + spice.control(f"tran 5p {stop:.4e} 0 {LOOP_STEP * 1e12:g}p", table, probes, after)


def start(where, band, code, vlock, ring, settled):
    """The start deck: the loop core from the settled ring, run to just past its first fb edge, with one ref edge
    after it so that the pump stays idle until then. Returns the first fb edge counted from the hand-over, the
    delay of ref from its source edge to its crossing at the PFD, the ring's frequency before the fb edge and the
    state at the hand-over."""
    # The ring's phase at the start moves the first fb edge by up to two ring periods from N / settled, so the
    # hand-over is taken HAND_OVER_LEAD before the fb edge that the deck finds.
    predicted = DIVIDER_RELEASE + N / settled
    source_edge = predicted + REF_AFTER_FB
    stop = source_edge + 0.5e-9
    half = where.vdd / 2
    after = (f"meas tran first_fb when v(fb)={half:g} rise=1\n"
             f"let lin-tstart = first_fb - {HAND_OVER_LEAD + 2e-12:.12e}\n"
             f"let lin-tstop = first_fb - {HAND_OVER_LEAD:.12e}\nlet lin-tstep = 1e-12\n"
             "linearize\nset wr_vecnames\nwrdata start_state.txt all\n")
    text = core_deck(where, "start of the ten-cycle deck", band, code, [source_edge], stop, "start.txt",
                     "v(ref) v(fb) v(pdiv)", ring=ring, vlock=vlock, after=after)
    time, wave = spice.simulate(where, text, "start", ["ref", "fb", "pdiv"])
    fb = measure.crossings(time, wave["fb"], half)
    ref = measure.crossings(time, wave["ref"], half)
    if fb.size == 0 or ref.size == 0 or fb[0] > ref[0] or fb[0] - HAND_OVER_LEAD < DIVIDER_RELEASE + 10e-9:
        raise measure.MeasureError("the start deck's first fb edge did not come between the release and ref")
    hand_over = fb[0] - HAND_OVER_LEAD
    lines = (where.folder / "start_state.txt").read_text().splitlines()
    try:
        taken = float(lines[-1].split()[lines[0].split().index("time")])
    except (IndexError, ValueError):
        raise measure.MeasureError("the start deck's snapshot has no time column") from None
    if abs(taken - hand_over) > 1e-12:
        raise measure.MeasureError(f"the start deck's snapshot is at {taken * 1e9:.4f} ns, not at the hand-over "
                                   f"{hand_over * 1e9:.4f} ns")
    frequency = measure.frequency(measure.crossings(time, wave["pdiv"], half), 5e-9, fb[0])
    state = {node: value for node, value in spice.read_snapshot(where.folder / "start_state.txt").items()
             if node not in DRIVEN and not node.endswith("_src") and not node.startswith("xref_drive.")}
    return float(fb[0] - hand_over), float(ref[0] - source_edge), frequency, state


TILE_PATH = """
.subckt tile_path vdd vss p0 p90 p180 p270 tclk
xswbox vdd vss p0 p90 p180 p270 vss vss vss vss vdd vdd tck swbox
xtbuf vdd vss tck tclk tbuf
.ends tile_path
"""


def tile_path_state(where, state):
    """Every node of the switch box and tile buffer, named as in the tile power deck, at their operating point with
    the phases held where `state` leaves them."""
    text = spice.preamble(where, "tile-clock path at the hand-over") + TILE_PATH + "vdd vdd 0 {vdd}\n"
    text += "xdut vdd 0 p0 p90 p180 p270 tclk tile_path\ncload tclk 0 100f\n"
    phases = {phase: state[phase] for phase in ("p0", "p90", "p180", "p270")}
    text += spice.initial_conditions(phases)
    text += spice.control("tran 1p 1p", "tile_path.txt", "v(tclk)", spice.snapshot(0.0, 1e-12, "tile_path_state.txt"))
    spice.run(text, where.folder / "tile_path.sp")
    found = {node: value for node, value in spice.read_snapshot(where.folder / "tile_path_state.txt", row=0).items()
             if node.startswith("xdut.") or node == "tclk"}
    if not any(node.startswith("xdut.xswbox.") for node in found) or "xdut.tck" not in found:
        raise measure.MeasureError(f"the tile-clock path's operating point holds only {len(found)} nodes")
    return found


def cycles_deck(where, band, code, state, first_fb, ref_delay, step, step_edge, cycles):
    """The loop core at N = 16 from the hand-over, its tile phases loaded by the switch box's input stages on a
    supply of their own, so that i(vdd) is the core's. ref comes on fb at the first edge and `step` earlier from
    edge `step_edge` on; `state` is the start deck's snapshot."""
    ref = [first_fb - ref_delay + k * PERIOD - (step if k >= step_edge else 0) for k in range(cycles + 1)]
    stop = ref[-1] + ref_delay + 1e-9
    return core_deck(where, "ten cycles in lock", band, code, ref, stop, "cycles.txt",
                     "v(ref) v(fb) v(pdiv) v(vtune) i(vdd) v(up) v(dn)", state=state, load_supply="vdd_load",
                     after=spice.snapshot(0.0, 1e-12, "cycles_start.txt"))


# TILE-CLOCK PATH POWER
# The ten cycles load the phases with the switch box's input stages alone. The switch box and tile buffer run in a
# deck of their own on the settled ring at the lock voltage, on a supply of their own, and their power is added to
# the core's.

def tile_power_deck(where, band, vlock, ring, tile, stop):
    """The settled ring at vlock, run on from `ring` (its nodes), with its phases into the switch box at /1 and the
    tile buffer into 100 fF on vdd_tile, started from `tile` (their operating point), and pdiv into the divider's
    input stage."""
    vdd = where.vdd
    text = spice.preamble(where, "tile-clock path on the settled ring") + f'.include "{decks.BENCH_PARTS}"\n'
    text += TILE_PATH + "vdd vdd 0 {vdd}\nvdd_tile vdd_tile 0 {vdd}\n"
    text += f"vtune tune_src 0 dc {vlock:.6f}\nrtune tune_src vtune 10k\n"
    levels = dict(zip(("band0", "band1", "band2"), bits3(band)), ring_en=True)
    text += "".join(decks.level_source(name, name, [(0, high)], vdd) for name, high in levels.items())
    text += ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
             "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xoring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring\n"
             "xophbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf\n"
             "xload_pdiv pdiv vdd 0 bench_stage\n"
             "xdut vdd_tile 0 p0 p90 p180 p270 tclk tile_path\ncload tclk 0 100f\n")
    text += spice.initial_conditions({**ring, **tile})
    return text + spice.control(f"tran 5p {stop:.4e} 0 {LOOP_STEP * 1e12:g}p", "tile_power.txt", "v(tclk) i(vdd_tile)",
                                spice.snapshot(0.0, 1e-12, "tile_power_start.txt"))


def tile_power(where, band, vlock, ring, stop):
    """Run the tile power deck from the settled ring's nodes for `stop`: its time, tclk and supply current."""
    held = {**ring, **tile_path_state(where, ring)}
    time, wave = spice.simulate(where, tile_power_deck(where, band, vlock, ring, held, stop), "tile_power",
                                ["tclk", "ivdd"])
    spice.check_hand_over(held, spice.read_snapshot(where.folder / "tile_power_start.txt", row=0))
    return time, wave
