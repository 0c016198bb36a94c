import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import filter as loop_filter  # noqa: E402
from clockgen import loop, measure, pump, spice  # noqa: E402
from model import blocks, loopmodel  # noqa: E402

# ref comes on fb for the spur, then steps this much earlier, well inside the lock detector's threshold, so that
# the correction shows.
START_ERROR = 400e-12
CYCLES = 10
SPUR_CYCLES = 6     # from the second ref edge
STEP_EDGE = 8       # one idle cycle after the spur window
PROBES = ("ref", "fb", "pdiv", "vtune", "ivdd", "up", "dn")
# The switch box starts from an operating point with the phases held, and its phase select can take a few
# quarter-period steps before it settles at p0. Its power is read over whole tile-clock periods after that.
TILE_LEAD = 20e-9
TILE_CYCLES = 4
TILE_REGULAR = 0.01


def sampled_control(time, vtune, ref_edges, start, end):
    """vtune 1 ns before each ref edge from start to end, when the pump has been idle for most of a period, so the
    proportional step across R1 doesn't count as movement."""
    before = ref_edges[(ref_edges >= start - 1e-12) & (ref_edges <= end + 1e-12)] - 1e-9
    return np.interp(before, time, vtune)


def loop_edges(time, wave, vdd, cycles=CYCLES):
    """ref, fb and pdiv edges and the phase error at each ref edge; every ref edge must find its fb edge."""
    half = vdd / 2
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    ring_edges = measure.crossings(time, wave["pdiv"], half)
    paired, errors = measure.phase_errors(ref_edges, fb_edges, loop.PERIOD)
    if ref_edges.size != cycles + 1 or not np.array_equal(paired, ref_edges):
        raise measure.MeasureError(f"only {paired.size} of {ref_edges.size} reference edges found a feedback edge, "
                                   f"{cycles + 1} expected")
    return ref_edges, fb_edges, ring_edges, errors


