import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, loop, measure, spice  # noqa: E402

VOLTS = (0.45, 0.85, 1.25)


def main():
    where = spice.corner()
    sweep = decks.ring_sweep(where, loop.preset_voltage(where))
    bands = [(row["low"], row["centre"], row["high"]) for row in sweep["bands"]]

    with open(where.folder / "tuning.csv", "w") as table:
        table.write("band," + ",".join(f"f_{volts:g}" for volts in VOLTS) + "\n")
        for band, row in enumerate(bands):
            table.write(f"{band}," + ",".join(f"{f:.6e}" for f in row) + "\n")
    for band, (low, centre, high) in enumerate(bands):
        print(f"# band {band}: {low / 1e6:.1f} / {centre / 1e6:.1f} / {high / 1e6:.1f} MHz at 0.45 / 0.85 / 1.25 V")
        spice.figure(f"band{band}_centre_mhz", centre / 1e6)

    summary = measure.tuning_summary(bands)
    spice.figure("f_low_mhz", summary["f_low"] / 1e6)
    spice.figure("f_high_mhz", summary["f_high"] / 1e6)
    spice.figure("overlap_pct", summary["overlap_pct"])


if __name__ == "__main__":
    main()
