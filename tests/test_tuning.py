from pathlib import Path

import pytest

from clockgen import decks, spice


def test_windows_hold_four_periods_at_each_floor():
    assert decks.band_window(0) == pytest.approx(40e-9)
    assert decks.band_window(3) * 100e6 * 1.2 ** 3 == pytest.approx(4)
    assert decks.band_window(7) < decks.band_window(0)


def test_band_sweep_stacks_its_own_windows():
    sweep = decks.BandSweep([(0, 0.45), (7, 1.25), (3, 0.85)], windows=(40e-9, 10e-9, 20e-9),
                             start=100e-9)
    assert sweep.times(0) == pytest.approx((100e-9, 106e-9, 146e-9))
    assert sweep.times(1) == pytest.approx((146e-9, 152e-9, 162e-9))
    assert sweep.times(2) == pytest.approx((162e-9, 168e-9, 188e-9))
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    assert "tran 5p 1.8800e-07" in sweep.deck(where, "sweep")
