import numpy as np

from clockgen import decks, measure, spice

# STATIC CURRENTS
UNIT = 12e-6
VOLTS = tuple(round(0.2 + 0.1 * step, 2) for step in range(15))
WINDOW = (0.45, 1.25)
SWEEP_STEP = 0.01


def nominal(code):
    """Pump current of a code as the controller counts it, (code + 1) x 12 uA."""
    if not 0 <= code <= 7:
        raise measure.MeasureError(f"pump code {code} lies outside 0 to 7")
    return (code + 1) * UNIT


def code_levels(code):
    """The pump0 to pump2 nets for a code, LSB first; the shared code0 to code2 nets when code is None."""
    if code is None:
        return [f"code{bit}" for bit in range(3)]
    return ["hi" if code >> bit & 1 else "lo" for bit in range(3)]


def pump_stage(name, code, up, up_b, dn, dn_b, vcp, filter_input=None):
    """One cp out of hold with its own bias and filter, the ring's V-to-I gate on vtune. The filter takes vcp
    unless filter_input names a node after a probe."""
    pump0, pump1, pump2 = code_levels(code)
    return (f"xbias_{name} vdd 0 ib_cp_{name} ib_amp_{name} ib_ring_{name} bias\n"
            f"xring_{name} ib_ring_{name} ib_ring_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"xcp_{name} vdd 0 {up} {up_b} {dn} {dn_b} {pump0} {pump1} {pump2} lo ib_cp_{name} ib_amp_{name} "
            f"{vcp} vc1_{name} cp\n"
            f"xlf_{name} {filter_input or vcp} vc1_{name} vtune_{name} 0 lf\n"
            f"cvtune_{name} vtune_{name} 0 30f\n")


def currents_deck(where, codes, low, high, step):
    """One cp steered up and one steered down, vcp forced through a 0 V probe, swept once for each code."""
    text = spice.preamble(where, "pump currents over vcp") + "vdd vdd 0 {vdd}\n"
    text += decks.level_source("hi", "hi", [(0, True)], where.vdd)
    text += decks.level_source("lo", "lo", [(0, False)], where.vdd)

    # Static code bits are changed between sweeps with alter, so the deck is parsed once for all codes.
    for bit in range(3):
        text += f"vcode{bit} code{bit}_src 0 dc 0\nrcode{bit} code{bit}_src code{bit} 1000\n"
    text += f"vsweep vsweep 0 {low:g}\n"
    for direction, (up, up_b, dn, dn_b) in (("up", ("hi", "lo", "lo", "hi")), ("down", ("lo", "hi", "hi", "lo"))):
        text += pump_stage(direction, None, up, up_b, dn, dn_b, f"vcp_{direction}")
        text += f"vm_{direction} vcp_{direction} vsweep 0\n"

    text += ".control\nset wr_singlescale\n"
    for code in codes:
        for bit in range(3):
            text += f"alter vcode{bit} dc = {where.vdd if code >> bit & 1 else 0:g}\n"
        text += f"dc vsweep {low:g} {high:g} {step:g}\nwrdata pump_currents_{code}.txt i(vm_up) i(vm_down)\n"
    return text + ".endc\n.end\n"


def sweep_step(volts):
    """The sweep step: the spacing of the voltages asked for when they lie on one grid, 10 mV otherwise."""
    volts = np.unique(np.round(np.asarray(volts, dtype=float), 6))
    if volts.size > 1:
        spacing = np.diff(volts)
        if np.allclose(spacing, spacing[0], atol=1e-6) and spacing[0] >= SWEEP_STEP - 1e-9:
            return float(spacing[0])
    return SWEEP_STEP


def currents(where, codes=range(8), volts=VOLTS):
    """Up and down currents of the real cp at this corner: current into vcp with up steered on, and out of vcp
    with dn steered on, the other switch off, for each code at each vcp."""
    codes = [int(code) for code in codes]
    volts = np.asarray(volts, dtype=float)
    if not codes or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("the pump table needs at least one code and one finite voltage")
    for code in codes:
        nominal(code)
    step = sweep_step(volts)
    low, high = float(volts.min()), float(volts.max())
    if high - low < step:
        high = low + step
    spice.run(currents_deck(where, codes, low, high, step), where.folder / "pump_currents.sp")

    table = {"volts": [float(v) for v in volts], "up": {}, "down": {}}
    for code in codes:
        sweep, wave = measure.read_table(where.folder / f"pump_currents_{code}.txt", ["up", "down"])
        if sweep.size < 2 or sweep[0] > low + 1e-6 or sweep[-1] < volts.max() - 1e-6:
            raise measure.MeasureError(f"the vcp sweep of code {code} did not cover the voltages asked for")
        table["up"][code] = [float(i) for i in np.interp(volts, sweep, wave["up"])]
        table["down"][code] = [float(i) for i in np.interp(volts, sweep, -wave["down"])]
    return table


