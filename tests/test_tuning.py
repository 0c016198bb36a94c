from pathlib import Path

import numpy as np
import pytest

from clockgen import decks, measure, spice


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


def test_a_level_sweep_starts_from_the_operating_point():
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    deck = decks.level_sweep([(0.45, [0, 7])]).deck(where, "sweep")
    assert "vring_en ring_en_src 0 pwl(0 1.8)" in deck
    assert ".ic v(o0)=0 v(o45)=0 v(o90)=0 v(o135)=0.900" in deck
    held = decks.Sweep([(0, 0.45)]).deck(where, "sweep")
    assert ".ic" not in held and "pwl(0 0 1.0000e-09 0 1.1000e-09 1.8)" in held


def test_whole_periods_of_four_phases():
    period = 2e-9
    edges = [np.arange(40) * period + offset for offset in (0.0, 0.5e-9, 1.0e-9, 1.5e-9)]
    assert measure.whole_periods(edges, 3e-9, 20e-9) == pytest.approx(1 / period)
    # a phase with one edge in the window adds nothing, and a halved rate is caught
    slow = [np.arange(20) * 2 * period + offset for offset in (0.0, 1e-9, 2e-9, 3e-9)]
    assert measure.whole_periods(slow, 3e-9, 20e-9) == pytest.approx(0.5 / period)
    assert measure.whole_periods([np.array([1e-9, 3e-9, 5e-9]), np.array([2.5e-9])], 0, 6e-9) == pytest.approx(5e8)


def test_whole_periods_refuse_a_window_without_a_period():
    with pytest.raises(measure.MeasureError):
        measure.whole_periods([np.array([1e-9, 5e-9]), np.array([2e-9])], 0.5e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.whole_periods([], 0, 1e-9)


def test_level_sweep_runs_the_bands_in_serpentine_order_with_their_settles():
    sweep = decks.level_sweep([(0.45, [2, 0, 1]), (0.5, [0, 1]), (1.25, [1, 2])])
    assert sweep.settings == [(0, 0.45), (1, 0.45), (2, 0.45), (1, 0.5), (0, 0.5), (1, 1.25), (2, 1.25)]
    assert sweep.settles == (decks.FIRST_SETTLE, decks.BAND_SETTLE, decks.BAND_SETTLE, decks.SMALL_SETTLE,
                             decks.BAND_SETTLE, decks.LEVEL_SETTLE, decks.BAND_SETTLE)
    assert sweep.probes == ("p0", "p90", "p180", "p270") and sweep.running
    assert decks.level_sweep([(0.85, [3])], first_settle=20e-9).settles == (20e-9,)
    with pytest.raises(measure.MeasureError):
        decks.level_sweep([(0.45, [])])


def test_level_windows_hold_a_period_and_a_quarter_of_the_floor_or_5_6_ns():
    assert decks.level_window(0) == pytest.approx(1.25 / 150e6)
    assert decks.level_window(1) * 150e6 * 1.2 == pytest.approx(1.25)
    assert decks.level_window(7) == pytest.approx(5.6e-9)
    # a floor from a reading sets the window alone, in both orders of size
    assert decks.level_window(7, 500e6) == pytest.approx(2.5e-9)
    assert decks.level_window(0, 100e6) == pytest.approx(12.5e-9)
    sweep = decks.level_sweep([(0.45, [0, 7])], floors={(7, 0.45): 500e6})
    assert sweep.windows == pytest.approx((1.25 / 150e6, 2.5e-9))


def test_level_sweep_stacks_settles_and_windows_from_time_zero():
    sweep = decks.level_sweep([(0.45, [0, 7])], floors={(0, 0.45): 100e6})
    assert sweep.times(0) == pytest.approx((0.0, 45e-9, 57.5e-9))
    assert sweep.times(1) == pytest.approx((57.5e-9, 62.5e-9, 68.1e-9))
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    deck = sweep.deck(where, "sweep")
    assert "tran 5p 6.8100e-08 0 20p" in deck
    assert "wrdata sweep.txt v(p0) v(p90) v(p180) v(p270) i(vdd)" in deck
    assert "vring_en ring_en_src 0 pwl(0 1.8)" in deck


def test_level_sweep_reads_each_setting_from_its_own_window(tmp_path):
    sweep = decks.level_sweep([(0.45, [0, 7])], floors={(0, 0.45): 100e6})
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), tmp_path)
    # 300 MHz up to the band change, 900 MHz after it, four phases a quarter period apart
    time = np.arange(0, 70e-9, 5e-12)
    change = sweep.times(1)[0]
    phase = np.where(time < change, 300e6 * time, 300e6 * change + 900e6 * (time - change))
    columns = [0.9 + 0.9 * np.sin(2 * np.pi * (phase - shift)) for shift in (0, 0.25, 0.5, 0.75)]
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([time, *columns, np.zeros_like(time)]))
    found, _, _ = sweep.read(where, "sweep")
    assert found == pytest.approx([300e6, 900e6], rel=1e-3)


def test_ring_sweep_sorts_each_band_and_the_fastest_rate(monkeypatch):
    where = spice.Corner("tt", 1.8, 27, Path("header.spice"), Path("cells.spice"), Path("."))
    seen = {}

    def fake_run(self, where, name):
        seen["name"], seen["settings"], seen["settles"] = name, self.settings, self.settles
        return np.array([1e8 + band * 1e7 + volts * 1e6 for band, volts in self.settings]), None, None

    monkeypatch.setattr(decks.LevelSweep, "run", fake_run)
    result = decks.ring_sweep(where, 0.8)
    assert seen["name"] == "ring_sweep"
    settings = seen["settings"]
    assert len(settings) == 33
    assert settings[:2] == [(0, 0.45), (1, 0.45)] and settings[8:10] == [(7, 0.85), (6, 0.85)]
    assert settings[16:18] == [(0, 0.8), (1, 0.8)] and settings[24] == (7, 1.25)
    assert settings[-3:] == [(1, 1.25), (0, 1.25), (7, 1.8)]
    assert seen["settles"][16] == decks.SMALL_SETTLE and seen["settles"][24] == decks.LEVEL_SETTLE
    assert seen["settles"][0] == decks.FIRST_SETTLE and seen["settles"][-1] == decks.FASTEST_SETTLE
    assert result["bands"][0] == {"low": pytest.approx(100.45e6), "vpre": pytest.approx(100.8e6),
                                  "centre": pytest.approx(100.85e6), "high": pytest.approx(101.25e6)}
    assert result["bands"][7]["high"] == pytest.approx(171.25e6)
    assert result["fastest"] == pytest.approx(171.8e6)
