from clockgen import calibration
from clockgen.measure import MeasureError

TARGETS = tuple(50e6 * n for n in range(8, 17))


def counts_of(selected):
    """The sweep's counts of the bands from their frequencies at vpre ({band: Hz}), in sweep order."""
    bands = sorted(selected)
    return dict(zip(bands, calibration.band_counts([selected[band] for band in bands])))


def accepted(selected, table):
    """{band: [targets]} that the controller's rule accepts for each band at either count that the sweep's gate
    can catch (the count and one more), in the speed class of the counts."""
    counts = counts_of(selected)
    speed = calibration.speed_of(counts, table)
    found = {}
    for band, count in counts.items():
        gate = [count] if count == calibration.NOT_SWEPT else [count, count + 1]
        found[band] = [target for target in TARGETS
                       if any(calibration.band_serves(caught, round(target / calibration.FREF), table, speed, band)
                              for caught in gate)]
    return found


def sides(selected, targets):
    """(up, down): whether a band selected at this frequency serves a target above or below it."""
    return any(target > selected for target in targets), any(target < selected for target in targets)


def unserved(selected, table):
    """Targets that no band serves at both counts the sweep's gate can catch."""
    counts = counts_of(selected)
    speed = calibration.speed_of(counts, table)
    return [target for target in TARGETS
            if not any(count != calibration.NOT_SWEPT
                       and all(calibration.band_serves(caught, round(target / calibration.FREF), table, speed, band)
                               for caught in (count, count + 1))
                       for band, count in counts.items())]


def serving_band(selected, target, table):
    """The band that calibration stores for target from the counts at vpre."""
    band, _, _, _ = calibration.stored_codes(selected, round(target / calibration.FREF), table)
    if band is None:
        raise MeasureError(f"no band serves {target / 1e6:.0f} MHz")
    return band


def margins(selected, tops, bottoms, targets):
    """Reach margins of one band, in percent, against the farthest target accepted on each side.

    selected is the band's frequency at vpre where it was counted; tops and bottoms are its frequencies at the
    window ends under every condition it may drift to, the calibration's own first. Up: the slowest top must reach
    the highest accepted target above the band. Down: the fastest bottom must reach the lowest one below it. A
    side without an accepted target has no margin (None)."""
    if not tops or not bottoms or min(tops) <= 0 or min(bottoms) <= 0 or selected <= 0:
        raise MeasureError("reach needs positive frequencies at the window ends and at vpre")
    if not bottoms[0] < selected < tops[0]:
        raise MeasureError(f"vpre is not inside the band's tuning: {bottoms[0]:g}, {selected:g}, {tops[0]:g}")
    above = [target for target in targets if target > selected]
    below = [target for target in targets if target < selected]
    highest = max(above) if above else None
    lowest = min(below) if below else None
    return {
        "reach_up_pct": (tops[0] / selected - 1) * 100,
        "reach_down_pct": (1 - bottoms[0] / selected) * 100,
        "drift_slow_pct": max(0.0, (1 - min(tops) / tops[0]) * 100),
        "drift_fast_pct": max(0.0, (max(bottoms) / bottoms[0] - 1) * 100),
        "need_up_pct": None if highest is None else (highest / selected - 1) * 100,
        "need_down_pct": None if lowest is None else (1 - lowest / selected) * 100,
        "margin_up_pct": None if highest is None else (min(tops) / highest - 1) * 100,
        "margin_down_pct": None if lowest is None else (lowest / max(bottoms) - 1) * 100,
    }


def pushing(low_supply, high_supply, supplies=(1.71, 1.89)):
    """Frequency change from the low to the high supply, in percent and in MHz/V."""
    if low_supply <= 0 or high_supply <= 0:
        raise MeasureError("pushing needs positive frequencies")
    return (high_supply / low_supply - 1) * 100, (high_supply - low_supply) / (supplies[1] - supplies[0]) / 1e6
