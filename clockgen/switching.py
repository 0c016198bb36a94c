import numpy as np

from clockgen.measure import MeasureError


def phases(rises, falls):
    """Every whole high and low phase between alternating edges, as arrays of start, end and high (True or False)."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1:
        raise MeasureError("rises and falls must be flat lists of times")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasureError("an edge time is not finite")
    edges = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, dtype=bool), np.zeros(falls.size, dtype=bool)])
    order = np.argsort(edges, kind="stable")
    edges, rising = edges[order], rising[order]
    if edges.size < 2:
        raise MeasureError("a phase needs two edges or more")
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("rises and falls do not alternate")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("two edges fall at the same time")
    return edges[:-1], edges[1:], rising[:-1]


def steady_period(rises, start, stop, count=4):
    """Median of the last `count` rise-to-rise periods with both rises in [start, stop); None with fewer than two."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start) & (rises < stop)]
    if inside.size < 2:
        return None
    return float(np.median(np.diff(inside)[-count:]))


def switch_shares(rises, falls, switches, stop, old_periods, new_periods):
    """For each switch, the shortest whole phase that overlaps the time from the switch to the next one (the last
    runs to stop), as a share of the faster of its old and new periods. A period is None where the clock is
    stopped on that side. Returns a list of (share, phase width, faster period) per switch."""
    switches = np.asarray(switches, dtype=float)
    if switches.size == 0:
        raise MeasureError("no switch to measure")
    if len(old_periods) != switches.size or len(new_periods) != switches.size:
        raise MeasureError("every switch needs an old and a new period")
    if np.any(np.diff(switches) <= 0) or switches[-1] >= stop:
        raise MeasureError("switches must rise in time and stop must follow the last switch")
    start, end, _ = phases(rises, falls)
    ends = np.r_[switches[1:], stop]
    results = []
    for at, until, old, new in zip(switches, ends, old_periods, new_periods):
        known = [period for period in (old, new) if period is not None]
        if not known or min(known) <= 0:
            raise MeasureError(f"no running period on either side of the switch at {at:.4g} s")
        faster = min(known)
        around = (end > at) & (start < until)
        if not np.any(around):
            raise MeasureError(f"no whole phase around the switch at {at:.4g} s")
        width = float(np.min(end[around] - start[around]))
        results.append((width / faster, width, faster))
    return results


def landing_positions(ring_rises, times, bins=8):
    """Where each time falls within its ring period, as a fraction from the rise before it, and how many of `bins`
    equal parts of the period those fractions occupy."""
    ring_rises = np.asarray(ring_rises, dtype=float)
    times = np.asarray(times, dtype=float)
    if ring_rises.size < 2 or np.any(np.diff(ring_rises) <= 0):
        raise MeasureError("ring rises must be two or more and rise in time")
    after = np.searchsorted(ring_rises, times, side="right")
    if np.any(after == 0) or np.any(after == ring_rises.size):
        raise MeasureError("a time lies outside the ring's edges")
    before = ring_rises[after - 1]
    fractions = (times - before) / (ring_rises[after] - before)
    return fractions, occupied(fractions, bins)


def occupied(fractions, bins=8):
    """The most of `bins` equal parts of a period that the fractions can fill at once. The parts may start anywhere,
    because the ring edge that the fractions are taken from is only a reference, so the count does not depend on
    where that edge falls."""
    fractions = np.asarray(fractions, dtype=float)
    if np.any(~np.isfinite(fractions)) or np.any((fractions < 0) | (fractions >= 1)):
        raise MeasureError("a landing fraction lies outside [0, 1)")
    best = 0
    for start in fractions:
        shifted = (fractions - start + 1e-9) % 1.0
        best = max(best, np.unique(np.minimum((shifted * bins).astype(int), bins - 1)).size)
    return int(best)


# SYNCHRONISER RESOLUTION

def resolution_time_constant(offsets, delays):
    """Time constant of a flop's resolution from its clock-to-output delays at data offsets (seconds from the
    metastable point, all on the side that is captured): the least-squares slope of delay against -ln(offset),
    and the delay that the fit gives at an offset of 1 s."""
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.ndim != 1 or offsets.shape != delays.shape:
        raise MeasureError("every offset needs one delay")
    if offsets.size < 3:
        raise MeasureError("a resolution fit needs three offsets or more")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(delays))):
        raise MeasureError("an offset or delay is not finite")
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive distances from the metastable point")
    if np.unique(offsets).size < 3:
        raise MeasureError("a resolution fit needs three distinct offsets")
    slope, intercept = np.polyfit(-np.log(offsets), delays, 1)
    if slope <= 0:
        raise MeasureError("the delay does not grow towards the metastable point")
    return float(slope), float(intercept)


def failure_interval(tau, delay_at_one_second, resolve, clock_hz, data_hz):
    """Mean time between failures of a synchroniser whose delay is delay_at_one_second - tau ln(offset): a data
    edge fails when it lands closer to the metastable point, on either side, than the offset whose delay is the
    time `resolve` that the next stage allows."""
    if min(tau, resolve, clock_hz, data_hz) <= 0:
        raise MeasureError("tau, the resolution time and both rates must be positive")
    window = 2 * np.exp((delay_at_one_second - resolve) / tau)
    return float(1 / (window * clock_hz * data_hz))
