import numpy as np

from clockgen.measure import MeasureError, crossings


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


def switch_shares(rises, falls, switches, stop, old_periods, new_periods, ends=None):
    """For each switch, the shortest whole phase that overlaps the time from the switch to the next one (the last
    runs to stop), as a share of the faster of its old and new periods. A period is None where the clock is
    stopped on that side. ends can carry a switch's window on past the next switch, so that windows overlap; an
    end of None keeps the next switch. Returns a list of (share, phase width, faster period) per switch."""
    switches = np.asarray(switches, dtype=float)
    if switches.size == 0:
        raise MeasureError("no switch to measure")
    if len(old_periods) != switches.size or len(new_periods) != switches.size:
        raise MeasureError("every switch needs an old and a new period")
    if np.any(np.diff(switches) <= 0) or switches[-1] >= stop:
        raise MeasureError("switches must rise in time and stop must follow the last switch")
    start, end, _ = phases(rises, falls)
    nexts = np.r_[switches[1:], stop]
    if ends is None:
        ends = [None] * switches.size
    if len(ends) != switches.size:
        raise MeasureError("every switch needs a window end or None")
    windows = [following if later is None else float(later) for following, later in zip(nexts, ends)]
    if any(not np.isfinite(until) or until < following for until, following in zip(windows, nexts)):
        raise MeasureError("a window must end at the next switch or after it")
    results = []
    for at, until, old, new in zip(switches, windows, old_periods, new_periods):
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


# WRAPS OF THE COUNT
# A request on sel, div, en or rst_b is synchronised by two flops on the fall of the selected clock. A ratio or
# enable is loaded at the fall in count 0 after the 4-count wraps, so a request captured at the fall in count 0, 1
# or 2 before that wrap is applied there. A select step is decided earlier, at the rise into count 0, from the
# second flop and the decode of count 3. A select request captured in count 2 moves the second flop at the fall in
# count 3, half a period before the decision, and at tt the path to the step flop is longer than that, so such a
# step comes a count late. A select request must be captured in count 0 or 1, or in count 3 of the cycle before.
SELECT_CAPTURE = 1
LOAD_CAPTURE = 2


def wraps(time, clock, zero, level):
    """Falls of the selected clock at which the count has just wrapped (zero high)."""
    time = np.asarray(time, dtype=float)
    zero = np.asarray(zero, dtype=float)
    if zero.shape != time.shape or not np.all(np.isfinite(zero)):
        raise MeasureError("the wrap flag needs one finite value for each time")
    falls = crossings(time, clock, level, "fall")
    return falls[np.interp(falls, time, zero) > level]


def counts_at_falls(time, clock, bits, level):
    """Falls of the selected clock and the count at each, from the count's bits (least significant first), which
    move on its rises."""
    time = np.asarray(time, dtype=float)
    bits = [np.asarray(bit, dtype=float) for bit in bits]
    if not bits or any(bit.shape != time.shape or not np.all(np.isfinite(bit)) for bit in bits):
        raise MeasureError("every count bit needs one finite value for each time")
    falls = crossings(time, clock, level, "fall")
    counts = sum((np.interp(falls, time, bit) > level).astype(int) << place for place, bit in enumerate(bits))
    return falls, np.asarray(counts, dtype=int)


def last_wrap(falls, counts, period, length=4):
    """Time of the latest fall in count 0, from the last fall and its count, once the last three falls come a
    period apart and the count steps by one at each of them."""
    falls = np.asarray(falls, dtype=float)
    counts = np.asarray(counts, dtype=int)
    if falls.size < 3 or counts.shape != falls.shape:
        raise MeasureError("the count needs three falls of its clock or more")
    if np.any(np.abs(np.diff(falls[-3:]) - period) > 0.05 * period):
        raise MeasureError("the count's clock does not run at the ring period")
    if np.any(np.diff(counts[-3:]) % length != 1):
        raise MeasureError(f"the count does not step by one: {', '.join(map(str, counts[-3:]))}")
    return float(falls[-1] - counts[-1] * period)


def wrap_request(earliest, settled, wrap, period, first, fraction, capture, stretch=0.0, margin=0.5):
    """The first request time at or after earliest that lies `fraction` of a period on from first (mod one period)
    and that the wrap after a cycle ending at or after settled applies. The count's falls come a period apart
    from wrap, a fall in count 0, except that the falls from count 2 of the next cycle on come `stretch` later
    (the longer low after a select step). The request must be captured by the fall in count `capture` of its
    cycle or an earlier one, but not by the fall after that count in the cycle before, and it keeps `margin`
    periods clear of both. Returns the request and the wrap that applies it."""
    if not period > 0 or capture not in (SELECT_CAPTURE, LOAD_CAPTURE) or not 0 <= margin <= 1:
        raise MeasureError("a request window needs a positive period, a capturing count of 1 or 2 and a margin "
                           "of at most a period")
    values = (earliest, settled, wrap, first, fraction, stretch)
    if not all(np.isfinite(value) for value in values):
        raise MeasureError("request times must be finite")
    before, load = float(wrap), float(wrap + 4 * period + stretch)
    while True:
        if load >= settled:
            # the falls in counts 2 and 3 sit two and one periods before their cycle's wrap, count 1 one after
            # the wrap before
            low = before - (3 - capture) * period + margin * period
            high = (before + period if capture == 1 else load - 2 * period) - margin * period
            start = max(earliest, low)
            request = start + ((fraction - (start - first) / period) % 1.0) * period
            if request <= high:
                return float(request), float(load)
        before, load = load, load + 4 * period


def applied(time, waves, loads, old, new, period, level):
    """Indices of the switches whose state nodes did not move from old to new at their own wrap: the nodes read
    old half a period before the wrap and new half a period after it. old and new hold one tuple of levels per
    switch, in the order of waves."""
    time = np.asarray(time, dtype=float)
    if not (len(loads) == len(old) == len(new)):
        raise MeasureError("every checked switch needs a wrap and an old and a new state")
    if any(len(state) != len(waves) for state in [*old, *new]):
        raise MeasureError("a state must give one level for each node")
    late = []
    for index, (load, before, after) in enumerate(zip(loads, old, new)):
        if load - period / 2 < time[0] or load + period / 2 > time[-1]:
            raise MeasureError(f"the wrap at {load:.4g} s lies outside the table")
        read = [tuple(bool(np.interp(at, time, wave) > level) for wave in waves)
                for at in (load - period / 2, load + period / 2)]
        if read[0] != tuple(map(bool, before)) or read[1] != tuple(map(bool, after)):
            late.append(index)
    return late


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
