import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, measure, spice  # noqa: E402

PERIOD = decks.FREF ** -1
# fb less ref for each comparison: short and long lags, then short and long leads
ERRORS = [0.5e-9] * 5 + [1.5e-9] * 5 + [-0.5e-9] * 5 + [-1.5e-9] * 5 + [0.2e-9] * 3
FIRST = 20e-9


def deck(where):
    """PFD with ref and fb from pulse trains, the pump's steering inputs as its load."""
    ref = [FIRST + k * PERIOD for k in range(len(ERRORS))]
    fb = [time + error for time, error in zip(ref, ERRORS)]
    text = spice.preamble(where, "PFD late flag") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.pulse_train("ref", "ref", ref, PERIOD / 2, where.vdd)
    text += decks.pulse_train("fb", "fb", fb, PERIOD / 2, where.vdd)
    text += decks.level_source("clr", "clr", [(0, True), (10e-9, False)], where.vdd, series=100)
    text += "xpfd vdd 0 ref fb clr up up_b dn dn_b late pfd\n"
    text += "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
    text += "xd_ring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    text += "xcp vdd 0 up up_b dn dn_b vdd vdd 0 clr ib_cp ib_amp vcp vc1 cp\n"
    text += "xlf vcp vc1 vtune 0 lf\ncvtune vtune 0 30f\nclate late 0 5f\n"
    stop = FIRST + (len(ERRORS) + 0.2) * PERIOD
    return text + spice.control(f"tran 5p {stop:.4e} 0 50p", "late.txt", "v(ref) v(late) v(up) v(dn)")


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, deck(where), "late", ["ref", "late", "up", "dn"])
    half = where.vdd / 2
    rises = measure.crossings(time, wave["ref"], half)
    falls = measure.crossings(time, wave["ref"], half, "fall")
    if rises.size != len(ERRORS):
        raise measure.MeasureError(f"{rises.size} ref edges seen, {len(ERRORS)} sent")

    # the controller samples late at the next rising edge of ref
    wrong = 0
    for index in range(len(ERRORS) - 1):
        seen = np.interp(rises[index + 1] - 50e-12, time, wave["late"]) > half
        wrong += seen != (abs(ERRORS[index]) > 1e-9)
    spice.figure("late_errors", wrong)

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


if __name__ == "__main__":
    main()
