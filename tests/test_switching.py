import numpy as np
import pytest

from clockgen import switching
from clockgen.measure import MeasureError


def clock(start, stop, period, high=None):
    """Rises and falls of a clock from start up to stop, high for `high` (half a period by default)."""
    high = period / 2 if high is None else high
    rises = np.arange(start, stop - 1e-12, period)
    return list(rises), list(rises + high)


def halving():
    """1 ns clock whose last low stretches from 10.5 to 12 ns, then a 2 ns clock, with the switch at 10.2 ns."""
    rises, falls = clock(0, 10.6, 1.0)
    later_rises, later_falls = clock(12, 20, 2.0)
    return rises + later_rises, falls + later_falls


# PHASES

def test_phases_of_a_clock():
    start, end, high = switching.phases([0, 2], [1, 3.5])
    assert list(start) == [0, 1, 2]
    assert list(end - start) == [1, 1, 1.5]
    assert list(high) == [True, False, True]


def test_phases_refuse_garbled_edges():
    with pytest.raises(MeasureError):
        switching.phases([0, 1], [2, 3])
    with pytest.raises(MeasureError):
        switching.phases([0, np.nan], [0.5])
    with pytest.raises(MeasureError):
        switching.phases([0], [])
    with pytest.raises(MeasureError):
        switching.phases([0, 1], [1, 1.5])


# SHARES AROUND SWITCHES

def test_ratio_change_is_judged_against_the_faster_period():
    rises, falls = halving()
    (share, width, faster), = switching.switch_shares(rises, falls, [10.2], 20, [1.0], [2.0])
    assert faster == pytest.approx(1.0)
    assert width == pytest.approx(0.5)
    assert share == pytest.approx(0.5)


def test_faster_period_is_taken_whichever_side_it_is_on():
    rises, falls = halving()
    # the same clock reversed in time turns /1 to /2 into /2 to /1
    back_rises = sorted(20 - np.array(falls))
    back_falls = sorted(20 - np.array(rises))
    (share, width, faster), = switching.switch_shares(back_rises, back_falls, [9.0], 20, [2.0], [1.0])
    assert faster == pytest.approx(1.0)
    assert share == pytest.approx(0.5)


def test_runt_after_a_switch_is_found():
    rises, falls = clock(0, 10.1, 1.0)
    later_rises, later_falls = clock(12, 20, 1.0)
    rises, falls = rises + [11.0] + later_rises, falls + [11.2] + later_falls
    (share, width, _), = switching.switch_shares(rises, falls, [10.2], 20, [1.0], [1.0])
    assert width == pytest.approx(0.2)
    assert share == pytest.approx(0.2)


@pytest.mark.parametrize("short_high_first", [True, False])
def test_shortest_phase_in_a_window_in_either_order(short_high_first):
    rises, falls = clock(0, 10.1, 1.0)
    if short_high_first:
        rises, falls = rises + [11.0, 11.6], falls + [11.3, 12.1]  # high 0.3, low 0.3, high 0.5
        expect = 0.3
    else:
        rises, falls = rises + [11.0, 11.8], falls + [11.4, 12.3]  # high 0.4, low 0.4, high 0.5
        expect = 0.4
    rises += list(np.arange(13, 20, 1.0))
    falls += list(np.arange(13.5, 20, 1.0))
    (share, width, _), = switching.switch_shares(rises, falls, [10.2], 20, [1.0], [1.0])
    assert width == pytest.approx(expect)


@pytest.mark.parametrize("order", [(0.3, 0.45), (0.45, 0.3)])
def test_each_switch_keeps_its_own_worst(order):
    rises, falls = clock(0, 10.1, 1.0)
    for base, high in zip((10, 20), order):
        rises += [base + 1.0]
        falls += [base + 1.0 + high]
        more_rises, more_falls = clock(base + 2.0, base + 10.1, 1.0)
        rises += more_rises
        falls += more_falls
    results = switching.switch_shares(rises, falls, [10.6, 20.6], 30, [1.0, 1.0], [1.0, 1.0])
    assert [width for _, width, _ in results] == pytest.approx(list(order))


