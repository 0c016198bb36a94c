import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, measure, spice  # noqa: E402

RATIOS = (9, 13, 15)
MARGIN = 1.2  # test clock over the ring's fastest frequency
PERIODS = 8  # fb periods judged for each ratio
# Each deck starts at another ratio and takes its own in reset, so the count tests the preset from n.
# Between them the changes move every bit of n.
STARTS = {9: 14, 13: 16, 15: 8}
# The prescaler rests after three clock rises in reset. n changes after two cycles, and the release
# comes four and a half cycles later, half a cycle from the clock edges.
CHANGE_CYCLES = 2
RESET_CYCLES = 6.5
# The first fb edge comes one clk-to-fb delay (under 1.3 cycles at the test rate) after the N-th clock
# rise from the release, so the last one counted comes about (PERIODS + 1) N + 1.3 cycles after it.
TAIL_CYCLES = 3
# The solver's step follows the clk edge from the phase buffer pair, about 45 ps from 10 to 90% at tt, and not
# the clock period. A clk edge shorter than one and a half steps fails the run.
MAX_STEP = 20e-12
EDGE_STEPS = 1.5


def driver(name, node, period, vdd):
    """A phase buffer pair from complementary sine waves through 100 ohm, as the ring's nodes drive the pair that
    makes pdiv. The other output carries the divider-input dummy, as in phbuf."""
    # A sine source sets no breakpoints, so the step stays at its limit, with the same edges at clk as square
    # waves give.
    text = ""
    for suffix, phase in (("a", 0), ("b", 180)):
        text += (f"v{name}{suffix} {name}{suffix}_src 0 sin({vdd / 2:g} {vdd / 2:g} {1 / period:.6e} 0 0 {phase})\n"
                 f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 100\n")
    return (text + f"x{name}_buffer vdd 0 {name}a {name}b {node} {name}_dummy phbuf_pair\n"
            f"x{name}_dummy {name}_dummy vdd 0 bench_stage\n"
            f"cw_{node} {node} 0 4f\n")


def deck(where, period, ratio):
    """The divider from a phase buffer stage, started at another ratio that changes to `ratio` in reset."""
    release = RESET_CYCLES * period
    stop = release + ((PERIODS + 1) * ratio + TAIL_CYCLES) * period
    text = spice.preamble(where, f"divider at N = {ratio}, 1.2 times the ring's fastest rate")
    text += f'.include "{decks.BENCH_PARTS}"\n' + "vdd vdd 0 {vdd}\n"
    text += decks.level_source("rst_b", "rst_b", [(0, False), (release, True)], where.vdd)
    for bit in range(4):
        levels = [(0, bool(STARTS[ratio] - 8 >> bit & 1)), (CHANGE_CYCLES * period, bool(ratio - 8 >> bit & 1))]
        text += decks.level_source(f"n{bit}", f"n{bit}", levels, where.vdd)
    text += driver("ck", "clk", period, where.vdd)
    text += "xdiv vdd 0 clk n0 n1 n2 n3 rst_b fb div\n"
    # fb wire and PFD input
    text += "cfb fb 0 10f\nxfb fb vdd 0 bench_stage\n"
    step = MAX_STEP
    return text + spice.control(f"tran {step / 5:.3e} {stop:.5e} 0 {step:.3e}", f"divider_{ratio}.txt", "v(clk) v(fb)")


# MEASUREMENT

def clock_period(edges):
    """Mean period of a clock from its rising edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("a clock period needs three or more rising edges in order")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def rise_time(time, wave, vdd):
    """Median 10 to 90% rise time of a clock, from each 10% crossing to the 90% crossing that follows it."""
    lows = measure.crossings(time, wave, 0.1 * vdd)
    highs = measure.crossings(time, wave, 0.9 * vdd)
    rises = [highs[highs > low][0] - low for low in lows[:-1] if np.any(highs > low)]
    if len(rises) < 3:
        raise measure.MeasureError("a rise time needs three clock edges or more")
    return float(np.median(rises))


def miscounts(fb_edges, period, ratio, periods=PERIODS):
    """fb periods that are not ratio clock periods long. Each period short of the number required counts as a
    miscount too, so a divider that stops is never a pass. Returns (miscounts, counts)."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if not period > 0 or ratio < 1 or not np.all(np.isfinite(fb_edges)):
        raise measure.MeasureError("the count needs a positive clock period, a ratio and finite fb edges")
    counts = np.diff(fb_edges) / period
    wrong = int(np.count_nonzero(np.abs(counts - ratio) > 0.5))
    return wrong + max(0, periods - counts.size), counts


def rate_decks(where, top):
    """The count-rate decks, {name: deck}, clocked at MARGIN times the ring's fastest frequency top."""
    return {f"divider_{ratio}": deck(where, 1 / (MARGIN * top), ratio) for ratio in RATIOS}


def count_rate(where, top):
    """Figures of the count-rate decks once they have run."""
    test = MARGIN * top
    spice.figure("fastest_mhz", top / 1e6)
    spice.figure("test_mhz", test / 1e6)

    half = where.vdd / 2
    total = 0
    for ratio in RATIOS:
        time, wave = measure.read_table(where.folder / f"divider_{ratio}.txt", ["clk", "fb"])
        clock = measure.crossings(time, wave["clk"], half)
        period = clock_period(clock[clock > RESET_CYCLES / test])
        wrong, counts = miscounts(measure.crossings(time, wave["fb"], half), period, ratio)
        edge = rise_time(time, wave["clk"], where.vdd)
        print(f"# N = {ratio}: clock {1e-6 / period:.1f} MHz, clk edge {edge * 1e12:.0f} ps, "
              f"counts {' '.join(f'{count:.2f}' for count in counts)}")
        if edge < EDGE_STEPS * MAX_STEP:
            raise measure.MeasureError(f"the clk edge of {edge * 1e12:.0f} ps is too fast for a "
                                       f"{MAX_STEP * 1e12:.0f} ps step")
        total += wrong
    spice.figure("count_errors", total)
