import dataclasses
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, loop, measure, reach, spice  # noqa: E402

WINDOW = (0.45, 1.25)
SUPPLIES = (1.71, 1.89)
DRIFT_ENDS = ((-40.0, 1.89), (105.0, 1.71))
PUSHING_VOLTS = (0.45, 0.85, 1.25)
PUSHING_TARGET = 800e6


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


def sweep(where, settings, name):
    frequencies, _, _ = decks.short_sweep(settings).run(where, name)
    return dict(zip(settings, frequencies))


def main():
    where = spice.corner()
    vpre = loop.preset_voltage(where)
    print(f"# {where.name}: {where.temp:g} C, {where.vdd:g} V, vpre {vpre:.3f} V")

    # CALIBRATION AT THE CORNER
    own = decks.ring_sweep(where, vpre)["bands"]
    selected = {band: row["vpre"] for band, row in enumerate(own)}
    needed = {band: reach.sides(f) for band, f in selected.items()}
    serving = [band for band in range(8) if any(needed[band])]
    missing = reach.unserved(selected)
    print("# f(vpre) by band: " + ", ".join(f"{band}: {f / 1e6:.1f}" for band, f in selected.items()) + " MHz")
    for target in missing:
        print(f"# no band serves {target / 1e6:.0f} MHz")
    spice.figure("unserved_targets", len(missing))

    # DRIFT AFTER CALIBRATION
    # Only the window end on a side that a band serves is read, the bottom for targets below and the top above.
    ends = [(temp, vdd) for temp, vdd in DRIFT_ENDS if (temp, vdd) != (where.temp, where.vdd)]
    settings = [(band, volts) for band in serving for volts, side in zip(WINDOW, (1, 0)) if needed[band][side]]
    drifted = []
    for temp, vdd in ends:
        tag = f"{temp:+g}C_{vdd:g}V"
        other = condition(where, temp, vdd, tag)
        drifted.append(sweep(other, settings, f"reach_{tag}"))
        print(f"# drift case: calibrated at {where.temp:g} C and {where.vdd:g} V, running at {temp:g} C and {vdd:g} V")

    for band in serving:
        up, down = needed[band]
        tops = [own[band]["high"]] + [table[(band, WINDOW[1])] for table in drifted if up]
        bottoms = [own[band]["low"]] + [table[(band, WINDOW[0])] for table in drifted if down]
        result = reach.margins(selected[band], tops, bottoms)
        sides = []
        if up:
            sides.append(f"up {result['reach_up_pct']:.1f}% (needs {result['need_up_pct']:.1f} + drift "
                         f"{result['drift_slow_pct']:.1f})")
        if down:
            sides.append(f"down {result['reach_down_pct']:.1f}% (needs {result['need_down_pct']:.1f} + drift "
                         f"{result['drift_fast_pct']:.1f})")
        print(f"# band {band}: f(vpre) {selected[band] / 1e6:.1f} MHz, {', '.join(sides)}")
        if up:
            print(f"# band {band} up margin {result['margin_up_pct']:.2f}%")
            spice.figure("reach_margin_pct", result["margin_up_pct"])
        if down:
            print(f"# band {band} down margin {result['margin_down_pct']:.2f}%")
            spice.figure("reach_margin_pct", result["margin_down_pct"])

    # SUPPLY PUSHING
    band = reach.serving_band(selected, PUSHING_TARGET)
    settings = [(band, volts) for volts in PUSHING_VOLTS]
    low, high = (sweep(condition(where, where.temp, vdd, f"{vdd:g}V"), settings, f"pushing_{vdd:g}V")
                 for vdd in SUPPLIES)
    for volts in PUSHING_VOLTS:
        percent, slope = reach.pushing(low[(band, volts)], high[(band, volts)], SUPPLIES)
        print(f"# band {band} at {volts:g} V: {low[(band, volts)] / 1e6:.1f} MHz at {SUPPLIES[0]:g} V, "
              f"{high[(band, volts)] / 1e6:.1f} MHz at {SUPPLIES[1]:g} V, {percent:+.2f}%, {slope:+.1f} MHz/V")
        spice.figure(f"pushing_{volts:g}_pct".replace(".", "v"), abs(percent))


if __name__ == "__main__":
    main()