def test_stopped_clock_uses_the_running_period():
    rises, falls = clock(0, 10.1, 1.0)
    later_rises, later_falls = clock(20, 30.1, 1.0)
    results = switching.switch_shares(rises + later_rises, falls + later_falls, [9.2, 15.0], 30,
                                      [1.0, None], [None, 1.0])
    for share, _, faster in results:
        assert faster == pytest.approx(1.0)
        assert share == pytest.approx(0.5)


def test_switch_shares_refuse_bad_input():
    rises, falls = halving()
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [], 20, [], [])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [12.0, 11.0], 20, [1.0, 1.0], [1.0, 1.0])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [21.0], 20, [1.0], [1.0])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [10.2], 20, [None], [None])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [10.2], 20, [1.0], [])


# STEADY PERIOD

def test_steady_period_takes_the_median_of_the_last_periods():
    rises = [0.0, 1.0, 2.0, 2.1, 3.1, 4.1, 5.1]
    assert switching.steady_period(rises, 0, 10) == pytest.approx(1.0)
    assert switching.steady_period(rises, 4.5, 10) is None


# LANDING POSITIONS

def test_positions_within_the_ring_period():
    ring = np.arange(0, 200, 1.25)
    times = 0.3125 + np.arange(8) * (10 + 3 / 8) * 1.25
    fractions, occupied = switching.landing_positions(ring, times)
    assert fractions[0] == pytest.approx(0.25)
    assert fractions[1] == pytest.approx(0.625)
    assert occupied == 8


def test_positions_count_repeats_once():
    ring = np.arange(0, 100, 1.0)
    _, occupied = switching.landing_positions(ring, [10.1, 20.1, 30.6, 40.6])
    assert occupied == 2


def test_positions_refuse_times_outside_the_ring():
    with pytest.raises(MeasureError):
        switching.landing_positions([1.0, 2.0, 3.0], [0.5])
    with pytest.raises(MeasureError):
        switching.landing_positions([1.0, 2.0, 3.0], [3.5])
    with pytest.raises(MeasureError):
        switching.landing_positions([1.0], [1.5])


def test_occupied_refuses_fractions_outside_a_period():
    with pytest.raises(MeasureError):
        switching.occupied([1.0])
    with pytest.raises(MeasureError):
        switching.occupied([np.nan])


def test_occupied_does_not_depend_on_the_reference_edge():
    spread = (np.arange(8) * 3 / 8) % 1.0
    for offset in (0.0, 0.06, 0.5, 0.93):
        assert switching.occupied((spread + offset) % 1.0) == 8
    # eight landings that drift slowly against the grid, as a ring a little off its planned period gives
    drifting = (0.591 + np.arange(8) * (3 / 8 + 0.01)) % 1.0
    assert switching.occupied(drifting) == 8


def test_occupied_counts_repeats_once_and_needs_the_whole_period():
    assert switching.occupied([0.1, 0.1, 0.6, 0.6]) == 2
    # eight landings in the first half of the period can't fill more than five eighths
    assert switching.occupied(np.linspace(0.0, 0.45, 8)) <= 5


# SYNCHRONISER RESOLUTION

def test_resolution_time_constant_of_a_known_flop():
    offsets = np.logspace(-16, -11, 9)
    tau, at_one = 25e-12, -0.5e-9
    delays = at_one - tau * np.log(offsets)
    fitted, intercept = switching.resolution_time_constant(offsets, delays)
    assert fitted == pytest.approx(tau, rel=1e-6)
    assert intercept == pytest.approx(at_one, rel=1e-6)
    doubled, _ = switching.resolution_time_constant(offsets, at_one - 2 * tau * np.log(offsets))
    assert doubled == pytest.approx(2 * tau, rel=1e-6)


