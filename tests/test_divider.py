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


def test_deck_runs_past_the_last_fb_edge_counted():
    from pathlib import Path

    from clockgen import spice

    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    text = divider.deck(where, 1e-9, 13)
    stop = float(text.split("tran ")[1].split()[1])
    # release after 4 cycles, first fb edge 14 cycles later, eight periods of 13, then the tail
    assert stop == pytest.approx((4 + 9 * 13 + 3) * 1e-9, rel=1e-4)
    assert stop > (4 + 14 + 8 * 13) * 1e-9
