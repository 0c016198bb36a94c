import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import pump, spice  # noqa: E402

TOP_CODE = 7
VOLTS = np.round(np.arange(0.2, 1.6001, 0.05), 2)  # holds both window ends


def main():
    where = spice.corner()
    table = pump.currents(where, volts=VOLTS)
    errors = pump.window_errors(table)
    low, high = pump.compliance(table["volts"], table["up"][TOP_CODE])
    down_low, down_high = pump.compliance(table["volts"], table["down"][TOP_CODE])
    for volts, up, down in zip(table["volts"], table["up"][TOP_CODE], table["down"][TOP_CODE]):
        print(f"# code {TOP_CODE} at {volts:.2f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    spice.figure("current_error_pct", errors["error_pct"])
    spice.figure("mismatch_pct", errors["mismatch_pct"])
    spice.figure("compliance_low_v", max(low, down_low))
    spice.figure("compliance_high_v", min(high, down_high))


if __name__ == "__main__":
    main()