def test_resolution_time_constant_refuses_bad_input():
    offsets = np.logspace(-15, -12, 4)
    delays = 1e-10 - 20e-12 * np.log(offsets)
    with pytest.raises(MeasureError):
        switching.resolution_time_constant(offsets[:2], delays[:2])
    with pytest.raises(MeasureError):
        switching.resolution_time_constant(-offsets, delays)
    with pytest.raises(MeasureError):
        switching.resolution_time_constant(offsets, delays[::-1])
    with pytest.raises(MeasureError):
        switching.resolution_time_constant(offsets, np.r_[delays[:3], np.nan])
    with pytest.raises(MeasureError):
        switching.resolution_time_constant(offsets, delays[:3])


def test_failure_interval_grows_by_e_for_each_tau_of_resolution():
    tau, at_one = 20e-12, -0.4e-9
    base = switching.failure_interval(tau, at_one, 1.0e-9, 800e6, 6.25e6)
    # offsets under exp((at_one - resolve) / tau) fail on both sides, at each data edge with chance window * clock
    window = 2 * np.exp((at_one - 1.0e-9) / tau)
    assert base == pytest.approx(1 / (window * 800e6 * 6.25e6))
    assert switching.failure_interval(tau, at_one, 1.0e-9 + tau, 800e6, 6.25e6) == pytest.approx(base * np.e)
    assert switching.failure_interval(tau, at_one, 1.0e-9, 800e6, 12.5e6) == pytest.approx(base / 2)
    with pytest.raises(MeasureError):
        switching.failure_interval(0.0, at_one, 1.0e-9, 800e6, 6.25e6)


# OVERLAPPING WINDOWS

def test_window_carried_past_the_next_switch_finds_a_late_runt():
    rises, falls = clock(0, 30.1, 1.0)
    # a 0.2 ns runt high at 14.0 ns, after the next switch at 12.0 ns
    rises, falls = sorted(rises + [14.6]), sorted(falls + [14.8])
    rises.remove(14.0)
    falls.remove(14.5)
    plain = switching.switch_shares(rises, falls, [10.0, 12.0], 30, [1.0, 1.0], [1.0, 1.0])
    carried = switching.switch_shares(rises, falls, [10.0, 12.0], 30, [1.0, 1.0], [1.0, 1.0], [15.0, None])
    assert plain[0][0] == pytest.approx(0.5)
    assert carried[0][0] == pytest.approx(0.2)
    assert carried[1][0] == pytest.approx(0.2)


def test_window_ends_must_not_cut_a_window_short():
    rises, falls = clock(0, 30.1, 1.0)
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [10.0, 12.0], 30, [1.0, 1.0], [1.0, 1.0], [11.0, None])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [10.0, 12.0], 30, [1.0, 1.0], [1.0, 1.0], [None])
    with pytest.raises(MeasureError):
        switching.switch_shares(rises, falls, [10.0, 12.0], 30, [1.0, 1.0], [1.0, 1.0], [np.nan, None])


# WRAPS OF THE COUNT

def count_waves(period=1.0, stop=20.0, first_zero=2.0):
    """A clock that falls at k + 0.5 and a wrap flag high for the cycle that starts at first_zero, every four."""
    time = np.arange(0, stop, period / 100)
    clock_wave = np.where((time % period) < period / 2, 1.0, 0.0)
    zero = np.where(((time - first_zero) % (4 * period)) < period, 1.0, 0.0)
    return time, clock_wave, zero


def test_wraps_are_the_falls_in_count_zero():
    time, clock_wave, zero = count_waves()
    wraps = switching.wraps(time, clock_wave, zero, 0.5)
    assert wraps == pytest.approx([2.5, 6.5, 10.5, 14.5, 18.5], abs=0.02)


def test_wraps_refuse_a_garbled_flag():
    time, clock_wave, zero = count_waves()
    with pytest.raises(MeasureError):
        switching.wraps(time, clock_wave, zero[:-1], 0.5)
    zero[10] = np.nan
    with pytest.raises(MeasureError):
        switching.wraps(time, clock_wave, zero, 0.5)


