import math

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs matching time and value arrays of two samples or more")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise MeasureError("a waveform holds a non-finite value or time runs backwards")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start, stop):
    """Mean frequency from the rising edges inside a window, first to last edge."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"fewer than three edges between {start:g} s and {stop:g} s")
    return (inside.size - 1) / (inside[-1] - inside[0])


def whole_periods(edges, start, stop):
    """Mean frequency over the whole periods inside a window, from each phase's rising edges (a list of arrays):
    every phase with two edges or more in the window gives its periods from its first to its last edge."""
    periods, span = 0, 0.0
    for phase in edges:
        phase = np.asarray(phase, dtype=float)
        inside = phase[(phase >= start) & (phase <= stop)]
        if inside.size >= 2:
            periods += inside.size - 1
            span += inside[-1] - inside[0]
    if periods == 0 or not span > 0:
        raise MeasureError(f"no phase holds a whole period between {start:g} s and {stop:g} s")
    return periods / span


def tuning_summary(bands):
    """Range and worst overlap from each band's (low, centre, high) frequencies, band 0 first."""
    if len(bands) < 2:
        raise MeasureError("the tuning summary needs two bands or more")
    for number, (low, centre, high) in enumerate(bands):
        if not low < centre < high:
            raise MeasureError(f"band {number} does not rise with the control voltage: {low:g}, {centre:g}, {high:g}")
    overlaps = [(bands[b][2] - bands[b + 1][0]) / bands[b + 1][0] * 100 for b in range(len(bands) - 1)]
    return {"f_low": bands[0][0], "f_high": bands[-1][2], "overlap_pct": min(overlaps), "overlaps_pct": overlaps}


def phase_errors(ref_edges, fb_edges, period):
    """For each reference edge with a feedback edge within half a period, fb time less ref time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase error needs edges of both clocks")
    after = np.searchsorted(fb_edges, ref_edges)
    before = np.clip(after - 1, 0, fb_edges.size - 1)
    after = np.clip(after, 0, fb_edges.size - 1)
    pick = np.where(np.abs(fb_edges[before] - ref_edges) <= np.abs(fb_edges[after] - ref_edges), before, after)
    nearest = fb_edges[pick]
    error = nearest - ref_edges
    keep = np.abs(error) <= period / 2
    return ref_edges[keep], error[keep]


def lock_figures(times, errors, cycles=20):
    """Starting error, the largest error over the last cycles, and their mean (static error)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles + 1:
        raise MeasureError(f"lock figures need more than {cycles} paired edges, got {errors.size}")
    tail = errors[-cycles:]
    return {"start": abs(errors[0]), "lock": float(np.max(np.abs(tail))), "static": abs(float(np.mean(tail)))}


def settle_time(times, errors, bound):
    """Time of the first paired edge after which every error stays within bound; None if never."""
    outside = np.nonzero(np.abs(np.asarray(errors)) > bound)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= len(times):
        return None
    return float(times[outside[-1] + 1])


def tone_amplitude(time, value, frequency_hz, start, stop, points_per_cycle=64):
    """Amplitude of the component at frequency_hz over a whole number of its cycles from start, drift removed."""
    cycles = math.floor((stop - start) * frequency_hz + 1e-9)
    if cycles < 1:
        raise MeasureError("the window holds less than one cycle of the tone")
    grid = start + np.arange(cycles * points_per_cycle) / (points_per_cycle * frequency_hz)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError("the tone window lies outside the waveform")
    sampled = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency_hz * grid
    # Harmonics up to the eighth stay in the fit, so a pulse-shaped ripple and a drift don't leak into the tone.
    harmonics = [wave(k * phase) for k in range(1, 9) for wave in (np.cos, np.sin)]
    basis = np.stack([np.ones_like(grid), grid - grid[0], *harmonics], axis=1)
    coefficients = np.linalg.lstsq(basis, sampled, rcond=None)[0]
    return float(np.hypot(coefficients[2], coefficients[3]))


