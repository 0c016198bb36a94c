import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import pump, spice  # noqa: E402

TOP_CODE = 7
VOLTS = np.round(np.arange(0.2, 1.6001, 0.05), 2)  # holds both window ends


def main():
    where = spice.corner()

    # STATIC CURRENTS
    table = pump.currents(where, volts=VOLTS)
    errors = pump.window_errors(table)
    low, high = pump.compliance(table["volts"], table["up"][TOP_CODE])
    down_low, down_high = pump.compliance(table["volts"], table["down"][TOP_CODE])
    for volts, up, down in zip(table["volts"], table["up"][TOP_CODE], table["down"][TOP_CODE]):
        print(f"code {TOP_CODE} at {volts:.2f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    spice.figure("current_error_pct", errors["error_pct"])
    if errors["mismatch_pct"] is None:
        print("# a code pumps no net current inside the window, so the pump has no mismatch figure")
    else:
        spice.figure("mismatch_pct", errors["mismatch_pct"])
    spice.figure("compliance_low_v", max(low, down_low))
    spice.figure("compliance_high_v", min(high, down_high))

    # LONG PULSES
    result = pump.long_pulses(where, TOP_CODE)
    for direction in pump.DIRECTIONS:
        for start, walk, charge in zip(result["starts"], result["walks_mv"][direction], result["charge_pct"][direction]):
            walked = "vcp outside the window" if walk is None else f"walk {walk:.1f} mV"
            print(f"{direction} run from {start:.2f} V: {walked}, charge {charge:+.1f}% against the static currents")
    if result["walk_mv"] is None:
        print("# no run of one direction starts a comparison with vcp inside the window, so the walk has no figure")
    else:
        spice.figure("walk_mv", result["walk_mv"])
    for direction in pump.DIRECTIONS:
        spice.figure(f"charge_{direction}_pct", min(result["charge_pct"][direction]))


if __name__ == "__main__":
    main()
