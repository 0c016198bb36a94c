import argparse
import functools
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_checks as checks  # noqa: E402
from logic_checks import Check  # noqa: E402
from clockgen import calibration  # noqa: E402
from model import loopmodel, pump_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WORKERS = 3
COLD_START_LIMIT = 20e-6
RELOCK_LIMIT = 2e-6
WINDOW = (0.45, 1.25)         # vtune the pump holds in compliance at 1.71 V
LAG = 2e-9
LAG_CYCLES = 16
STEADY_ERROR = 1.5e-9
SLEW = 0.02e6                 # largest ring move a second in the timeout case, 2% a microsecond
# In the timeout case the serving bands of the second N miss it by at least this much at the ends of the model's
# table, and the locked band keeps as much room inside its table, more than the sweep count's 2% resolution. Closer
# than that, the case turns on where the fitted table ends, while the ring itself tunes on past it.
REACH_MISS = 0.03
# A cold start has locked and opened the output by then (11.3 us at most, sweeping all eight bands), so the runs
# go on from there.
SETTLED = 12.5e-6
# Runs take the relock runs' step unless a case needs the model's own. Only fb and the tile clock come from the
# ring, and they lag it by up to a step, which no check resolves.
STEP = loopmodel.RELOCK_STEP

# Listed misses, counted apart as drift_misses. On ff the bands lose the most reach from -40 C and 1.89 V to
# 105 C and 1.71 V, and the relock to N = 12 after the warm-up slews vtune for longer than 2 us.
DRIFT_MISSES = {"ff": ("relock to N = 12 on the hot fit",)}


class BenchError(RuntimeError):
    pass


# THE CONTROLLER'S VIEW OF THE MODEL

def counts(params, scale=1.0):
    """Sweep counts at vpre with the oscillator scaled."""
    return calibration.band_counts([loopmodel.frequency(params, band, params["vpre"]) * scale for band in range(8)])


@functools.lru_cache(maxsize=1)
def table():
    return calibration.read_table()


def speed(band_counts):
    return calibration.speed_of(dict(enumerate(band_counts)), table())


def serving(band_counts, divide):
    """The bands that reach N by the controller's rule, in the speed class the counts give."""
    found = speed(band_counts)
    return [band for band, count in enumerate(band_counts)
            if calibration.band_serves(count, divide, table(), found, band)]


def choice(band_counts, divide, dropped=()):
    """The band the controller picks for N from the counts in sweep order."""
    return calibration.choice(dict(enumerate(band_counts)), divide, table(), speed(band_counts), dropped)


def settled_choice(band_counts, divide, dropped=()):
    """The controller's choice when it holds for every count one edge higher or lower, else None, because the
    counter's count depends on where its gate falls among the fb edges."""
    near = [band for band, count in enumerate(band_counts) if count != 255 and abs(count / (6 * divide) - 1) < 0.2]
    picks = set()
    for shifts in itertools.product((-1, 0, 1), repeat=len(near)):
        moved = list(band_counts)
        for band, shift in zip(near, shifts):
            moved[band] += shift
        picks.add(choice(moved, divide, dropped))
    return picks.pop() if len(picks) == 1 else None


def reaches(params, band, divide, scale=1.0):
    """Whether the scaled band runs at N x 50 MHz with vtune inside the pump's window."""
    volts = loopmodel.lock_voltage(params, band, divide * loopmodel.FREF / scale)
    return volts is not None and WINDOW[0] <= volts <= WINDOW[1]


# STIMULUS

@dataclass
class Timeline:
    stimulus: list = field(default_factory=list)
    release: float = 0.0

    def reset(self, fall, rise):
        self.stimulus += [(fall, "rst_b", 0), (rise, "rst_b", 1)]
        self.release = rise

    def write(self, when, addr, data):
        entries = loopmodel.write_register(when, addr, data)
        self.stimulus += entries
        return loopmodel.ref_edge_after(entries[0][0] + loopmodel.SETUP)

    def read(self, when, addr):
        self.stimulus += loopmodel.read_register(when, addr)

    def request(self, when, n_code, ratio=0b00, phase=0):
        """CTRL_CLK then CTRL_N; returns the edge that samples the CTRL_N write."""
        self.write(when, checks.ADDR_CTRL_CLK, phase << 2 | ratio)
        return self.write(when + loopmodel.PERIOD, checks.ADDR_CTRL_N, 0x80 | n_code)