def supply_power(time, current, start, end, vdd):
    """Mean power drawn from a supply between start and end, from the current into its source (negative when the
    supply delivers), with both ends interpolated."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("a supply current is not a finite waveform on its time points")
    if not time[0] <= start < end <= time[-1]:
        raise measure.MeasureError(f"the power window {start:g} s to {end:g} s lies outside the run")
    inside = (time > start) & (time < end)
    points = np.r_[start, time[inside], end]
    return -np.trapezoid(np.interp(points, time, current), points) / (end - start) * vdd


def tile_figures(time, wave, vdd, lead=TILE_LEAD, cycles=TILE_CYCLES):
    """Power of the switch box and tile buffer and the tile clock's frequency over `cycles` whole tile-clock periods
    from the first rising edge after `lead`; every period must lie within TILE_REGULAR of their mean."""
    edges = measure.crossings(time, wave["tclk"], vdd / 2)
    edges = edges[edges >= lead]
    if edges.size < cycles + 1:
        raise measure.MeasureError(f"the tile clock has {edges.size} rising edges after {lead * 1e9:g} ns, "
                                   f"{cycles + 1} needed")
    edges = edges[:cycles + 1]
    periods = np.diff(edges)
    if np.max(np.abs(periods / periods.mean() - 1)) > TILE_REGULAR:
        raise measure.MeasureError("the tile clock's periods are not yet regular: "
                                   + " ".join(f"{period * 1e12:.1f}" for period in periods) + " ps")
    return {"tile_power_mw": supply_power(time, wave["ivdd"], edges[0], edges[-1], vdd) * 1e3,
            "tclk_mhz": cycles / (edges[-1] - edges[0]) / 1e6}


def cycle_figures(time, wave, vdd, kvco, tile):
    """Count, spur, correction and power of the ten-cycle run, in print order, and the notes printed before them.
    tile holds the figures of the tile-clock path (tile_figures), whose power is added to the core's."""
    if np.shape(wave["vtune"]) != np.shape(time) or not np.all(np.isfinite(wave["vtune"])):
        raise measure.MeasureError("the ten-cycle run's vtune is not a finite waveform on its time points")
    ref_edges, fb_edges, ring_edges, errors = loop_edges(time, wave, vdd)
    figures, notes = {}, []
    worst, counts = measure.count_error(ring_edges, fb_edges[fb_edges > ref_edges[0] - loop.PERIOD / 2], loop.N)
    notes.append("ring cycles per reference cycle: " + " ".join(map(str, counts)))
    notes.append("phase error at each ref edge: " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps")
    figures["count_error"] = worst

    # LOCKED WINDOW
    start, end = ref_edges[1], ref_edges[1] + SPUR_CYCLES * loop.PERIOD
    inside = (ref_edges >= start - 1e-12) & (ref_edges <= end + 1e-12)
    control = sampled_control(time, wave["vtune"], ref_edges, start, end)
    figures["locked_error_ps"] = np.max(np.abs(errors[inside])) * 1e12
    figures["locked_drift_mv"] = (control.max() - control.min()) * 1e3
    beta, _ = measure.phase_tone(ring_edges, loop.FREF, start, end)
    figures["phase_tone_mrad"] = beta * 1e3
    figures["ref_spur_dbc"] = measure.sideband_dbc(beta)
    ripple = measure.tone_amplitude(time, wave["vtune"], loop.FREF, start, end)
    figures["ripple_uv"] = ripple * 1e6
    figures["ripple_spur_dbc"] = measure.spur_dbc(ripple, kvco, loop.FREF)

    # CORRECTION
    # After a phase step the control voltage rises and comes back within a few cycles, so its largest excursion
    # from the sample before the step is the correction.
    control = sampled_control(time, wave["vtune"], ref_edges, ref_edges[STEP_EDGE], ref_edges[-1])
    figures["start_phase_error_ps"] = errors[STEP_EDGE] * 1e12
    figures["correction_mv"] = measure.correction(control, errors[STEP_EDGE]) * 1e3
    figures["control_end_mv"] = (control[-1] - control[0]) * 1e3

    # POWER
    figures["core_power_mw"] = supply_power(time, wave["ivdd"], ref_edges[1], ref_edges[-1], vdd) * 1e3
    figures.update(tile)
    figures["power_mw"] = figures["core_power_mw"] + tile["tile_power_mw"]
    return figures, notes


def ten_cycles(where, point, first_fb, ref_delay):
    """Ten cycles of the loop core started in lock, ref stepped START_ERROR earlier at edge STEP_EDGE: the
    waveforms."""
    state = point["state"]
    text = loop.cycles_deck(where, point["band"], point["code"], state, first_fb, ref_delay, START_ERROR, STEP_EDGE,
                            CYCLES)
    time, wave = spice.simulate(where, text, "cycles", list(PROBES))
    spice.check_hand_over(state, spice.read_snapshot(where.folder / "cycles_start.txt", row=0))
    return time, wave


def tile_path(where, band, vlock, ring):
    """The tile-clock path's figures from its own deck on the settled ring."""
    stop = TILE_LEAD + (TILE_CYCLES + 1.5) / (loop.N * loop.FREF)
    return tile_figures(*loop.tile_power(where, band, vlock, ring, stop), where.vdd)


# MODEL ON THE SAME STEP
# The model starts at the step, in its own lock, with the transistor run's error at the step edge, and is compared
# over the two comparisons that follow.
MODEL_RELEASE = 62e-9    # hold falls 8 ns before the first ref edge, 30 ns or more after the model's ring starts
MODEL_CYCLES = CYCLES - STEP_EDGE
PLACEMENT_RUNS = 3
# The model's fb edges land on the analog step after each ring edge, up to its usual 31 ps late, so the
# comparison holds the step at 2 ps, under 1% of the movement after the step.
MODEL_STEP = 2e-12
PLACEMENT_TOLERANCE = 2e-12


def loop_delays(time, wave, vdd, first, last):
    """PFD edge delay and shortest pulse, and divider delay, as the model's block benches define them, from the
    comparisons at ref edges first to last of the ten-cycle run."""
    ref_edges, fb_edges, ring_edges, _ = loop_edges(time, wave, vdd)
    half = vdd / 2
    rises = {side: measure.crossings(time, wave[side], half) for side in ("up", "dn")}
    falls = {side: measure.crossings(time, wave[side], half, "fall") for side in ("up", "dn")}
    delays, widths, divider = [], [], []
    for ref in ref_edges[first:last + 1]:
        fb = fb_edges[np.argmin(np.abs(fb_edges - ref))]
        pulse = []
        for side, edge in (("up", ref), ("dn", fb)):
            near = rises[side][(rises[side] > edge - 0.5e-9) & (rises[side] < edge + 2e-9)]
            if near.size == 0:
                raise measure.MeasureError(f"no {side} pulse at the comparison at {ref * 1e9:.2f} ns")
            after = falls[side][falls[side] > near[0]]
            if after.size == 0:
                raise measure.MeasureError(f"the {side} pulse at {ref * 1e9:.2f} ns never ends")
            delays.append(near[0] - edge)
            pulse.append(after[0] - near[0])
        # The later of the two pulses lasts only the reset delay, which is the model's minimum pulse.
        widths.append(min(pulse))
        clocks = ring_edges[ring_edges < fb]
        if clocks.size == 0:
            raise measure.MeasureError("an fb edge came before any pdiv edge")
        divider.append(fb - clocks[-1])
    return {"edge_delay": float(np.mean(delays)), "min_pulse": float(np.median(widths)),
            "divider": float(np.mean(divider))}


def model_row(where, row):
    """The band's row of the model's table from the points measured around the lock voltage ({V: Hz}), and the
    span of those points. Outside them the row carries on the end segments' lines, which a run that stays
    between the points never reads."""
    volts = np.asarray(blocks.table_volts(where))
    known = np.array(sorted(row))
    values = np.array([row[v] for v in known])
    if known.size < 2 or not all(np.any(np.isclose(v, volts)) for v in known):
        raise measure.MeasureError(f"the oscillator row needs two points of the model's table, got {known}")
    if not np.all(np.diff(values) > 0):
        raise measure.MeasureError("the band does not speed up with vtune between the row's points")
    below = values[0] + (volts - known[0]) * (values[1] - values[0]) / (known[1] - known[0])
    above = values[-1] + (volts - known[-1]) * (values[-1] - values[-2]) / (known[-1] - known[-2])
    frequencies = np.where(volts < known[0], below, np.where(volts > known[-1], above, np.interp(volts, known, values)))
    if not np.all(frequencies > 0):
        raise measure.MeasureError("the row's end segments reach zero inside the model's table")
    return frequencies.tolist(), (float(known[0]), float(known[-1]))


def pump_volts(where):
    """vcp points of the model's pump curves."""
    return np.round(np.arange(0.0, where.vdd + 1e-9, 0.05), 3)


def model_params(where, band, code, row, currents, delays):
    """Model parameters of this corner from this bench's decks. A fixed-code run reads only the band and code in
    use, so every row and code of the tables holds those. late is read by no controller in a fixed-code run, so
    its threshold is left at the specification's 1 ns."""
    frequencies, span = model_row(where, row)
    params = {"run": f"signoff sim signoff/clockgen.toml cycles --corner {where.name}", "corner": where.name,
              "vdd": where.vdd, "temp": where.temp, "models": blocks.models_lines(where),
              "oscillator": {"volts": blocks.table_volts(where), "table": [frequencies] * 8},
              "pump": {"volts": currents["volts"], "up": {c: currents["up"][code] for c in range(8)},
                       "down": {c: currents["down"][code] for c in range(8)}},
              "pfd": {"edge_delay": delays["edge_delay"], "min_pulse": delays["min_pulse"],
                      "late_lag": 1e-9 - delays["min_pulse"], "late_lead": 1e-9 - delays["min_pulse"],
                      "late_delay": 100e-12},
              "divider": {"delay": delays["divider"]}}
    # The hold preset is the model's own lock voltage, so the model starts in lock.
    vlock = loopmodel.lock_voltage(params, band, loop.N * loop.FREF)
    if vlock is None or not span[0] <= vlock <= span[1]:
        raise measure.MeasureError("the model's lock voltage lies outside the measured points of its row")
    params["vpre"] = vlock
    return params, span


def model_step(params, band, code, start_error, folder):
    """The model from lock with fb start_error after a ref edge: its phase errors at that edge and the
    MODEL_CYCLES after it, and its control voltage sampled as the transistor run's."""
    first_ref = loopmodel.ref_edge_after(MODEL_RELEASE)
    stop = first_ref + MODEL_CYCLES * loop.PERIOD + 2e-9
    start = start_error
    # Short runs place the ring's start, as in the settling comparison: each first error corrects the fixed-code
    # placement for the trap method's small frequency error over the ring's lead-in.
    for duration in [first_ref + 2e-9] * PLACEMENT_RUNS + [stop]:
        fixed = loopmodel.fixed_step(params, band, code, loop.N - 8, start, MODEL_RELEASE)
        trace = loopmodel.run(params, [], duration, folder, name="model_step", fixed=fixed, max_step=MODEL_STEP)
        paired, errors = trace.errors()
        keep = paired > first_ref - loop.PERIOD / 2
        paired, errors = paired[keep], errors[keep]
        if paired.size == 0 or abs(paired[0] - first_ref) > 1e-12:
            raise measure.MeasureError("the model gave no comparison at its first ref edge")
        if duration == stop:
            break
        start -= errors[0] - start_error
    print(f"# model start error {errors[0] * 1e12:.1f} ps against {start_error * 1e12:.1f} ps")
    if abs(errors[0] - start_error) > PLACEMENT_TOLERANCE:
        raise measure.MeasureError("the model's start could not be placed on the transistor run's error")
    if paired.size != MODEL_CYCLES + 1:
        raise measure.MeasureError(f"the model paired {paired.size} edges after its start, not {MODEL_CYCLES + 1}")
    control = sampled_control(*trace.vtune, paired, paired[0], paired[-1])
    return errors, control, trace.vtune


def step_agreement(errors, model_errors, correction, model_correction):
    """The model against the transistor run after the step, in percent of the transistor run's own response:
    the largest difference in phase movement from the step edge against the transistor run's largest movement,
    and the difference in correction against its correction."""
    errors, model_errors = np.asarray(errors, dtype=float), np.asarray(model_errors, dtype=float)
    if errors.size < 2 or errors.shape != model_errors.shape or not np.all(np.isfinite(errors + model_errors)):
        raise measure.MeasureError("the comparison needs the same number of finite errors from both runs")
    moved, model_moved = errors[0] - errors[1:], model_errors[0] - model_errors[1:]
    largest = moved[np.argmax(np.abs(moved))]
    if not np.sign(errors[0]) * largest > 0:
        raise measure.MeasureError("the transistor run's phase did not move toward lock after the step")
    if not correction > 0:
        raise measure.MeasureError("the transistor run has no correction to compare with")
    phase = 100 * float(np.max(np.abs(model_moved - moved))) / abs(largest)
    return phase, 100 * abs(model_correction - correction) / correction


def comparison(where, point, time, wave, currents):
    """The model's figures on the ten-cycle run's step, and its agreement with the transistor run."""
    ref_edges, _, _, errors = loop_edges(time, wave, where.vdd)
    delays = loop_delays(time, wave, where.vdd, 1, STEP_EDGE - 1)
    print(f"# model from this bench: PFD edge {delays['edge_delay'] * 1e12:.0f} ps, minimum pulse "
          f"{delays['min_pulse'] * 1e12:.0f} ps, divider {delays['divider'] * 1e12:.0f} ps (locked cycles 1 to "
          f"{STEP_EDGE - 1}); band {point['band']} at "
          + ", ".join(f"{v:g} V: {f / 1e6:.1f} MHz" for v, f in point["row"].items())
          + f"; pump code {point['code']}")
    params, span = model_params(where, point["band"], point["code"], point["row"], currents, delays)
    loopmodel.write_params(params, where.folder / "model_params.json")
    model_errors, control, vtune = model_step(params, point["band"], point["code"], errors[STEP_EDGE], where.folder)
    if np.min(vtune[1]) < span[0] or np.max(vtune[1]) > span[1]:
        raise measure.MeasureError("the model's vtune left the measured points of its row")
    model_correction = measure.correction(control, model_errors[0])
    after = errors[STEP_EDGE:]
    transistor = sampled_control(time, wave["vtune"], ref_edges, ref_edges[STEP_EDGE], ref_edges[-1])
    correction = measure.correction(transistor, after[0])
    slope = loopmodel.gain(params, point["band"], params["vpre"])
    print(f"# model lock voltage {params['vpre']:.4f} V, Kvco {slope / 1e6:.0f} MHz/V; phase error from the step edge, "
          "transistors: " + " ".join(f"{e * 1e12:.1f}" for e in after)
          + " ps, model: " + " ".join(f"{e * 1e12:.1f}" for e in model_errors) + " ps")
    phase, correcting = step_agreement(after, model_errors, correction, model_correction)
    figures = {"model_correction_mv": model_correction * 1e3, "model_phase_pct": phase,
               "model_correction_pct": correcting, "model_error_pct": max(phase, correcting)}
    return figures


def main():
    where = spice.corner()
    point = loop.lock_point(where, loop.N, row_volts=blocks.table_volts(where))
    band, code, vlock, kvco = point["band"], point["code"], point["vlock"], point["kvco"]
    print("# form: every block on transistors, started in lock")
    print(f"# vpre {point['vpre']:.3f} V, f(vpre) by band: "
          + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in point["frequencies"].items()) + " MHz")
    print("# sweep counts: " + ", ".join(f"{b}: {c}" for b, c in point["counts"].items())
          + f"; speed class {point['speed']}")
    print(f"# band {band}, pump code {code} from the code table, lock voltage {vlock:.4f} V "
          f"(secant estimate {point['estimate']:.4f} V), Kvco {kvco / 1e6:.0f} MHz/V")
    spice.figure("band", band)
    spice.figure("pump_code", code)
    spice.figure("lock_voltage_v", vlock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)

    # The filter and the pump curves run beside the ring and loop decks.
    with ThreadPoolExecutor(spice.workers(2)) as pool:
        beside = pool.submit(lambda: (loop_filter.filter_figures(where, band, vlock, kvco),
                                      pump.currents(where, codes=[code], volts=pump_volts(where))))
        settled, ring = loop.settled_ring(where, band, vlock, point["ring_state"])
        spice.figure("settled_mhz", settled / 1e6, 6)
        tile = pool.submit(tile_path, where, band, vlock, ring)
        first_fb, ref_delay, starting, point["state"] = loop.start(where, band, code, vlock, ring, settled)
        print(f"# first fb edge {first_fb * 1e9:.4f} ns after the hand-over, ref drive delay "
              f"{ref_delay * 1e12:.1f} ps")
        spice.figure("start_mhz", starting / 1e6, 6)
        time, wave = ten_cycles(where, point, first_fb, ref_delay)
        filtered, currents = beside.result()
        tiled = tile.result()
    figures, notes = cycle_figures(time, wave, where.vdd, kvco, tiled)
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        spice.figure(name, value)
    for name, value in filtered.items():
        spice.figure(name, value)
    for name, value in comparison(where, point, time, wave, currents).items():
        spice.figure(name, value)


if __name__ == "__main__":
    main()