def test_load_request_lands_in_its_window_before_a_wrap():
    request, load = switching.wrap_request(earliest=0.0, settled=0.0, wrap=1.0, period=1.0, first=0.0, fraction=0.25,
                                           capture=switching.LOAD_CAPTURE)
    assert (request, load) == (pytest.approx(1.25), pytest.approx(5.0))


def test_request_waits_for_the_settled_wrap_and_keeps_its_fraction():
    request, load = switching.wrap_request(earliest=5.1, settled=7.5, wrap=1.0, period=1.0, first=0.0, fraction=0.875,
                                           capture=switching.LOAD_CAPTURE)
    assert (request, load) == (pytest.approx(5.875), pytest.approx(9.0))
    # a fraction that falls before the window's start in this period moves a whole period on, or to the next wrap
    request, load = switching.wrap_request(earliest=5.1, settled=0.0, wrap=1.0, period=1.0, first=0.0, fraction=0.0,
                                           capture=switching.LOAD_CAPTURE)
    assert (request, load) == (pytest.approx(6.0), pytest.approx(9.0))
    request, load = switching.wrap_request(earliest=6.4, settled=0.0, wrap=1.0, period=1.0, first=0.0, fraction=0.0,
                                           capture=switching.LOAD_CAPTURE)
    assert (request, load) == (pytest.approx(9.0), pytest.approx(13.0))


def test_select_request_is_captured_by_count_one():
    # after a step at 1.0 the fall in count 1 comes at 2.0 and the wrap at 5.25
    request, load = switching.wrap_request(earliest=1.1, settled=0.0, wrap=1.0, period=1.0, first=0.0, fraction=0.25,
                                           capture=switching.SELECT_CAPTURE, stretch=0.25)
    assert (request, load) == (pytest.approx(1.25), pytest.approx(5.25))
    # 1.27 periods on, as in the late step at tt, the fall in count 2 would capture it, so it waits for the fall
    # in count 3 of the next cycle
    request, load = switching.wrap_request(earliest=2.1, settled=0.0, wrap=1.0, period=1.0, first=0.0, fraction=0.27,
                                           capture=switching.SELECT_CAPTURE, stretch=0.25)
    assert (request, load) == (pytest.approx(4.27), pytest.approx(9.25))


@pytest.mark.parametrize("capture", [switching.SELECT_CAPTURE, switching.LOAD_CAPTURE])
@pytest.mark.parametrize("stretch", [0.0, 0.25])
def test_request_keeps_clear_of_the_capturing_falls(capture, stretch):
    for fraction in np.arange(0.0, 1.0, 0.125):
        for earliest in (1.1, 2.6, 4.2):
            request, load = switching.wrap_request(earliest, 0.0, 1.0, 1.0, 0.0, fraction, capture, stretch)
            assert request >= earliest
            assert (request - fraction) % 1.0 == pytest.approx(0.0, abs=1e-9) or \
                (request - fraction) % 1.0 == pytest.approx(1.0, abs=1e-9)
            # the falls before the one that applies it, in time order, with the wrap before it last but four
            before = load - 4.0 - (stretch if load == pytest.approx(5.0 + stretch) else 0.0)
            falls = [before - 3.0, before - 2.0, before - 1.0, before, before + 1.0, load - 2.0, load - 1.0]
            must_not = falls[capture]
            latest = falls[4] if capture == switching.SELECT_CAPTURE else falls[5]
            assert must_not + 0.5 <= request + 1e-9
            assert request <= latest - 0.5 + 1e-9


def test_request_refuses_bad_input():
    with pytest.raises(MeasureError):
        switching.wrap_request(0.0, 0.0, 1.0, 0.0, 0.0, 0.0, switching.LOAD_CAPTURE)
    with pytest.raises(MeasureError):
        switching.wrap_request(0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 3)
    with pytest.raises(MeasureError):
        switching.wrap_request(np.nan, 0.0, 1.0, 1.0, 0.0, 0.0, switching.SELECT_CAPTURE)


