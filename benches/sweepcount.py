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
    """The whole clock generator as the band sweep runs it: hold set, divider released at N = 8, tile clock held."""
    vdd = where.vdd
    names = ["n0", "n1", "n2", "n3", "band0", "band1", "band2", "pump0", "pump1", "pump2"]
    levels = [False] * 4 + loop.bits3(BAND) + loop.bits3(2)
    text = spice.preamble(where, "band sweep count under hold") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("ref", "ref", loop.PERIOD, delay=5e-9)
    text += "".join(decks.level_source(name, f"b{name}", [(0, high)], vdd) for name, high in zip(names, levels))
    text += decks.level_source("hold", "hold", [(0, True)], vdd, series=100)
    text += decks.level_source("ring_en", "ring_en", [(0, False), (RING_START, True)], vdd)
    text += decks.level_source("div_rst_b", "div_rst_b", [(0, False), (RING_START + 10e-9, True)], vdd)
    text += decks.level_source("sw_rst_b", "sw_rst_b", [(0, False)], vdd)
    text += ("xdut vdd 0 ref div_rst_b bn0 bn1 bn2 bn3 bband0 bband1 bband2 bpump0 bpump1 bpump2 hold ring_en "
             "0 0 0 0 0 sw_rst_b fb late tclk clockgen\ncload tclk 0 100f\n")
    return text + spice.control(f"tran 5p {WINDOW[1]:.4e} 0 {MAX_STEP:.3e}", "count.txt",
                                "v(fb) v(xdut.pdiv) v(xdut.vtune) v(tclk)")


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, deck(where), "count", ["fb", "pdiv", "vtune", "tclk"])
    half = where.vdd / 2
    fb = measure.crossings(time, wave["fb"], half)
    ring = measure.crossings(time, wave["pdiv"], half)
    inside = fb[(fb >= WINDOW[0]) & (fb <= WINDOW[1])]
    spice.figure("fb_edges", inside.size)
    if inside.size >= 2:
        worst, _ = measure.count_error(ring, inside, 8)
        spice.figure("count_error", worst)
    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    spice.figure("vtune_v", float(np.mean(wave["vtune"][window])))
    spice.figure("vtune_ripple_mv", float(np.ptp(wave["vtune"][window])) * 1e3)
    spice.figure("tclk_high_v", float(np.max(wave["tclk"][window])))

    ring_mhz = measure.frequency(ring, *WINDOW) / 1e6
    spice.figure("ring_mhz", ring_mhz)
    if ring_mhz * 1e6 * MAX_STEP * STEPS_PER_CYCLE > 1:
        raise measure.MeasureError(f"the ring ran at {ring_mhz:.0f} MHz, too fast for a {MAX_STEP * 1e12:.0f} ps step")


if __name__ == "__main__":
    main()
