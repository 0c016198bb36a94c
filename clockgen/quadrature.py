import math

import numpy as np

from clockgen.measure import MeasureError, calibration_band

BAND_RATIO = 1.2   # nominal step between bands, used only to guess the next band to measure


def edge_train(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"the edges of {name} must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"the edges of {name} must rise")
    return edges


def quarter_spacings(phases):
    """Spacings p0 to p90, p90 to p180, p180 to p270 and p270 to the next p0 for every cycle between two p0 edges,
    from the rising edges of the four phases in that order. Each phase must rise exactly once in every cycle."""
    if len(phases) != 4:
        raise MeasureError(f"quadrature needs four phases, got {len(phases)}")
    trains = [edge_train(edges, f"phase {index}") for index, edges in enumerate(phases)]
    first = trains[0]
    if first.size < 2:
        raise MeasureError("quadrature needs two p0 edges or more")
    spacings = []
    for start, stop in zip(first[:-1], first[1:]):
        times = [start]
        for index, edges in enumerate(trains[1:], start=1):
            inside = edges[(edges > start) & (edges < stop)]
            if inside.size != 1:
                raise MeasureError(f"phase {index} rises {inside.size} times in the cycle from {start:.4e} s")
            times.append(inside[0])
        steps = np.diff([*times, stop])
        if np.any(steps <= 0):
            raise MeasureError(f"the phases rise out of order in the cycle from {start:.4e} s")
        spacings.append(steps)
    return np.array(spacings)


def quarter_errors(spacings):
    """Each spacing less a quarter of its own cycle, so a slow drift of the period drops out."""
    spacings = np.asarray(spacings, dtype=float)
    if spacings.ndim != 2 or spacings.shape[1] != 4 or spacings.shape[0] == 0:
        raise MeasureError("quarter errors need one row of four spacings for each cycle")
    return spacings - spacings.sum(axis=1, keepdims=True) / 4


def worst_error(errors):
    """The error of largest magnitude, with its sign, and its (cycle, quarter)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("the worst error needs finite errors")
    where = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return float(errors[where]), tuple(int(index) for index in where)


# BAND AND CONTROL VOLTAGE SEARCH

def next_band(frequencies, target, bands=8):
    """The next band to measure at vpre ({band: Hz} so far) before calibration's choice for target is settled,
    or None once two adjacent bands lie on either side of target, or the end of the bank is reached."""
    if not frequencies:
        raise MeasureError("the band search needs one measured band")
    below = [band for band, frequency in frequencies.items() if frequency < target]
    above = [band for band, frequency in frequencies.items() if frequency >= target]
    if below and above:
        low, high = max(below), min(above)
        if high < low:
            raise MeasureError("the measured bands do not rise with the band code")
        if high == low + 1:
            return None
        if math.log(frequencies[high] / target) < math.log(target / frequencies[low]):
            return high - 1
        return low + 1
    if below:
        band = max(below)
        step = max(1, round(math.log(target / frequencies[band]) / math.log(BAND_RATIO)))
        return None if band == bands - 1 else min(band + step, bands - 1)
    band = min(above)
    step = max(1, round(math.log(frequencies[band] / target) / math.log(BAND_RATIO)))
    return None if band == 0 else max(band - step, 0)


def chosen_band(frequencies, n, accept_pct=12):
    """Calibration's band for N from the bands measured at vpre, and whether its count lies inside calibration's
    acceptance. The band nearest by count ratio is calibration's choice whenever any band serves, so a reading a
    few percent off still gives a band instead of stopping the bench."""
    if not frequencies:
        raise MeasureError("the band choice needs one measured band")
    if min(frequencies.values()) < 8 * 50e6 / 48:
        raise MeasureError("a band runs too slowly to count one edge in the calibration's gate")
    band = calibration_band(frequencies, n, accept_pct=10 ** 6)
    return band, calibration_band({band: frequencies[band]}, n, accept_pct=accept_pct) == band


def secant(points, target, window):
    """Control voltage for target from the last two (volts, Hz) points of one band, kept inside window."""
    if len(points) < 2:
        raise MeasureError("the secant needs two points")
    (v0, f0), (v1, f1) = points[-2:]
    if v0 == v1 or (f1 - f0) / (v1 - v0) <= 0:
        raise MeasureError(f"the ring does not speed up with vtune between {v0:.3f} V and {v1:.3f} V")
    volts = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
    return min(max(volts, window[0]), window[1])


# LOAD CELLS

def buffer_delays(inputs, outputs):
    """Delay from each rising crossing of a buffer's input to its output's rising edge, for every cycle between two
    input crossings. The output must rise exactly once in every cycle."""
    inputs, outputs = edge_train(inputs, "the input"), edge_train(outputs, "the output")
    if inputs.size < 2:
        raise MeasureError("a buffer delay needs two input crossings or more")
    delays = []
    for start, stop in zip(inputs[:-1], inputs[1:]):
        inside = outputs[(outputs > start) & (outputs <= stop)]
        if inside.size != 1:
            raise MeasureError(f"the output rises {inside.size} times in the cycle from {start:.4e} s")
        delays.append(inside[0] - start)
    return np.array(delays)


def largest_change(reference, other):
    """Largest difference, in magnitude, between two sets of figures taken the same way."""
    reference, other = np.asarray(reference, dtype=float), np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.size == 0:
        raise MeasureError(f"the figures to compare have shapes {reference.shape} and {other.shape}")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise MeasureError("the figures to compare must be finite")
    return float(np.max(np.abs(other - reference)))
