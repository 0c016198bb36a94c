import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
import reach  # noqa: E402
from clockgen import decks, loop, measure, spice  # noqa: E402

VOLTS = (0.45, 0.85, 1.25)


def run_all(where, named):
    """Every deck of {name: text} in the run folder, the dearest first."""
    cost = {name: spice.deck_cost(text, where.folder) for name, text in named.items()}
    with ThreadPoolExecutor(spice.workers(len(named))) as pool:
        futures = [pool.submit(spice.run, named[name], where.folder / f"{name}.sp")
                   for name in sorted(named, key=cost.get, reverse=True)]
    for future in futures:
        future.result()


def main():
    where = spice.corner()
    vpre = loop.preset_voltage(where)
    print(f"# {where.name}: {where.temp:g} C, {where.vdd:g} V, vpre {vpre:.3f} V")

    # RING SWEEP
    sweep = decks.ring_sweep(where, vpre)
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

    # DRIFT, PUSHING AND DIVIDER DECKS
    # All of them follow from the sweep, so they run side by side after it.
    calibrated = reach.calibration(sweep["bands"])
    planned = reach.sweeps(where, calibrated)
    named = {name: ring.deck(other, name) for name, (other, ring) in planned.items()}
    named |= divider.rate_decks(where, sweep["fastest"])
    run_all(where, named)

    reach.report(where, calibrated, planned)
    divider.count_rate(where, sweep["fastest"])


if __name__ == "__main__":
    main()