def spur_dbc(ripple_v, kvco_hz_per_v, fref):
    """Sideband of narrow-band FM by a control ripple of amplitude ripple_v at fref."""
    if ripple_v < 0 or kvco_hz_per_v <= 0 or fref <= 0:
        raise MeasureError("spur needs a ripple of zero or more and a positive gain and reference")
    beta = kvco_hz_per_v * ripple_v / fref
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def phase_tone(edges, frequency_hz, start, stop, harmonics=4, drift_order=3):
    """Amplitude beta (rad) and angle theta of the component beta sin(2 pi f t + theta) at frequency_hz in the phase
    of an edge train, against a fitted straight line, over a whole number of its cycles from start. An edge that
    comes early is a phase lead."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times must be a list of finite numbers")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")
    cycles = math.floor((stop - start) * frequency_hz + 1e-9)
    if cycles < 1:
        raise MeasureError("the window holds less than one cycle of the tone")
    stop = start + cycles / frequency_hz
    inside = edges[(edges >= start) & (edges < stop)]
    unknowns = drift_order + 1 + 2 * harmonics
    # Each harmonic needs more than two edges a cycle, and the fit needs a margin of edges over unknowns.
    if inside.size < max(3 * unknowns, cycles * (2 * harmonics + 1)):
        raise MeasureError(f"{inside.size} edges in {cycles} cycles are too few for the phase tone")
    if edges[0] > start + 0.5 / frequency_hz or edges[-1] < stop - 0.5 / frequency_hz:
        raise MeasureError("the edges do not cover the tone window")

    count = np.arange(inside.size, dtype=float)
    period = np.polyfit(count, inside, 1)[0]
    # The loop's own slow correction stays in the fit as a low-order drift, or it would leak into the tone.
    scaled = 2 * count / count[-1] - 1
    drift = [scaled ** order for order in range(drift_order + 1)]
    angle = 2 * np.pi * frequency_hz * (inside - start)
    tones = [wave(k * angle) for k in range(1, harmonics + 1) for wave in (np.sin, np.cos)]
    basis = np.stack([*drift, *tones], axis=1)
    coefficients = np.linalg.lstsq(basis, inside, rcond=None)[0]
    late_sin, late_cos = coefficients[drift_order + 1:drift_order + 3]
    lead_sin, lead_cos = -2 * np.pi / period * late_sin, -2 * np.pi / period * late_cos
    theta = math.atan2(lead_cos, lead_sin) - 2 * np.pi * frequency_hz * start
    return float(np.hypot(lead_sin, lead_cos)), math.remainder(theta, 2 * np.pi)


def sideband_dbc(beta):
    """Each first sideband of a small phase modulation of amplitude beta (rad), against the carrier."""
    if not beta >= 0:
        raise MeasureError("a phase deviation amplitude is zero or more")
    return -math.inf if beta == 0 else 20 * math.log10(beta / 2)


def calibration_band(frequencies, n, fref=50e6, accept_pct=12):
    """The band that calibration stores for N, from each band's frequency at vpre ({band: Hz}): the count at
    N = 8 over 48 ref cycles must lie within accept_pct of 6N, and the nearest by ratio wins. None if none serves."""
    target = 6 * n
    counts = {band: int(frequency * 48 / (8 * fref)) for band, frequency in frequencies.items()}
    if any(count < 0 for count in counts.values()):
        raise MeasureError("a band frequency is negative")
    serving = [band for band, count in sorted(counts.items())
               if (100 - accept_pct) * target <= 100 * count <= (100 + accept_pct) * target]
    if not serving:
        return None
    return min(serving, key=lambda band: abs(math.log(counts[band] / target)))


def worst_placement(frequencies, divisions, fref=50e6, store=None):
    """Over the divisions N, the N whose stored band at vpre runs farthest from N x fref by ratio: (N, band, and the
    N that no band serves). store(N) gives the band stored for N, or None; the calibration band by default."""
    placed, unserved = [], []
    for n in divisions:
        band = calibration_band(frequencies, n, fref) if store is None else store(n)
        if band is None:
            unserved.append(n)
        else:
            placed.append((abs(math.log(frequencies[band] / (n * fref))), n, band))
    if not placed:
        raise MeasureError("no band serves any N")
    _, n, band = max(placed)
    return n, band, unserved


def count_error(clock_edges, fb_edges, n):
    """Largest |clock edges between consecutive fb edges - n|."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < 2:
        raise MeasureError("the count needs two feedback edges or more")
    counts = [np.count_nonzero((clock_edges > a) & (clock_edges <= b)) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    return max(abs(count - n) for count in counts), counts


def read_table(path, names):
    """Columns of an ngspice wrdata file, written with one shared time column (wr_singlescale)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path} has {data.shape[1]} columns, expected time and {len(names)}")
    return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}


def quarter_errors(phases, period):
    """Spacings from each phase's edge to the next one's, around the four phases, less a quarter period, per cycle."""
    first = np.asarray(phases[0])
    errors = []
    for start in first:
        times = [start]
        for edges in [*phases[1:], first]:
            later = np.asarray(edges)[np.asarray(edges) > times[-1]]
            if later.size == 0:
                return np.array(errors).reshape(-1, len(phases))
            times.append(later[0])
        errors.append(np.diff(times) - period / 4)
    return np.array(errors).reshape(-1, len(phases))


def pulse_widths(time, value, level):
    """Width of every high pulse that starts and ends inside the waveform."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def filter_roots(frequency, transimpedance, fmax=500e6):
    """Zero and two poles (Hz) of a third-order filter, Z(s) = K (1 + s/wz) / (s (1 + a1 s + a2 s^2)), fitted to its
    measured transimpedance by weighted linear least squares."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency > 0) & (frequency <= fmax)
    if np.count_nonzero(keep) < 8:
        raise MeasureError("the filter fit needs eight points or more below fmax")
    # frequency and gain are normalised (x = s / w0, u = s Z / Y0) so the unknowns are all near one
    w0 = 2 * np.pi * 10e6
    x = 2j * np.pi * frequency[keep] / w0
    u = x * w0 * np.asarray(transimpedance)[keep]
    scale = np.abs(u[0])
    u = u / scale
    # u (1 + a1 x + a2 x^2) = k + k b1 x, linear in k, k b1, a1, a2; each row is scaled by 1 / |u|
    weight = 1 / np.abs(u)
    columns = np.stack([np.ones_like(x), x, -x * u, -x ** 2 * u], axis=1) * weight[:, None]
    target = u * weight
    system = np.concatenate([columns.real, columns.imag])
    solution = np.linalg.lstsq(system, np.concatenate([target.real, target.imag]), rcond=None)[0]
    gain, gain_b1, a1, a2 = solution
    if gain <= 0 or gain_b1 <= 0 or a2 <= 0:
        raise MeasureError("the transimpedance does not fit a filter with one zero and two real poles")
    a1, a2 = a1 / w0, a2 / w0 ** 2
    zero = gain / gain_b1 * w0
    poles = np.sort(np.abs(np.roots([a2, a1, 1]))) / (2 * np.pi)
    return zero / (2 * np.pi), poles[0], poles[1]


def correction(control, starting_error):
    """Largest movement of the sampled control voltage, from its first sample, in the direction that cancels the
    starting phase error (up for fb late, down for fb early)."""
    control = np.asarray(control, dtype=float)
    if control.size < 2 or starting_error == 0:
        raise MeasureError("the correction needs two samples or more and a starting error with a sign")
    return float(np.max(np.sign(starting_error) * (control[1:] - control[0])))
