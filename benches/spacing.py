import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, loop, measure, spice  # noqa: E402

PHASES = ("p0", "p90", "p180", "p270")


def main():
    where = spice.corner()
    target = loop.N * loop.FREF
    band, _ = loop.choose_band(where, target)
    fit, _, _ = loop.fit_oscillator(where, band)
    vlock = loop.lock_voltage(fit, target)
    print(f"# band {band} at {vlock:.4f} V for {target / 1e6:.0f} MHz, mismatch off")

    sweep = decks.Sweep([(band, vlock)], settle=10e-9, window=20e-9, probes=PHASES, loads="blocks")
    frequencies, time, wave = sweep.run(where, "spacing")
    _, start, stop = sweep.times(0)
    inside = (time >= start) & (time <= stop)
    edges = {phase: measure.crossings(time[inside], wave[phase][inside], where.vdd / 2) for phase in PHASES}
    errors = measure.quarter_errors([edges[phase] for phase in PHASES], 1 / frequencies[0])
    if errors.size == 0:
        raise measure.MeasureError("no whole cycle of the four phases in the window")
    spice.figure("frequency_mhz", frequencies[0] / 1e6)
    for index, phase in enumerate(PHASES):
        spice.figure(f"spacing_{phase}_ps", (np.mean(errors[:, index]) + 1 / frequencies[0] / 4) * 1e12)
    spice.figure("spacing_error_ps", np.max(np.abs(errors)) * 1e12)


if __name__ == "__main__":
    main()