def window_errors(table, window=WINDOW):
    """Largest error of the up and down currents against the nominal, and of up against down, in percent, over
    the voltages of the table that lie inside the window. The mismatch is taken against the smaller of the two
    currents' mean and the nominal, or against the nominal where the mean is not positive."""
    volts = np.asarray(table["volts"], dtype=float)
    inside = (volts >= window[0] - 1e-9) & (volts <= window[1] + 1e-9)
    if not inside.any():
        raise measure.MeasureError("no voltage of the pump table lies inside the window")
    if set(table["up"]) != set(table["down"]):
        raise measure.MeasureError("the up and down tables hold different codes")
    error, mismatch = 0.0, 0.0
    for code in table["up"]:
        up = np.asarray(table["up"][code], dtype=float)
        down = np.asarray(table["down"][code], dtype=float)
        if up.shape != volts.shape or down.shape != volts.shape or not np.all(np.isfinite(up) & np.isfinite(down)):
            raise measure.MeasureError(f"code {code} has no finite current at every voltage")
        target = nominal(code)
        error = max(error, float(np.max(np.abs(np.concatenate([up[inside], down[inside]]) - target))) / target * 100)

        # A broken pump's up and down currents can cancel, and then their mean gives no scale.
        mean = (up[inside] + down[inside]) / 2
        scale = np.where(mean > 0, np.minimum(mean, target), target)
        mismatch = max(mismatch, float(np.max(np.abs(up[inside] - down[inside]) / scale)) * 100)
    return {"error_pct": error, "mismatch_pct": mismatch}


def compliance(volts, current, share=0.9):
    """Lowest and highest vcp between which the current stays above share of its largest value; the span that
    holds the peak when the current dips more than once."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or volts.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("compliance needs matching, finite voltage and current arrays")
    if not np.all(np.diff(volts) > 0):
        raise measure.MeasureError("compliance needs voltages in rising order")
    peak = int(np.argmax(current))
    if current[peak] <= 0:
        raise measure.MeasureError("the pump delivers no current at any voltage")
    good = current >= share * current[peak]
    first = peak
    while first > 0 and good[first - 1]:
        first -= 1
    last = peak
    while last < volts.size - 1 and good[last + 1]:
        last += 1
    return float(volts[first]), float(volts[last])


# LONG PULSES
PERIOD = 20e-9
ERROR = 8e-9
CYCLES = 5
RECOVERY = 2
STARTS = (0.45, 0.85, 1.25)
DIRECTIONS = ("up", "down")


def fb_edges(direction, cycles=CYCLES, error=ERROR, period=PERIOD):
    """fb rising edges that lag ref (up) or lead it (down) by error for a run of cycles, then align with it."""
    sign = 1 if direction == "up" else -1
    run = [(k + 1) * period + sign * error for k in range(cycles)]
    return run + [(cycles + k + 1) * period for k in range(RECOVERY)]


def long_pulses_deck(where, code, starts=STARTS):
    """For each direction and start voltage, the real PFD and cp with their bias into the real filter, C1 started
    there. ref runs at 50 MHz and fb lags or leads it by 8 ns."""
    stop = (CYCLES + RECOVERY + 0.75) * PERIOD
    text = spice.preamble(where, "pump under long pulses") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.level_source("hi", "hi", [(0, True)], where.vdd)
    text += decks.level_source("lo", "lo", [(0, False)], where.vdd)
    ics, probes = [], []
    for direction in DIRECTIONS:
        for index, volts in enumerate(starts):
            name = f"{direction}{index}"
            text += decks.clock_source(f"ref_{name}", f"ref_{name}", PERIOD, delay=PERIOD - 50e-12)
            text += decks.pulse_train(f"fb_{name}", f"fb_{name}", fb_edges(direction), 2e-9, where.vdd)
            text += (f"xpfd_{name} vdd 0 ref_{name} fb_{name} lo up_{name} upb_{name} dn_{name} dnb_{name} late_{name} pfd\n"
                     f"clate_{name} late_{name} 0 5f\n"
                     f"vm_{name} vcp_{name} vlf_{name} 0\n")
            text += pump_stage(name, code, f"up_{name}", f"upb_{name}", f"dn_{name}", f"dnb_{name}", f"vcp_{name}",
                               f"vlf_{name}")
            ics += [f"v(vc1_{name})={volts}", f"v(vlf_{name})={volts}", f"v(vtune_{name})={volts}"]
            probes += [f"v(vlf_{name})", f"v(xcp_{name}.dm)", f"i(vm_{name})", f"v(up_{name})", f"v(dn_{name})"]
    text += ".ic " + " ".join(ics) + "\n"
    return text + spice.control(f"tran 20p {stop:.4e} 0 100p", "pump_pulses.txt", " ".join(probes))


# MEASUREMENTS
def comparison_starts(time, up, dn, level):
    """Times at which up or dn rises while the other is low, one for each comparison."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.shape != dn.shape:
        raise measure.MeasureError("up and dn need the same number of samples")
    return measure.crossings(time, np.maximum(up, dn), level, "rise")