def state_waves(change, stop=20.0):
    """Two state nodes: the first rises at change, the second stays low."""
    time = np.arange(0, stop, 0.01)
    return time, [np.where(time > change, 1.8, 0.0), np.zeros_like(time)]


def test_applied_at_the_planned_wrap():
    time, waves = state_waves(9.1)
    assert switching.applied(time, waves, [9.0], [(False, False)], [(True, False)], 1.0, 0.9) == []


@pytest.mark.parametrize("change", [13.1, 4.9])
def test_applied_finds_a_change_a_count_late_or_early(change):
    time, waves = state_waves(change)
    assert switching.applied(time, waves, [9.0], [(False, False)], [(True, False)], 1.0, 0.9) == [0]


def test_applied_finds_a_wrong_node_or_direction():
    time, waves = state_waves(9.1)
    assert switching.applied(time, waves, [9.0], [(False, False)], [(False, True)], 1.0, 0.9) == [0]
    assert switching.applied(time, waves, [9.0, 15.0], [(False, False), (True, False)],
                             [(True, False), (False, False)], 1.0, 0.9) == [1]


def test_applied_refuses_bad_input():
    time, waves = state_waves(9.1)
    with pytest.raises(MeasureError):
        switching.applied(time, waves, [19.8], [(False, False)], [(True, False)], 1.0, 0.9)
    with pytest.raises(MeasureError):
        switching.applied(time, waves, [9.0], [(False,)], [(True, False)], 1.0, 0.9)
    with pytest.raises(MeasureError):
        switching.applied(time, waves, [9.0, 12.0], [(False, False)], [(True, False)], 1.0, 0.9)


def count_bits(time, period=1.0, start=0):
    """Bits of a 4-count that steps on the clock's rises at whole periods, from count start."""
    count = (start + np.floor(time / period + 1e-9).astype(int)) % 4
    return [np.where(count & 1, 1.8, 0.0), np.where(count & 2, 1.8, 0.0)]


def test_counts_at_falls_and_the_wrap_they_give():
    time, clock_wave, _ = count_waves(stop=7.0)
    clock_wave = clock_wave * 1.8
    falls, counts = switching.counts_at_falls(time, clock_wave, count_bits(time, start=1), 0.9)
    assert falls == pytest.approx(np.arange(0.5, 7.0, 1.0), abs=0.02)
    assert list(counts) == [1, 2, 3, 0, 1, 2, 3]
    # the last fall is in count 3, so the wrap was three periods before it, not one after
    assert switching.last_wrap(falls, counts, 1.0) == pytest.approx(3.5, abs=0.02)


def test_last_wrap_before_any_wrap_is_seen():
    assert switching.last_wrap([4.5, 5.5, 6.5], [1, 2, 3], 1.0) == pytest.approx(3.5)


def test_last_wrap_refuses_a_count_that_skips_or_a_clock_off_the_period():
    with pytest.raises(MeasureError):
        switching.last_wrap([4.5, 5.5, 6.5], [1, 3, 0], 1.0)
    with pytest.raises(MeasureError):
        switching.last_wrap([4.5, 5.5, 6.5], [3, 2, 1], 1.0)
    with pytest.raises(MeasureError):
        switching.last_wrap([4.5, 5.5, 7.0], [1, 2, 3], 1.0)
    with pytest.raises(MeasureError):
        switching.last_wrap([5.5, 6.5], [2, 3], 1.0)


def test_counts_at_falls_refuse_garbled_bits():
    time, clock_wave, _ = count_waves(stop=7.0)
    bits = count_bits(time)
    with pytest.raises(MeasureError):
        switching.counts_at_falls(time, clock_wave, [bits[0][:-1], bits[1]], 0.5)
    with pytest.raises(MeasureError):
        switching.counts_at_falls(time, clock_wave, [], 0.5)