def cold(n_code, ratio=0b00, phase=0):
    timeline = Timeline()
    timeline.reset(0.0, loopmodel.REF_PHASE + 2 * loopmodel.PERIOD - loopmodel.SETUP / 2)
    timeline.request(timeline.release + loopmodel.PERIOD, n_code, ratio, phase)
    return timeline


def quiet_edge(after):
    """A time three quarters into a ref period, where fb and a 2 ns late copy of it are both low."""
    return loopmodel.ref_edge_after(after) + 0.75 * loopmodel.PERIOD


# SCENARIOS

@dataclass
class Scenario:
    name: str
    covers: str
    corner: str
    timeline: Timeline
    duration: float
    judge: object
    fscale: list = None
    options: dict = field(default_factory=dict)
    misses: tuple = ()        # names of checks that are listed misses, counted apart from failures
    step: float = STEP
    notes: list = field(default_factory=list)


def released_bands(out, start):
    """The band in force at every release of hold from start on."""
    return [out["band"].at(when) for when in out["hold"].falls(start)]


def first_after(signal, start, value):
    for when, new in signal.changes:
        if when >= start and new == value:
            return when
    return None


def settled(out, trace, start, ratio, phase, divide, what):
    """After the first lock from start on, the output comes to run at the requested ratio and phase, and the
    tile clock has the right frequency there."""
    gray = [0b00, 0b01, 0b11, 0b10][phase]
    lock = first_after(out["locked"], start, 1)
    if lock is None and out["locked"].at(start) == 1:
        lock = start
    if lock is None:
        return [Check(what + ": output at the requested ratio and phase", False, "no lock")]
    moments = sorted({lock} | {when for name in ("en", "div", "sel") for when, _, _ in out[name].steps(lock)})
    ready = next((when for when in moments if out["en"].at(when) == 1 and out["div"].at(when) == ratio
                  and out["sel"].at(when) == gray), None)
    opened = Check(what + ": output at the requested ratio and phase", ready is not None,
                   f"{(ready - lock) * 1e6:.2f} us after lock" if ready is not None else
                   f"en {out['en'].changes[-1][1]}, div {out['div'].changes[-1][1]}, "
                   f"sel {out['sel'].changes[-1][1]} at the end")
    if ready is None:
        return [opened]
    expected = divide * loopmodel.FREF / checks.RATIO[ratio]
    return [opened,
            checks.tile_frequency(trace, ready + 0.1e-6, ready + 0.4e-6, expected, what + ": tile clock frequency")]


def cold_start(corner, n_code, ratio, phase):
    timeline = cold(n_code, ratio, phase)
    timeline.read(SETTLED + 0.4e-6, checks.ADDR_STATUS)
    timeline.read(SETTLED + 0.5e-6, checks.ADDR_TABLE0 + n_code)

    def judge(trace, out):
        found = [checks.lock_within(out, timeline.release, COLD_START_LIMIT, "locked within 20 us of reset")]
        found += settled(out, trace, timeline.release, ratio, phase, 8 + n_code, "cold start")
        status = checks.read_values(trace, checks.ADDR_STATUS)
        entry = checks.read_values(trace, checks.ADDR_TABLE0 + n_code)
        found.append(Check("calibrated and locked in STATUS, table entry valid",
                           bool(status) and status[-1][1] & 0b101 == 0b101 and bool(entry)
                           and entry[-1][1] is not None and entry[-1][1] & 0x40,
                           f"STATUS {status[-1][1] if status else None}, entry {entry[-1][1] if entry else None}"))
        return found

    return Scenario(f"cold_start_{corner}", f"cold start at N = {8 + n_code} on the {corner} fit", corner,
                    timeline, SETTLED + 1e-6, judge)


