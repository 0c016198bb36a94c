import numpy as np
import pytest

from benches import divider
from clockgen import measure

PERIOD = 0.5e-9


def fb_edges(counts, start=10e-9, delay=0.13e-9):
    return start + delay + PERIOD * np.r_[0, np.cumsum(counts)]


def test_clock_period_of_a_known_clock():
    assert divider.clock_period(np.arange(40) * PERIOD + 1e-9) == pytest.approx(PERIOD)


def test_clock_period_refuses_few_or_disordered_edges():
    with pytest.raises(measure.MeasureError):
        divider.clock_period([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        divider.clock_period([1e-9, 3e-9, 2e-9])


def test_exact_counts_have_no_miscount():
    wrong, counts = divider.miscounts(fb_edges([13] * 10), PERIOD, 13)
    assert wrong == 0
    assert counts == pytest.approx(np.full(10, 13.0))


def test_one_extra_or_one_missing_cycle_in_either_place():
    assert divider.miscounts(fb_edges([9, 10] + [9] * 8), PERIOD, 9)[0] == 1
    assert divider.miscounts(fb_edges([9] * 8 + [8, 9]), PERIOD, 9)[0] == 1


def test_a_halved_rate_is_caught():
    assert divider.miscounts(fb_edges([15] * 10), PERIOD * 2, 15)[0] == 10


def test_too_few_periods_count_as_miscounts():
    assert divider.miscounts(fb_edges([15] * 5), PERIOD, 15)[0] == 3
    assert divider.miscounts([], PERIOD, 15)[0] == 8


def test_miscounts_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        divider.miscounts(fb_edges([9] * 9), 0.0, 9)
    with pytest.raises(measure.MeasureError):
        divider.miscounts([1e-9, np.nan, 3e-9], PERIOD, 9)


def corner():
    from pathlib import Path

    from clockgen import spice

    return spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))


def test_deck_runs_past_the_last_fb_edge_counted():
    text = divider.deck(corner(), 1e-9, 13)
    stop = float(text.split("tran ")[1].split()[1])
    # release after 6.5 cycles, eight periods of 13 after the first fb edge, then the tail
    assert stop == pytest.approx((6.5 + 9 * 13 + 3) * 1e-9, rel=1e-4)
    assert stop > (6.5 + 13 + 1.3 + 8 * 13) * 1e-9


def source_levels(text, name):
    """(time, volts) corners of a pwl source in a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_deck_changes_n_in_reset():
    moved = set()
    for ratio in divider.RATIOS:
        text = divider.deck(corner(), 1e-9, ratio)
        release = source_levels(text, "rst_b")[1][0]
        start = final = 0
        for bit in range(4):
            levels = source_levels(text, f"n{bit}")
            start |= (levels[0][1] > 0.9) << bit
            final |= (levels[-1][1] > 0.9) << bit
            if len(levels) > 1:
                moved.add(bit)
                assert levels[-1][0] < release - 3e-9
        assert final == ratio - 8
        assert start != final
    assert moved == {0, 1, 2, 3}


def test_driver_is_two_complementary_sines():
    text = divider.driver("ck", "clk", 1e-9, 1.8)
    sines = [line for line in text.splitlines() if "sin(" in line]
    assert len(sines) == 2
    assert [float(line.split()[-1].rstrip(")")) for line in sines] == [0, 180]
    assert all(float(line.split()[5]) == pytest.approx(1e9) for line in sines)


def trapezoid_clock(rise, period=1e-9, vdd=1.8, cycles=8):
    """A clock with linear edges of `rise` from 0 to vdd, sampled every 1 ps."""
    time = np.arange(0, cycles * period, 1e-12)
    phase = time % period
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return time, vdd * (up - down)


def test_rise_time_of_known_edges():
    for rise in (40e-12, 80e-12):
        time, wave = trapezoid_clock(rise)
        assert divider.rise_time(time, wave, 1.8) == pytest.approx(0.8 * rise, abs=1e-12)


def test_rise_time_ignores_the_fall():
    time, wave = trapezoid_clock(40e-12)
    fall = np.clip(((time % 1e-9) - 0.5e-9) / 200e-12, 0, 1)
    wave = 1.8 * (np.clip((time % 1e-9) / 40e-12, 0, 1) - fall)
    assert divider.rise_time(time, wave, 1.8) == pytest.approx(32e-12, abs=1e-12)


def test_rise_time_needs_edges():
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        divider.rise_time(time, np.zeros_like(time), 1.8)


def test_deck_step_follows_the_edge_not_the_period():
    for period in (0.5e-9, 1e-9):
        text = divider.deck(corner(), period, 13)
        assert float(text.split("tran ")[1].split()[3]) == pytest.approx(divider.MAX_STEP)
