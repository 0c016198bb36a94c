import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import calibration as band_choice, decks, measure, reach, spice  # noqa: E402

WINDOW = (0.45, 1.25)
SUPPLIES = (1.71, 1.89)
DRIFT_ENDS = ((-40.0, 1.89), (105.0, 1.71))
PUSHING_VTUNE = 0.85
PUSHING_TARGET = 800e6
# The drift and pushing windows are set from the bench's own reading of each setting at the corner, with room for
# the ring to run 40% slower there. The window ends moved by 8 to 34% between the drift ends.
DRIFT_FLOOR = 0.6


def condition(where, temp, vdd, tag):
    """The same process at another temperature and supply, as a header of its own in the run folder."""
    text = where.header.read_text()
    for pattern in (r"(?m)^\.temp .*$", r"(?m)^\.param vdd=.*$"):
        if len(re.findall(pattern, text)) != 1:
            raise measure.MeasureError(f"the corner header has no single line for {pattern}")
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
    text = re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
    header = where.folder / f"header_{tag}.spice"
    header.write_text(text)
    return dataclasses.replace(where, temp=temp, vdd=vdd, header=header)


@dataclasses.dataclass
class Calibration:
    """The bands as calibration counts them at the corner's vpre, from the bench's own ring sweep, and the targets
    that the controller's rule accepts for each."""
    own: list
    selected: dict
    targets: dict
    needed: dict
    serving: list
    table: dict


def calibration(own, table=None):
    table = band_choice.read_table() if table is None else table
    selected = {band: row["vpre"] for band, row in enumerate(own)}
    targets = reach.accepted(selected, table)
    needed = {band: reach.sides(f, targets[band]) for band, f in selected.items()}
    return Calibration(own, selected, targets, needed, [band for band in range(8) if any(needed[band])], table)


def sweeps(where, calibrated):
    """The drift and pushing decks: {name: (condition, sweep)}. Only the window end on a side that a band serves
    is read after drift, the bottom for targets below and the top above, one window end at a time. The tops come
    first, after the start, and the bottoms after the step down, so that the creep after each reads the tops low
    and the bottoms high, which only understates a reach. The pushing decks read the band that serves 800 MHz at
    0.85 V alone."""
    planned = {}
    own = calibrated.own
    levels = [(volts, [band for band in calibrated.serving if calibrated.needed[band][side]])
              for volts, side in zip(WINDOW[::-1], (0, 1))]
    levels = [(volts, bands) for volts, bands in levels if bands]
    floors = {(band, volts): DRIFT_FLOOR * own[band][end] for volts, end in zip(WINDOW, ("low", "high"))
              for band in range(len(own))}
    for temp, vdd in DRIFT_ENDS:
        if (temp, vdd) != (where.temp, where.vdd) and levels:
            tag = f"{temp:+g}C_{vdd:g}V"
            planned[f"reach_{tag}"] = (condition(where, temp, vdd, tag), decks.level_sweep(levels, floors=floors))
    band = reach.serving_band(calibrated.selected, PUSHING_TARGET, calibrated.table)
    floor = {(band, PUSHING_VTUNE): DRIFT_FLOOR * own[band]["centre"]}
    for vdd in SUPPLIES:
        planned[f"pushing_{vdd:g}V"] = (condition(where, where.temp, vdd, f"{vdd:g}V"),
                                        decks.level_sweep([(PUSHING_VTUNE, [band])], floors=floor))
    return planned


def frequencies(planned, name):
    other, sweep = planned[name]
    found, _, _ = sweep.read(other, name)
    return dict(zip(sweep.settings, found))


def report(where, calibrated, planned):
    """Reach and pushing figures from the calibration and the drift and pushing decks that have run."""
    selected, needed, own = calibrated.selected, calibrated.needed, calibrated.own
    print("# f(vpre) by band: " + ", ".join(f"{band}: {f / 1e6:.1f}" for band, f in selected.items()) + " MHz")
    missing = reach.unserved(selected, calibrated.table)
    for target in missing:
        print(f"# no band serves {target / 1e6:.0f} MHz")
    spice.figure("unserved_targets", len(missing))

    # DRIFT AFTER CALIBRATION
    drifted = [frequencies(planned, name) for name in planned if name.startswith("reach_")]
    for name in planned:
        if name.startswith("reach_"):
            other = planned[name][0]
            print(f"# drift case: calibrated at {where.temp:g} C and {where.vdd:g} V, running at {other.temp:g} C "
                  f"and {other.vdd:g} V")
    for band in calibrated.serving:
        up, down = needed[band]
        tops = [own[band]["high"]] + [table[(band, WINDOW[1])] for table in drifted if up]
        bottoms = [own[band]["low"]] + [table[(band, WINDOW[0])] for table in drifted if down]
        result = reach.margins(selected[band], tops, bottoms, calibrated.targets[band])
        sides = []
        if up:
            sides.append(f"up {result['reach_up_pct']:.1f}% (needs {result['need_up_pct']:.1f} + drift "
                         f"{result['drift_slow_pct']:.1f})")
        if down:
            sides.append(f"down {result['reach_down_pct']:.1f}% (needs {result['need_down_pct']:.1f} + drift "
                         f"{result['drift_fast_pct']:.1f})")
        served = ", ".join(f"{target / 1e6:.0f}" for target in calibrated.targets[band])
        print(f"# band {band}: f(vpre) {selected[band] / 1e6:.1f} MHz, serves {served} MHz, {', '.join(sides)}")
        if up:
            print(f"# band {band} up margin {result['margin_up_pct']:.2f}%")
            spice.figure("reach_margin_pct", result["margin_up_pct"])
        if down:
            print(f"# band {band} down margin {result['margin_down_pct']:.2f}%")
            spice.figure("reach_margin_pct", result["margin_down_pct"])

    # SUPPLY PUSHING
    low, high = (frequencies(planned, f"pushing_{vdd:g}V") for vdd in SUPPLIES)
    for (band, volts), slow in low.items():
        percent, slope = reach.pushing(slow, high[(band, volts)], SUPPLIES)
        print(f"# band {band} at {volts:g} V: {slow / 1e6:.1f} MHz at {SUPPLIES[0]:g} V, "
              f"{high[(band, volts)] / 1e6:.1f} MHz at {SUPPLIES[1]:g} V, {percent:+.2f}%, {slope:+.1f} MHz/V")
        spice.figure(f"pushing_{volts:g}_pct".replace(".", "v"), abs(percent))