def n_steps_and_loss():
    """Cold start at N = 16 /2, N steps with writes, N and ratio together, a ratio and phase change alone,
    then a 2 ns lag for 16 cycles with the tile clock running."""
    timeline = cold(8, 0b01, 1)
    steps = [(SETTLED + 1e-6, 0, 0b01, 1), (SETTLED + 4.5e-6, 4, 0b11, 1), (SETTLED + 8e-6, 8, 0b00, 1)]
    writes = [(timeline.request(when, code, ratio, phase), code, ratio, phase) for when, code, ratio, phase in steps]
    alone = timeline.request(SETTLED + 11.5e-6, 8, 0b01, 3)
    lag_start = quiet_edge(SETTLED + 13.5e-6)
    lag_stop = lag_start + LAG_CYCLES * loopmodel.PERIOD
    timeline.read(lag_stop + 0.2e-6, checks.ADDR_IRQ)

    def judge(trace, out):
        found = []
        for index, (edge, code, ratio, phase) in enumerate(writes):
            what = f"step {index + 1} to N = {8 + code} at /{checks.RATIO[ratio]}"
            found.append(checks.lock_within(out, edge, RELOCK_LIMIT, what + ": relock within 2 us"))
            changed = first_after(out["n"], edge, code)
            found.append(Check(what + ": n applied", changed is not None, f"n = {out['n'].at(edge + 2.5e-6)}"))
            if ratio == 0b11 and changed is not None:
                found.append(Check(what + ": output held low before the codes change (S4)",
                                   out["en"].at(changed) == 0, f"en {out['en'].at(changed)}"))
            found += settled(out, trace, edge, ratio, phase, 8 + code, what)
        found.append(Check("ratio and phase alone: no relock",
                           not [when for when in out["locked"].falls(alone) if when < lag_start], "locked held"))
        found += settled(out, trace, alone, 0b01, 3, 16, "ratio and phase alone")
        found.append(checks.control_steps(out, alone))
        falls = out["locked"].falls(lag_start)
        found.append(Check("2 ns lag for 16 cycles: loss of lock (R4)", bool(falls) and falls[0] <= lag_stop,
                           f"locked fell {(falls[0] - lag_start) * 1e9:.0f} ns after the lag began" if falls
                           else "locked held through the lag"))
        found.append(checks.irq_bits(trace, lag_stop, 0b0010, "loss of lock in IRQ"))
        found.append(checks.lock_within(out, lag_stop, 16e-6, "lock again after the new sweep"))
        found += settled(out, trace, lag_stop, 0b01, 3, 16, "after the new sweep")
        return found

    return Scenario("n_steps_and_loss_of_lock", "N steps with writes, N and ratio together (R9, S4), one control "
                    "bit at a time (S3), a 2 ns lag raising loss of lock with the tile clock running (R4, S2)",
                    "tt", timeline, lag_stop + SETTLED + 0.5e-6, judge,
                    options={"fb_lag": (lag_start, lag_stop, LAG)})


def calibration_fails(params):
    """The oscillator scaled so that no band serves N = 16, whichever of its two counts the gate catches."""
    def served(scale):
        return any(serving([count + shift for count in counts(params, scale)], 16) for shift in (0, 1))

    scale = min((s / 100 for s in range(50, 151)), key=lambda s: (served(s), abs(s - 1)))
    if served(scale):
        raise BenchError("no oscillator scale leaves N = 16 without a serving band")
    timeline = cold(8)
    timeline.read(11.4e-6, checks.ADDR_IRQ)
    timeline.read(11.6e-6, checks.ADDR_STATUS)

    def judge(trace, out):
        failed = first_after(out["cal_fail"], 0, 1)
        return [Check("cal_fail set", failed is not None,
                      f"set at {failed * 1e6:.2f} us" if failed is not None else "never set"),
                checks.irq_bits(trace, 0, 0b1000, "calibration failure in IRQ"),
                checks.never_locked(out, 0, "never locked"),
                checks.tile_held_low(trace, 0, 12e-6, "tile clock held low"),
                checks.ends_failed(trace, out, 11e-6, "failure state reached and held")]

    # The scale is the one nearest 1 that leaves N = 16 unserved, so a band sits about a count outside its
    # reach. At 90 ps the controller's sweep once counted such a band in and locked on it.
    return Scenario("calibration_fails", f"no band serves N = 16 with the oscillator at {scale:.2f} (R3)", "tt",
                    timeline, 12e-6, judge, fscale=[(0.0, scale)], step=loopmodel.MAX_STEP)