def walk(time, vcp, dummy, starts, window=WINDOW, before=0.1e-9):
    """Largest |dummy - vcp| just before a comparison starts, over the starts with vcp inside the window; None
    when vcp lies outside the window at every start."""
    time = np.asarray(time, dtype=float)
    starts = np.asarray(starts, dtype=float) - before
    starts = starts[(starts >= time[0]) & (starts <= time[-1])]
    at_vcp = np.interp(starts, time, vcp)
    at_dummy = np.interp(starts, time, dummy)
    inside = (at_vcp >= window[0]) & (at_vcp <= window[1])
    if not inside.any():
        return None
    return float(np.max(np.abs(at_dummy[inside] - at_vcp[inside])))


def charge_error(time, current, vcp, up, dn, begin, end, volts, up_table, down_table, level):
    """Charge into the filter from begin to end against the charge that the static up and down currents give over
    the same vcp and switch waveforms, as a signed share."""
    time = np.asarray(time, dtype=float)
    current, vcp, up, dn = (np.asarray(wave, dtype=float) for wave in (current, vcp, up, dn))
    if not time.shape == current.shape == vcp.shape == up.shape == dn.shape:
        raise measure.MeasureError("the pulse waveforms need the same number of samples")
    span = (time >= begin) & (time <= end)
    if np.count_nonzero(span) < 3:
        raise measure.MeasureError(f"fewer than three samples from {begin:g} s to {end:g} s")
    static = np.interp(vcp, volts, up_table) * (up > level) - np.interp(vcp, volts, down_table) * (dn > level)
    expected = np.trapezoid(static[span], time[span])
    if expected == 0:
        raise measure.MeasureError(f"no charge expected from {begin:g} s to {end:g} s")
    return float(np.trapezoid(current[span], time[span]) / expected - 1)


def long_pulses(where, code=7, starts=STARTS):
    """Dummy-node walk and charge of the real PFD, cp and filter during runs of 8 ns errors of either sign, from C1
    started at each voltage of starts, with the static currents at the same corner. The walk is None when no run of
    one direction starts a comparison with vcp inside the window."""
    grid = np.round(np.arange(0.0, where.vdd + 1e-6, SWEEP_STEP), 6)
    static = currents(where, [code], grid)
    names = [f"{probe}_{direction}{index}" for direction in DIRECTIONS for index in range(len(starts))
             for probe in ("vcp", "dummy", "current", "up", "dn")]
    time, wave = spice.simulate(where, long_pulses_deck(where, code, starts), "pump_pulses", names)

    level = where.vdd / 2
    walks = {direction: [] for direction in DIRECTIONS}
    result = {"charge_pct": {direction: [] for direction in DIRECTIONS}, "starts": list(starts),
              "static": static}
    for direction in DIRECTIONS:
        for index in range(len(starts)):
            vcp, dummy, current, up, dn = (wave[f"{probe}_{direction}{index}"]
                                           for probe in ("vcp", "dummy", "current", "up", "dn"))
            begins = comparison_starts(time, up, dn, level)
            if begins.size < CYCLES + 1:
                raise measure.MeasureError(f"{direction} run from {starts[index]} V gave {begins.size} comparisons")
            walks[direction].append(walk(time, vcp, dummy, begins))
            error = charge_error(time, current, vcp, up, dn, begins[0] - 0.1e-9, begins[CYCLES] - 0.1e-9,
                                 grid, static["up"][code], static["down"][code], level)
            result["charge_pct"][direction].append(error * 100)
    # A pump that drives vcp out of the window in every run of one direction leaves the walk unmeasured.
    inside = [value for values in walks.values() for value in values if value is not None]
    whole = all(any(value is not None for value in walks[direction]) for direction in DIRECTIONS)
    result["walk_mv"] = max(inside) * 1e3 if whole else None
    result["walks_mv"] = {direction: [None if value is None else value * 1e3 for value in values]
                          for direction, values in walks.items()}
    return result


def measured_walk(result):
    """The walk of a long-pulse result in mV. A pump that drove vcp out of the window in every run of one
    direction left it unmeasured, and that fails."""
    if result.get("walk_mv") is None:
        raise measure.MeasureError("no run of one direction starts a comparison with vcp inside the window, "
                                   "so the walk can't be measured")
    return result["walk_mv"]
