import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from clockgen import measure, quadrature, spice  # noqa: E402
from quad import (FINAL_SETTLE, FINAL_STEP, FINAL_WINDOW, PHASES, RING_PAIRS, TOLERANCE, Session, deck,  # noqa: E402
                  run_at_target, tune)


def buffer_figures(where, run):
    """Mean delay of each phase buffer from its ring pair's crossing, and the mean quarter errors of p0 to p270,
    from one kept run of a session."""
    _, _, _, time, wave = run
    half = where.vdd / 2
    edges = [measure.crossings(time, wave[phase], half) for phase in PHASES]
    delays = [np.mean(quadrature.buffer_delays(measure.crossings(time, wave[first] - wave[second], 0.0), phase))
              for (first, second), phase in zip(RING_PAIRS, edges)]
    errors = np.mean(quadrature.quarter_errors(quadrature.quarter_spacings(edges)), axis=0)
    return np.array(delays), errors


def main():
    where = spice.corner()
    cells, band, volts, frequency, _ = run_at_target(where)
    print(f"# load cells: band {band} at {volts:.4f} V for {frequency / 1e6:.1f} MHz, mismatch off")

    # WHOLE BLOCKS AS LOADS
    blocks = Session(where, deck(where, volts, band, "blocks"), "spacing_blocks")
    try:
        volts, frequency, edges = tune(blocks, band, volts, FINAL_SETTLE, FINAL_WINDOW, TOLERANCE, 2, FINAL_STEP)
    finally:
        blocks.close()
    print(f"# whole blocks: band {band} at {volts:.4f} V for {frequency / 1e6:.1f} MHz")

    errors = measure.quarter_errors(edges, 1 / frequency)
    if errors.size == 0:
        raise measure.MeasureError("no whole cycle of the four phases in the window")
    spice.figure("frequency_mhz", frequency / 1e6)
    for index, phase in enumerate(PHASES):
        spice.figure(f"spacing_{phase}_ps", (np.mean(errors[:, index]) + 1 / frequency / 4) * 1e12)
    spice.figure("spacing_error_ps", np.max(np.abs(errors)) * 1e12)

    # LOAD CELLS AGAINST THE WHOLE BLOCKS
    # The last run on the load cells and the first on the whole blocks share band and vtune.
    on_cells, on_blocks = cells.runs[-1], blocks.runs[0]
    if on_cells[:2] != on_blocks[:2]:
        raise measure.MeasureError(f"the load-cell run {on_cells[:2]} and the whole-block run {on_blocks[:2]} differ")
    cell_delays, cell_errors = buffer_figures(where, on_cells)
    block_delays, block_errors = buffer_figures(where, on_blocks)
    for index, phase in enumerate(PHASES):
        print(f"# {phase}: buffer delay {block_delays[index] * 1e12:.2f} ps on the blocks, "
              f"{cell_delays[index] * 1e12:.2f} ps on the load cells; quarter error from it "
              f"{block_errors[index] * 1e12:+.2f} ps and {cell_errors[index] * 1e12:+.2f} ps")
    spice.figure("load_cell_frequency_pct", (on_cells[2] / on_blocks[2] - 1) * 100)
    spice.figure("load_cell_error_ps", max(quadrature.largest_change(block_delays, cell_delays),
                                           quadrature.largest_change(block_errors, cell_errors)) * 1e12)


if __name__ == "__main__":
    main()