def steady_error(params):
    """A leak out of vcp that the loop can only balance with up pulses of at least 1.5 ns, at the N with the most
    serving bands, so that every one of them times out. The leak is sized on the band with the largest pump
    current."""
    band_counts = counts(params)
    settled = [d for d in range(16, 7, -1) if settled_serving(band_counts, d) is not None]
    if not settled:
        raise BenchError("no N has serving bands that hold for a count one edge either way on the tt fit")
    divide = max(settled, key=lambda d: len(serving(band_counts, d)))
    bands = serving(band_counts, divide)
    if not bands:
        raise BenchError("no band serves any N on the tt fit")
    currents = []
    for band in bands:
        volts = loopmodel.lock_voltage(params, band, divide * loopmodel.FREF) or params["vpre"]
        currents.append(loopmodel.pump_current(params, pump_table_code(params, divide, band), volts, "up"))
    leak = max(currents) * STEADY_ERROR / loopmodel.PERIOD
    timeline = cold(divide - 8)
    end = SETTLED + 4e-6 * len(bands)
    timeline.read(end - 0.4e-6, checks.ADDR_IRQ)
    timeline.read(end - 0.2e-6, checks.ADDR_STATUS)

    def judge(trace, out):
        tried = released_bands(out, 0)
        return [checks.never_locked(out, 0, "a steady 1.5 ns error is never lock (R4)"),
                Check(f"every serving band {bands} tried", sorted(set(tried)) == bands, f"bands released {tried}"),
                checks.irq_bits(trace, 0, 0b1100, "relock timeout and calibration failure in IRQ"),
                checks.ends_failed(trace, out, end - 1e-6, "every band times out into cal_fail")]

    return Scenario("steady_error", f"at N = {divide} a leak of {leak * 1e6:.2f} uA out of vcp holds an error of "
                    f"1.5 ns or more on bands {bands} (R4, R5)", "tt", timeline, end, judge,
                    options={"vcp_leak": [(0.0, -leak)]})


def band_cannot_reach(params):
    """P1: two bands serve some N by count. After calibration the one that will not reach is written into the
    table, the ring moves so that it cannot reach N while the other still does, and N is enabled. The relock must
    time out, drop the written band and lock on the other. The other band's count lies at least one edge inside
    the acceptance limits, so the count's own uncertainty cannot take it out."""
    found = []
    for k in range(-40, 41):
        calibrated = 1 + k / 200
        band_counts = counts(params, calibrated)
        for divide in range(8, 17):
            bands = serving(band_counts, divide)
            if len(bands) != 2:
                continue
            for first, second in (bands, bands[::-1]):
                if not firmly_serving(band_counts, divide, second):
                    continue
                for step in range(1, 81):
                    for scale in (calibrated * (1 + step / 200), calibrated * (1 - step / 200)):
                        if unreachable(params, first, divide, scale) and reaches(params, second, divide, scale):
                            found.append((abs(calibrated - 1) + step / 200, divide, first, second, calibrated,
                                          scale))
    if not found:
        raise BenchError("no ring scale gives two serving bands of which only one reaches after a move")
    _, divide, first, second, calibrated, scale = min(found)
    code = pump_table_code(params, divide, first)
    return _band_cannot_reach(divide, first, second, code, calibrated, scale)


