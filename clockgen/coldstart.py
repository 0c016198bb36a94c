import re

import numpy as np

from clockgen import loop, measure

BANDS = 8
PS = 1e-12

# RING REFERENCES
# The bias references, their filters and the V-to-I, with the ring's own start control from en to the filter
# switches. The start-up nets of the mended circuit join the cell wherever the netlist has them.
START_NODES = ("en", "en_rc", "run", "run_b", "nb_sense", "nb_kick_b", "ib_sense", "ib_weak", "ib_kick")
REFERENCE_NODES = loop.VTUNE_NODES + START_NODES
# The start control and the filter switches, as (gate, drain or source) of a transistor
SWITCHES = (("en_rc", "run_b"), ("run_b", "run"), ("run_b", "ibf"), ("run_b", "nbf"))


def references_cell(netlist):
    """Subcircuit ring_references (vdd vss vtune ib_ring en rail), cut from subcircuit ring in netlist."""
    cell = loop.ring_cut(netlist, REFERENCE_NODES, {})
    devices = [device for device in (loop.device_nodes(line.split()) for line in cell) if device is not None]
    switches = {(nodes[1], channel) for nodes, model in devices if "fet" in model for channel in (nodes[0], nodes[2])}
    missing = [f"transistor from {gate} to {channel}" for gate, channel in SWITCHES if (gate, channel) not in switches]
    if not any("rail" in nodes for nodes, _ in devices):
        missing.append("device on rail")
    if missing:
        raise measure.MeasureError(f"the references cell has no {', no '.join(missing)}")
    return ".subckt ring_references vdd vss vtune ib_ring en rail\n" + "\n".join(cell) + "\n.ends ring_references\n"


# CONTROLLER EVENTS
EVENT = re.compile(r"(ring_en) (rise) (\d+)|gate ([0-7]) (rise|fall) (\d+)")


def expected_events():
    return [("ring_en", "rise")] + [(f"gate {band}", edge) for band in range(BANDS) for edge in ("rise", "fall")]


def controller_events(text):
    """ring_en's rise and the count window (gate rise, gate fall) of each band, in seconds, from the testbench's
    lines; a missing, extra or disordered line fails."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    expected = expected_events()
    if len(lines) != len(expected):
        last = f", the last {lines[-1]!r}" if lines else ""
        raise measure.MeasureError(f"the testbench printed {len(lines)} lines, expected {len(expected)}{last}")
    times = []
    for line, (name, edge) in zip(lines, expected):
        found = EVENT.fullmatch(line)
        if not found:
            raise measure.MeasureError(f"unexpected line from the testbench: {line!r}")
        seen = ("ring_en", found[2]) if found[1] else (f"gate {found[4]}", found[5])
        if seen != (name, edge):
            raise measure.MeasureError(f"the testbench printed {line!r} where {name} {edge} was due")
        times.append(int(found[3] or found[6]) * PS)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise measure.MeasureError("the testbench's events are not in time order")
    return times[0], list(zip(times[1::2], times[2::2]))


# CURRENTS
def checked_wave(time, current):
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise measure.MeasureError("a current needs two or more samples, one for each time")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) < 0):
        raise measure.MeasureError("a current holds a value that is not a number, or its time runs back")
    return time, current


def value_at(time, current, at):
    time, current = checked_wave(time, current)
    if not time[0] <= at <= time[-1]:
        raise measure.MeasureError(f"{at * 1e6:.4f} us lies outside the run, {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")
    return float(np.interp(at, time, current))


def window_means(time, current, windows):
    """Time average of current over each (start, stop) window."""
    time, current = checked_wave(time, current)
    means = []
    for start, stop in windows:
        if stop <= start:
            raise measure.MeasureError(f"a window ends at {stop * 1e6:.4f} us, before it starts")
        inside = (time > start) & (time < stop)
        points = np.r_[start, time[inside], stop]
        values = np.r_[value_at(time, current, start), current[inside], value_at(time, current, stop)]
        means.append(float(np.trapezoid(values, points) / (stop - start)))
    return means


def ratio_error_pct(cold, reference):
    """Largest |cold / reference - 1| over pairs, in percent."""
    if len(cold) != len(reference) or not len(cold):
        raise measure.MeasureError(f"{len(cold)} cold-start values against {len(reference)} of the reference")
    if min(reference) <= 0:
        raise measure.MeasureError("the reference run carries no tuning current in a window")
    return max(abs(value / base - 1) for value, base in zip(cold, reference)) * 100


def settled_error_pct(run, windows, settled_at):
    """Largest |window mean / current at settled_at - 1| of one run, in percent; run is (time, current)."""
    base = value_at(*run, settled_at)
    return ratio_error_pct(window_means(*run, windows), [base] * len(windows))


def enable_current_pct(cold, reference, at):
    """Cold-start current at `at` as a percentage of the reference's; cold and reference are (time, current)."""
    base = value_at(*reference, at)
    if base <= 0:
        raise measure.MeasureError("the reference run carries no tuning current at ring_en")
    return value_at(*cold, at) / base * 100


def recovery_time(cold, reference, fraction=0.9):
    """Time from which the cold-start current stays at or above fraction of the reference's at the same time;
    None if it falls below it at the end of the run."""
    time, current = checked_wave(*cold)
    base = np.interp(time, *checked_wave(*reference))
    below = np.nonzero(current < fraction * base)[0]
    if below.size == 0:
        return float(time[0])
    if below[-1] + 1 >= time.size:
        return None
    return float(time[below[-1] + 1])
