import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import pump, spice  # noqa: E402

TOP_CODE = 7


def main():
    where = spice.corner()
    result = pump.long_pulses(where, TOP_CODE)
    for direction in pump.DIRECTIONS:
        for start, walk, charge in zip(result["starts"], result["walks_mv"][direction], result["charge_pct"][direction]):
            walked = "vcp outside the window" if walk is None else f"walk {walk:.1f} mV"
            print(f"# {direction} run from {start:.2f} V: {walked}, charge {charge:+.1f}% against the static currents")
    for direction in pump.DIRECTIONS:
        spice.figure(f"charge_{direction}_pct", min(result["charge_pct"][direction]))
    spice.figure("walk_mv", pump.measured_walk(result))


if __name__ == "__main__":
    main()
