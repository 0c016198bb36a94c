import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import loop, measure, spice  # noqa: E402

# ref comes on fb for the spur, then steps this much earlier, well inside the lock detector's threshold, so that
# the correction shows.
START_ERROR = 400e-12
CYCLES = 10
SPUR_CYCLES = 6     # from the second ref edge
STEP_EDGE = 8       # one idle cycle after the spur window


def sampled_control(time, vtune, ref_edges, start, end):
    """vtune 1 ns before each ref edge from start to end, when the pump has been idle for most of a period, so the
    proportional step across R1 doesn't count as movement."""
    before = ref_edges[(ref_edges >= start - 1e-12) & (ref_edges <= end + 1e-12)] - 1e-9
    return np.interp(before, time, vtune)


def ten_cycles(where, point, first_fb, ref_delay):
    """Spur, count, correction and power from ten cycles of the whole clock generator started in lock, ref stepped
    START_ERROR earlier at edge STEP_EDGE."""
    state = loop.top_level_state(point["state"])
    state.update(loop.tile_path_state(where, point["state"]))
    text = loop.cycles_deck(where, point["band"], point["code"], state, first_fb, ref_delay, START_ERROR, STEP_EDGE,
                            CYCLES)
    time, wave = spice.simulate(where, text, "cycles", ["ref", "fb", "pdiv", "vtune", "ivdd", "tclk"])
    spice.check_hand_over(state, spice.read_snapshot(where.folder / "cycles_start.txt", row=0))
    half = where.vdd / 2
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    ring_edges = measure.crossings(time, wave["pdiv"], half)
    paired, errors = measure.phase_errors(ref_edges, fb_edges, loop.PERIOD)
    if paired.size < CYCLES + 1 or ref_edges.size != CYCLES + 1 or not np.array_equal(paired, ref_edges):
        raise measure.MeasureError(f"only {paired.size} of {ref_edges.size} reference edges found a feedback edge")

    worst, counts = measure.count_error(ring_edges, fb_edges[fb_edges > paired[0] - loop.PERIOD / 2], loop.N)
    print("# ring cycles per reference cycle: " + " ".join(map(str, counts)))
    print("# phase error at each ref edge: " + " ".join(f"{e * 1e12:.1f}" for e in errors) + " ps")
    spice.figure("count_error", worst)

    # LOCKED WINDOW
    start, end = paired[1], paired[1] + SPUR_CYCLES * loop.PERIOD
    inside = (paired >= start - 1e-12) & (paired <= end + 1e-12)
    control = sampled_control(time, wave["vtune"], ref_edges, start, end)
    spice.figure("locked_error_ps", np.max(np.abs(errors[inside])) * 1e12)
    spice.figure("locked_drift_mv", (control.max() - control.min()) * 1e3)
    beta, _ = measure.phase_tone(ring_edges, loop.FREF, start, end)
    spice.figure("phase_tone_mrad", beta * 1e3)
    spice.figure("ref_spur_dbc", measure.sideband_dbc(beta))
    ripple = measure.tone_amplitude(time, wave["vtune"], loop.FREF, start, end)
    spice.figure("ripple_uv", ripple * 1e6)
    spice.figure("ripple_spur_dbc", measure.spur_dbc(ripple, point["kvco"], loop.FREF))

    # CORRECTION
    # After a phase step the control voltage rises and comes back within a few cycles, so its largest excursion
    # from the sample before the step is the correction.
    control = sampled_control(time, wave["vtune"], ref_edges, paired[STEP_EDGE], paired[-1])
    spice.figure("start_phase_error_ps", errors[STEP_EDGE] * 1e12)
    spice.figure("correction_mv", measure.correction(control, errors[STEP_EDGE]) * 1e3)
    spice.figure("control_end_mv", (control[-1] - control[0]) * 1e3)

    # POWER
    settled, end = paired[1], paired[-1]
    inside = (time >= settled) & (time <= end)
    power = -np.trapezoid(wave["ivdd"][inside], time[inside]) / (end - settled) * where.vdd
    spice.figure("power_mw", power * 1e3)
    spice.figure("tclk_mhz", measure.frequency(measure.crossings(time, wave["tclk"], half), settled, end) / 1e6)


def main():
    where = spice.corner()
    point = loop.lock_point(where, loop.N)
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

    settled, ring = loop.settled_ring(where, band, vlock)
    spice.figure("settled_mhz", settled / 1e6, 6)
    first_fb, ref_delay, starting, point["state"] = loop.start(where, band, code, vlock, ring, settled)
    print(f"# first fb edge {first_fb * 1e9:.4f} ns after the hand-over, ref drive delay {ref_delay * 1e12:.1f} ps")
    spice.figure("start_mhz", starting / 1e6, 6)
    ten_cycles(where, point, first_fb, ref_delay)


if __name__ == "__main__":
    main()
