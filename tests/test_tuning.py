from pathlib import Path

import numpy as np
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


def test_short_windows_hold_three_periods_at_each_floor():
    assert decks.band_window(0, decks.SHORT_PERIODS) == pytest.approx(30e-9)
    assert decks.band_window(5, decks.SHORT_PERIODS) * 100e6 * 1.2 ** 5 == pytest.approx(3)


def test_a_running_sweep_starts_from_the_operating_point():
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    sweep = decks.short_sweep([(0, 0.45), (7, 1.25)])
    assert sweep.times(0) == pytest.approx((30e-9, 36e-9, 66e-9))
    deck = sweep.deck(where, "sweep")
    assert "vring_en ring_en_src 0 pwl(0 1.8)" in deck
    assert ".ic v(o0)=0 v(o45)=0 v(o90)=0 v(o135)=0.900" in deck
    held = decks.Sweep([(0, 0.45)]).deck(where, "sweep")
    assert ".ic" not in held and "pwl(0 0 1.0000e-09 0 1.1000e-09 1.8)" in held


def test_ring_settings_read_vpre_before_the_centre_and_end_at_vdd():
    settings = decks.ring_settings(0.8361, 1.8)
    assert settings[:5] == [(0, 0.45), (0, 0.8361), (0, 0.85), (0, 1.25), (1, 0.45)]
    assert settings[28:32] == [(7, 0.45), (7, 0.8361), (7, 0.85), (7, 1.25)]
    assert settings[-1] == (7, 1.8)
    assert len(settings) == 33


def test_ring_sweep_sorts_each_band_and_the_fastest_rate(monkeypatch):
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    seen = {}

    def fake_run(self, where, name):
        seen["name"], seen["windows"] = name, self.windows
        return np.arange(33) * 1e6 + 1e8, None, None

    monkeypatch.setattr(decks.BandSweep, "run", fake_run)
    result = decks.ring_sweep(where, 0.8)
    assert seen["name"] == "ring_sweep"
    assert seen["windows"][-1] == pytest.approx(14e-9)
    assert seen["windows"][0] == pytest.approx(30e-9)
    assert result["bands"][0] == {"low": 100e6, "vpre": 101e6, "centre": 102e6, "high": 103e6}
    assert result["bands"][7]["high"] == pytest.approx(131e6)
    assert result["fastest"] == pytest.approx(132e6)
