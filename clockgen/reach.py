import math

from clockgen.measure import MeasureError

TARGETS = tuple(50e6 * n for n in range(8, 17))
ACCEPT = 0.10       # a band serves N when its count lies within this share of 6N, either side
COUNT_ERROR = 0.02  # one count in 48, the sweep's resolution at 400 MHz


def serves(selected, target, accept=ACCEPT):
    """Whether a band counted at `selected` is accepted for `target`."""
    return abs(selected - target) <= accept * target


def sides(selected, targets=TARGETS, accept=ACCEPT):
    """(up, down): whether the band serves a target above or below its selection point."""
    up = any(serves(selected, target, accept) and target > selected for target in targets)
    down = any(serves(selected, target, accept) and target < selected for target in targets)
    return up, down


def unserved(selected, targets=TARGETS, accept=ACCEPT):
    """Targets that no band's count accepts."""
    return [target for target in targets if not any(serves(f, target, accept) for f in selected.values())]


def serving_band(selected, target, accept=ACCEPT):
    """The band that calibration stores for target: the serving band nearest by ratio."""
    serving = [band for band, f in selected.items() if serves(f, target, accept)]
    if not serving:
        raise MeasureError(f"no band serves {target / 1e6:.0f} MHz")
    return min(serving, key=lambda band: abs(math.log(selected[band] / target)))


def margins(selected, tops, bottoms, accept=ACCEPT, count_error=COUNT_ERROR):
    """Reach margins of one band, in percent, on the side of its farthest accepted target.

    selected is the band's frequency at vpre where it was counted; tops and bottoms are its frequencies at the
    window ends under every condition it may drift to, the calibration's own first. Up: the slowest top must
    still reach a target accepted 10% above the count, plus one count. Down: the fastest bottom must still reach
    a target accepted 10% below the count, less one count."""
    if not tops or not bottoms or min(tops) <= 0 or min(bottoms) <= 0 or selected <= 0:
        raise MeasureError("reach needs positive frequencies at the window ends and at vpre")
    if not bottoms[0] < selected < tops[0]:
        raise MeasureError(f"vpre is not inside the band's tuning: {bottoms[0]:g}, {selected:g}, {tops[0]:g}")
    highest = selected / (1 - accept) * (1 + count_error)
    lowest = selected / (1 + accept) / (1 + count_error)
    return {
        "reach_up_pct": (tops[0] / selected - 1) * 100,
        "reach_down_pct": (1 - bottoms[0] / selected) * 100,
        "drift_slow_pct": max(0.0, (1 - min(tops) / tops[0]) * 100),
        "drift_fast_pct": max(0.0, (max(bottoms) / bottoms[0] - 1) * 100),
        "need_up_pct": (highest / selected - 1) * 100,
        "need_down_pct": (1 - lowest / selected) * 100,
        "margin_up_pct": (min(tops) / highest - 1) * 100,
        "margin_down_pct": (lowest / max(bottoms) - 1) * 100,
    }


def pushing(low_supply, high_supply, supplies=(1.71, 1.89)):
    """Frequency change from the low to the high supply, in percent and in MHz/V."""
    if low_supply <= 0 or high_supply <= 0:
        raise MeasureError("pushing needs positive frequencies")
    return (high_supply / low_supply - 1) * 100, (high_supply - low_supply) / (supplies[1] - supplies[0]) / 1e6