def settled_serving(band_counts, divide):
    """The serving bands for N when each band's place in or out of them holds for its count one edge higher or
    lower, else None, because the counter's count depends on where its gate falls among the fb edges."""
    bands = serving(band_counts, divide)
    for band in range(len(band_counts)):
        for shift in (-1, 1):
            shifted = [count + (shift if index == band else 0) for index, count in enumerate(band_counts)]
            if (band in serving(shifted, divide)) != (band in bands):
                return None
    return bands


def firmly_serving(band_counts, divide, band):
    return all(band in serving([count + (shift if index == band else 0) for index, count in enumerate(band_counts)],
                               divide) for shift in (-1, 1))


def unreachable(params, band, divide, scale):
    """The scaled band can't run at N x 50 MHz anywhere on its table."""
    return loopmodel.lock_voltage(params, band, divide * loopmodel.FREF / scale) is None


def _band_cannot_reach(divide, first, second, code, calibrated, scale):
    timeline = cold(divide - 8)
    timeline.stimulus = [entry for entry in timeline.stimulus if entry[0] < timeline.release + 0.5 * loopmodel.PERIOD]
    timeline.write(timeline.release + loopmodel.PERIOD, checks.ADDR_CTRL_N, divide - 8)
    timeline.read(12.3e-6, checks.ADDR_STATUS)
    timeline.write(12.4e-6, checks.ADDR_TABLE0 + divide - 8, 0x40 | code << 3 | first)
    moved = 12.6e-6
    enabled = timeline.write(13e-6, checks.ADDR_CTRL_N, 0x80 | (divide - 8))
    timeline.read(enabled + 6e-6, checks.ADDR_IRQ)

    def judge(trace, out):
        applied = released_bands(out, enabled)
        locked = first_after(out["locked"], enabled, 1)
        status = checks.read_values(trace, checks.ADDR_STATUS)
        return [Check("calibrated before the table write and the move", bool(status) and status[0][1] is not None
                      and status[0][1] & 0b100, f"STATUS {status[0][1] if status else None}"),
                checks.irq_bits(trace, enabled, 0b0100, "relock timeout in IRQ"),
                Check(f"band {first} released first, then band {second}", applied[:2] == [first, second],
                      f"bands released {applied}"),
                Check(f"locked on band {second}", locked is not None and out["band"].at(locked) == second,
                      f"locked on band {out['band'].at(locked)}" if locked else "no lock"),
                checks.lock_within(out, enabled, 6e-6, "locked within one timeout and one relock")]

    return Scenario("band_cannot_reach", f"at N = {divide} bands {first} and {second} serve by count with the ring at "
                    f"{calibrated:.3f}; band {first} is written into the table and cannot reach once the ring "
                    f"moves to {scale:.3f}, band {second} can (P1, R5)", "tt", timeline, enabled + 6.5e-6, judge,
                    fscale=[(0.0, calibrated), (moved, scale)])


def timeout_to_fail(params):
    """Locked at N_a with the tile clock running, the ring moves, then an N step to an N none of whose serving
    bands reaches it any more: timeouts through every band, then cal_fail (R5, P1, S2). A slowdown is preferred,
    as drift after calibration gives, then two serving bands, then the smallest move. On the compact-core tt fit
    no slowdown within 35% keeps both margins, so the ring is sped up."""
    band_counts = counts(params)
    found = []
    for scale in [1 + k / 100 for k in range(-35, 36) if k]:
        for first in range(8, 17):
            band = settled_choice(band_counts, first)
            if band is None or not all(reaches(params, band, first, factor)
                                       for factor in (1, scale * (1 - REACH_MISS), scale * (1 + REACH_MISS))):
                continue
            for divide in range(8, 17):
                bands = serving(band_counts, divide)
                if divide == first or not bands:
                    continue
                miss = min(reach_miss(params, b, divide, scale) for b in bands)
                if miss >= REACH_MISS:
                    found.append((scale > 1, -min(len(bands), 2), abs(scale - 1), -miss, first, divide, bands,
                                  scale))
    if not found:
        raise BenchError(f"no move of the ring leaves one N locked and another whose serving bands all miss it by "
                         f"{REACH_MISS:.0%}")
    *_, miss, first, divide, bands, scale = min(found)
    return _timeout_to_fail(first, divide, bands, scale, -miss)


