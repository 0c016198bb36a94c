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
