import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, measure, spice  # noqa: E402

PERIOD = decks.FREF ** -1


# MEASUREMENT

def sampled_flags(time, late, rises, half, count):
    """late as the controller reads it for each of the first count comparisons: just before the next ref rise."""
    if rises.size < count + 1:
        raise measure.MeasureError(f"{rises.size} ref edges seen, {count + 1} needed")
    return [bool(np.interp(rises[index + 1] - 50e-12, time, late) > half) for index in range(count)]


def thresholds(errors, flags):
    """Smallest error size that sets late, for lags (+1) and leads (-1); None where none does."""
    if len(errors) != len(flags) or not errors:
        raise measure.MeasureError("each error needs exactly one late level")
    found = {}
    for sign in (1, -1):
        sizes = [abs(error) for error, flag in zip(errors, flags) if flag and error * sign > 0]
        found[sign] = min(sizes) if sizes else None
    return found


def disagreements(errors, flags, clear_max=decks.LATE_CLEAR_MAX, set_min=decks.LATE_SET_MIN):
    """Comparisons where late is set at or below clear_max, clear at or above set_min, or out of step with the
    threshold of its own sign in between."""
    limits = thresholds(errors, flags)
    wrong = 0
    for error, flag in zip(errors, flags):
        size = abs(error)
        if size <= clear_max:
            wrong += flag
        elif size >= set_min:
            wrong += not flag
        else:
            threshold = limits[1 if error > 0 else -1]
            wrong += flag != (threshold is not None and size >= threshold)
    return wrong


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, decks.late_deck(where), "late", ["ref", "late", "up", "dn"])
    half = where.vdd / 2
    rises = measure.crossings(time, wave["ref"], half)
    falls = measure.crossings(time, wave["ref"], half, "fall")
    if rises.size != len(decks.PFD_ERRORS):
        raise measure.MeasureError(f"{rises.size} ref edges seen, {len(decks.PFD_ERRORS)} sent")

    # the last comparison only closes the run
    errors = decks.PFD_ERRORS[:-1]
    flags = sampled_flags(time, wave["late"], rises, half, len(errors))
    for error, flag in zip(errors, flags):
        print(f"# error {error * 1e12:+7.0f} ps: late {int(flag)}")
    spice.figure("late_errors", disagreements(errors, flags))

    changes = np.sort(np.r_[measure.crossings(time, wave["late"], half), measure.crossings(time, wave["late"], half, "fall")])
    delays = [change - falls[falls < change][-1] for change in changes if np.any(falls < change)]
    if len(delays) != len(changes) or not delays:
        raise measure.MeasureError("late changed before the first falling edge of ref, or never")
    spice.figure("late_delay_min_ps", min(delays) * 1e12)
    spice.figure("late_delay_max_ps", max(delays) * 1e12)

    pulses = np.r_[measure.pulse_widths(time, wave["up"], half), measure.pulse_widths(time, wave["dn"], half)]
    if pulses.size == 0:
        raise measure.MeasureError("neither up nor dn pulsed")
    spice.figure("pulse_min_ps", np.min(pulses) * 1e12)

    limits = thresholds(errors, flags)
    if None in limits.values():
        raise measure.MeasureError("late never set for lags or for leads up to 1.5 ns")
    spice.figure("late_threshold_lag_ps", limits[1] * 1e12)
    spice.figure("late_threshold_lead_ps", limits[-1] * 1e12)
    spice.figure("late_threshold_ps", max(limits.values()) * 1e12)


if __name__ == "__main__":
    main()