def reach_miss(params, band, divide, scale):
    """How far the scaled band's whole table stays from N x 50 MHz, as a fraction of the target, else 0."""
    row = params["oscillator"]["table"][band]
    target = divide * loopmodel.FREF
    return max(min(row) * scale / target - 1, 1 - max(row) * scale / target, 0.0)


def _timeout_to_fail(first, divide, bands, scale, miss):
    timeline = cold(first - 8)
    # The ring moves at most 2% a microsecond. A 16% move in 4 us (tt, extracted ring) pushed the locked loop's
    # error past the late threshold near the top of the window, where the gain is lowest.
    slow = 12.5e-6
    slowed = slow + max(4e-6, abs(1 - scale) / SLEW)
    ramp = [(slow + (slowed - slow) * k / 40, 1 + (scale - 1) * k / 40) for k in range(41)]
    edge = timeline.request(slowed + 0.5e-6, divide - 8)
    end = edge + len(bands) * 4e-6 + 2e-6
    timeline.read(end - 0.4e-6, checks.ADDR_IRQ)
    timeline.read(end - 0.2e-6, checks.ADDR_STATUS)

    def judge(trace, out):
        applied = sorted(set(released_bands(out, edge)))
        return [checks.lock_within(out, 0, slow, f"locked at N = {first} before the move"),
                Check("lock held through the move", not [t for t in out["locked"].falls(slow) if t < edge],
                      "loss of lock" if [t for t in out["locked"].falls(slow) if t < edge] else "held"),
                Check("tile clock running at the N step", out["en"].at(edge) == 1, f"en {out['en'].at(edge)}"),
                Check(f"every serving band {bands} tried", applied == sorted(bands), f"bands released {applied}"),
                checks.irq_bits(trace, edge, 0b1100, "relock timeout and calibration failure in IRQ"),
                checks.ends_failed(trace, out, edge, "cal_fail reached, no hang"),
                checks.tile_held_low(trace, first_after(out["cal_fail"], edge, 1) or end, end,
                                     "tile clock held low after cal_fail")]

    move = f"slowed by {(1 - scale) * 100:.0f}%" if scale < 1 else f"sped up by {(scale - 1) * 100:.0f}%"
    return Scenario("timeout_to_cal_fail", f"locked at N = {first}, ring {move} over "
                    f"{(slowed - slow) * 1e6:.0f} us, then N = {divide} "
                    f"whose bands {bands} miss it by {miss:.1%} or more (R5, P1, S2)", "tt", timeline, end, judge,
                    fscale=[(0.0, 1.0)] + ramp)


def resets():
    """A reset in the middle of a sweep and one in the middle of a relock with the tile clock running (R6)."""
    timeline = cold(8)
    sweep_reset = 5e-6
    timeline.reset(sweep_reset, sweep_reset + 0.1e-6)
    second = timeline.release
    timeline.request(second + loopmodel.PERIOD, 8)
    edge = timeline.request(second + SETTLED, 2)
    relock_reset = edge + 6 * loopmodel.PERIOD
    timeline.reset(relock_reset, relock_reset + 0.1e-6)
    third = timeline.release
    timeline.request(third + loopmodel.PERIOD, 2)

    def judge(trace, out):
        found = []
        for what, when in (("sweep", sweep_reset), ("relock", relock_reset)):
            found.append(Check(f"reset in the {what}: en and sw_rst_b low at once",
                               out["en"].at(when + 1e-9) == 0 and out["sw_rst_b"].at(when + 1e-9) == 0,
                               f"en {out['en'].at(when + 1e-9)}, sw_rst_b {out['sw_rst_b'].at(when + 1e-9)}"))
        found.append(Check("relock interrupted with the tile clock running", out["en"].at(relock_reset) == 1,
                           f"en {out['en'].at(relock_reset)} when the reset fell"))
        found.append(checks.lock_within(out, second, COLD_START_LIMIT, "cold start after the reset in the sweep"))
        found.append(checks.lock_within(out, third, COLD_START_LIMIT, "cold start after the reset in the relock"))
        found += settled(out, trace, third, 0b00, 0, 10, "after the reset in the relock")
        return found

    # At 90 ps the model's PFD came out of the reset in the relock with up and dn both stuck high, which the late
    # level can't see, so lock was declared with the ring 1% fast.
    return Scenario("resets", "a reset in the middle of a sweep and in the middle of a relock (R6)", "tt",
                    timeline, third + SETTLED + 1e-6, judge, step=loopmodel.MAX_STEP)


