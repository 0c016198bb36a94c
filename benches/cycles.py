import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import loop, measure, spice  # noqa: E402

# The release is placed N ring periods ahead of the first ref edge; the divider's own delay then starts fb a few
# hundred ps late.
START_ERROR = 0.0
CYCLES = 10


def main():
    where = spice.corner()
    point = loop.lock_point(where, loop.N)
    band, vlock, kvco = point["band"], point["vlock"], point["kvco"]
    print("# form: every block on transistors, started in lock")
    print(f"# vpre {point['vpre']:.3f} V, f(vpre) by band: "
          + ", ".join(f"{b}: {f / 1e6:.0f}" for b, f in point["frequencies"].items()) + " MHz")
    print(f"# band {band}, lock voltage {vlock:.4f} V (secant estimate {point['estimate']:.4f} V), "
          f"Kvco {kvco / 1e6:.0f} MHz/V")
    spice.figure("band", band)
    spice.figure("lock_voltage_v", vlock)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)

    code = loop.pump_code(kvco)
    spice.figure("pump_code", code)
    text, first_ref, stop = loop.cycles_deck(where, band, code, vlock, START_ERROR, CYCLES)
    time, wave = spice.simulate(where, text, "cycles", ["ref", "fb", "pdiv", "vtune", "ivdd", "tclk"])
    half = where.vdd / 2
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    ring_edges = measure.crossings(time, wave["pdiv"], half)
    paired, errors = measure.phase_errors(ref_edges, fb_edges, loop.PERIOD)
    if paired.size < CYCLES:
        raise measure.MeasureError(f"only {paired.size} reference edges found a feedback edge")

    worst, counts = measure.count_error(ring_edges, fb_edges[fb_edges > first_ref - loop.PERIOD / 2], loop.N)
    print("# ring cycles per reference cycle: " + " ".join(map(str, counts)))
    spice.figure("count_error", worst)

    # The control voltage is read 1 ns before each ref edge, when the pump has been idle for most of a period,
    # so the proportional step across R1 doesn't count as movement. After a phase step it rises and comes back
    # within the ten cycles, so its largest excursion is the correction.
    start, end = paired[0], paired[0] + CYCLES * loop.PERIOD
    before = ref_edges[(ref_edges >= start - 1e-12) & (ref_edges <= end + 1e-12)] - 1e-9
    control = np.interp(before, time, wave["vtune"])
    spice.figure("start_phase_error_ps", errors[0] * 1e12)
    spice.figure("correction_mv", measure.correction(control, errors[0]) * 1e3)
    spice.figure("control_end_mv", (control[-1] - control[0]) * 1e3)

    inside = (time >= start) & (time <= end)
    power = -np.trapezoid(wave["ivdd"][inside], time[inside]) / (end - start) * where.vdd
    spice.figure("power_mw", power * 1e3)

    # SPUR
    beta, _ = measure.phase_tone(ring_edges, loop.FREF, start + 2 * loop.PERIOD, end)
    spice.figure("phase_tone_mrad", beta * 1e3)
    spice.figure("ref_spur_dbc", measure.sideband_dbc(beta))
    ripple = measure.tone_amplitude(time, wave["vtune"], loop.FREF, start + 2 * loop.PERIOD, end)
    spice.figure("ripple_uv", ripple * 1e6)
    spice.figure("ripple_spur_dbc", measure.spur_dbc(ripple, kvco, loop.FREF))

    tclk_edges = measure.crossings(time, wave["tclk"], half)
    spice.figure("tclk_mhz", measure.frequency(tclk_edges, start, end) / 1e6)


if __name__ == "__main__":
    main()
