import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, loop, measure, spice  # noqa: E402

BAND = 3
# Hold presets the filter in the operating point already, so the ring starts at once.
RING_START = 1e-9
WINDOW = (RING_START + 30e-9, RING_START + 110e-9)
# 50 steps a cycle up to 667 MHz, well above band 3 at vpre at every corner; a faster ring fails the run.
MAX_STEP = 30e-12
STEPS_PER_CYCLE = 50


def deck(where):
    """The loop core as the band sweep runs it: hold set, divider released at N = 8, the tile phases loaded by the
    switch box's input stages."""
    vdd = where.vdd
    names = ["n0", "n1", "n2", "n3", "band0", "band1", "band2", "pump0", "pump1", "pump2"]
    levels = [False] * 4 + loop.bits3(BAND) + loop.bits3(2)
    text = spice.preamble(where, "band sweep count under hold") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("ref", "ref", loop.PERIOD, delay=5e-9)
    text += "".join(decks.level_source(name, name, [(0, high)], vdd) for name, high in zip(names, levels))
    text += decks.level_source("hold", "hold", [(0, True)], vdd, series=100)
    text += decks.level_source("ring_en", "ring_en", [(0, False), (RING_START, True)], vdd)
    text += decks.level_source("div_rst_b", "div_rst_b", [(0, False), (RING_START + 10e-9, True)], vdd)
    text += loop.core_blocks()
    return text + spice.control(f"tran 5p {WINDOW[1]:.4e} 0 {MAX_STEP:.3e}", "count.txt", "v(fb) v(pdiv) v(vtune)")


def count_figures(time, wave, vdd):
    """fb edges in WINDOW, their count error against the ring's edges at N = 8, vtune's mean and ripple and the
    ring's frequency over WINDOW."""
    missing = [name for name in ("fb", "pdiv", "vtune") if name not in wave]
    if missing:
        raise measure.MeasureError(f"the count deck's table has no {', '.join(missing)}")
    half = vdd / 2
    fb = measure.crossings(time, wave["fb"], half)
    ring = measure.crossings(time, wave["pdiv"], half)
    inside = fb[(fb >= WINDOW[0]) & (fb <= WINDOW[1])]
    found = {"fb_edges": int(inside.size)}
    if inside.size >= 2:
        found["count_error"], _ = measure.count_error(ring, inside, 8)
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    found["vtune_v"] = float(np.mean(wave["vtune"][window]))
    found["vtune_ripple_mv"] = float(np.ptp(wave["vtune"][window])) * 1e3
    found["ring_mhz"] = measure.frequency(ring, *WINDOW) / 1e6
    return found


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, deck(where), "count", ["fb", "pdiv", "vtune"])
    found = count_figures(time, wave, where.vdd)
    for name, value in found.items():
        spice.figure(name, value)
    ring_mhz = found["ring_mhz"]
    if ring_mhz * 1e6 * MAX_STEP * STEPS_PER_CYCLE > 1:
        raise measure.MeasureError(f"the ring ran at {ring_mhz:.0f} MHz, too fast for a {MAX_STEP * 1e12:.0f} ps step")


if __name__ == "__main__":
    main()