def drift(process, cold_params, hot_params, misses=()):
    """Calibrated on the cold, high-supply fit and relocked on the hot, low-supply fit of the same process. The
    run uses the hot fit with the oscillator scaled to the cold one at the band chosen for N = 16, and the scale
    returns to 1 in small steps once locked, as a warm-up. The emulated sweep must lead the controller to the
    cold fit's band for N = 16, where the model's choice holds for every count one edge either way."""
    band = choice(counts(cold_params), 16)
    if band is None:
        raise BenchError(f"no band serves N = 16 on the {process} cold fit")
    scale = (loopmodel.frequency(cold_params, band, cold_params["vpre"])
             / loopmodel.frequency(hot_params, band, hot_params["vpre"]))
    emulated = settled_choice(counts(hot_params, scale), 16)
    timeline = cold(8)
    warm, warmed = SETTLED, SETTLED + 4e-6
    ramp = [(warm + (warmed - warm) * k / 40, scale + (1 - scale) * k / 40) for k in range(41)]
    codes = (0, 8, 4)
    edges = [timeline.request(warmed + 1e-6 + 3e-6 * index, code) for index, code in enumerate(codes)]
    note = (f"cold counts {counts(cold_params)}, emulated {counts(hot_params, scale)}, "
            f"warm-up by {(1 / scale - 1) * 100:+.1f}% from {warm * 1e6:.1f} to {warmed * 1e6:.1f} us")

    def judge(trace, out):
        released = released_bands(out, 0)
        found = [Check(f"emulated cold calibration: N = 16 on band {band}, the cold fit's choice",
                       emulated == band and released[:1] == [band],
                       f"settled choice on the emulated counts {emulated}, first release on band "
                       f"{released[0] if released else None}"),
                 checks.lock_within(out, 0, COLD_START_LIMIT, "cold start on the cold fit")]
        falls = [when for when in out["locked"].falls(warm) if when < edges[0]]
        found.append(Check("lock held through the warm-up", not falls,
                           f"lock lost at {falls[0] * 1e6:.2f} us" if falls else "held"))
        for edge, code in zip(edges, codes):
            found.append(checks.lock_within(out, edge, RELOCK_LIMIT, f"relock to N = {8 + code} on the hot fit"))
        return found

    return Scenario(f"drift_{process}", f"calibrated at -40 C and 1.89 V, relocked at 105 C and 1.71 V, {process} "
                    "(S1, P4)", f"{process}_hot", timeline, edges[-1] + 3e-6, judge,
                    fscale=[(0.0, scale)] + ramp,
                    misses=tuple(misses), notes=[note])


def pump_table_code(params, divide, band):
    return pump_table.pump_code(table(), params, divide, band)


# RUNS

def params_for(corner):
    path = CASES / f"model_{corner}.json"
    if not path.exists():
        raise BenchError(f"{path.relative_to(ROOT)} is missing")
    return loopmodel.read_params(path)


