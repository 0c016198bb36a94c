import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from clockgen import measure, spice  # noqa: E402
from quad import PHASES, run_at_target  # noqa: E402


def main():
    where = spice.corner()
    band, volts, frequency, edges = run_at_target(where)
    print(f"# band {band} at {volts:.4f} V for {frequency / 1e6:.1f} MHz, mismatch off")

    errors = measure.quarter_errors(edges, 1 / frequency)
    if errors.size == 0:
        raise measure.MeasureError("no whole cycle of the four phases in the window")
    spice.figure("frequency_mhz", frequency / 1e6)
    for index, phase in enumerate(PHASES):
        spice.figure(f"spacing_{phase}_ps", (np.mean(errors[:, index]) + 1 / frequency / 4) * 1e12)
    spice.figure("spacing_error_ps", np.max(np.abs(errors)) * 1e12)


if __name__ == "__main__":
    main()