def scenarios():
    """Every scenario by name, each built when asked for."""
    tt = lambda: params_for("tt")  # noqa: E731
    found = {"cold_start_tt": lambda: cold_start("tt", 8, 0b01, 1),
             "cold_start_ss_hot": lambda: cold_start("ss_hot", 8, 0b00, 0),
             "cold_start_ff_cold": lambda: cold_start("ff_cold", 0, 0b00, 0),
             "n_steps_and_loss_of_lock": n_steps_and_loss,
             "calibration_fails": lambda: calibration_fails(tt()),
             "steady_error": lambda: steady_error(tt()),
             "band_cannot_reach": lambda: band_cannot_reach(tt()),
             "timeout_to_cal_fail": lambda: timeout_to_fail(tt()),
             "resets": resets}
    for process in ("tt", "ss", "ff"):
        found[f"drift_{process}"] = (lambda process=process: drift(process, params_for(f"{process}_cold"),
                                                                   params_for(f"{process}_hot"),
                                                                   DRIFT_MISSES.get(process, ())))
    return found


def held(points):
    """fscale points with the previous factor repeated 1 ns before each change, so that each factor holds until
    the next one whether the model steps or interpolates between points."""
    if not points:
        return None
    found = [points[0]]
    for when, factor in points[1:]:
        found += [(when - 1e-9, found[-1][1]), (when, factor)]
    return found


def run_one(scenario, folder):
    started = time.time()
    params = params_for(scenario.corner)
    trace = loopmodel.run(params, scenario.timeline.stimulus, scenario.duration, folder, fscale=held(scenario.fscale),
                          name=scenario.name, max_step=scenario.step, **scenario.options)
    out = checks.signals(trace)
    found = scenario.judge(trace, out) + checks.rules(trace, scenario.timeline.stimulus)
    return found, (time.time() - started) / 60


def main():
    parser = argparse.ArgumentParser(description="controller around the loop model")
    parser.add_argument("--only", nargs="*", help="scenario names to run")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LOGIC_WORKERS", WORKERS)),
                        help="runs side by side (LOGIC_WORKERS)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    every = scenarios()
    unknown = [name for name in args.only or [] if name not in every]
    if unknown:
        parser.error(f"no scenario {', '.join(unknown)}")
    chosen, broken = [], []
    for name, build in every.items():
        if args.only and name not in args.only:
            continue
        try:
            chosen.append(build())
        except (BenchError, loopmodel.ModelError) as error:
            broken.append(name)
            print(f"# {name}: can't be built: {error}")
    failures = drift_misses = 0
    listed = []
    with ThreadPoolExecutor(args.workers) as pool:
        # the longest runs go first, so that the workers finish together
        futures = {scenario.name: pool.submit(run_one, scenario, folder)
                   for scenario in sorted(chosen, key=lambda scenario: -scenario.duration)}
        for scenario in chosen:
            print(f"# {scenario.name}: {scenario.covers}")
            for note in scenario.notes:
                print(f"# {scenario.name}: {note}")
            try:
                found, minutes = futures[scenario.name].result()
            except Exception as error:  # a run that can't finish fails the bench
                broken.append(scenario.name)
                print(f"# {scenario.name}: run failed: {error}")
                continue
            names = [check.name for check in found]
            absent = [name for name in scenario.misses if name not in names]
            if absent:
                broken.append(scenario.name)
                print(f"# {scenario.name}: listed miss not checked: {', '.join(absent)}")
            for check in found:
                missed = check.name in scenario.misses and not check.ok
                print(f"# {scenario.name}: {check.name}: "
                      f"{'pass' if check.ok else 'listed miss' if missed else 'FAIL'} ({check.detail})")
                if missed:
                    drift_misses += 1
                    listed.append(f"{scenario.name}, {check.name}: {check.detail}")
                elif not check.ok:
                    failures += 1
            print(f"# {scenario.name}: {minutes:.1f} min")
    for entry in listed:
        print(f"# listed miss {entry}")
    print(f"drift_misses = {drift_misses}")
    print(f"failures = {failures}")
    print(f"cases = {len(chosen) + len([name for name in broken if name not in futures])}")
    if broken:
        print(f"logic bench: runs failed: {', '.join(broken)}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
