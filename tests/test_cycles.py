import pytest

from clockgen import loop, measure, spice

COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
TABLE = {"speed_band": 4, "slow_max": 60, "fast_min": 80, "below": 10, "above": 10,
         "codes": {(speed, 16, band): 4 * speed + band - 4 for speed in range(3) for band in range(4, 8)}}


def bands(*counts, first=3):
    return {first + index: (count + 0.5) * COUNT for index, count in enumerate(counts)}


# SWEEP COUNTS

def test_sweep_counts_floor_and_stop_after_the_first_band_past_115():
    assert loop.sweep_counts(bands(50, 70, 116, 118, 120)) == {3: 50, 4: 70, 5: 116, 6: 255, 7: 255}
    assert loop.sweep_counts(bands(50, 70, 115, 118)) == {3: 50, 4: 70, 5: 115, 6: 118}


def test_sweep_counts_refuse_a_garbled_frequency():
    for bad in (-1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            loop.sweep_counts({3: 500e6, 4: bad})


# STORED CODES

def test_stored_band_is_the_nearest_by_ratio_in_either_order():
    # 90 x 102 = 9180 < 96^2 = 9216, so the band above lies nearer by ratio
    assert loop.stored_codes(bands(70, 90, 102, 112), 16, TABLE)[0] == 5
    # 89 x 104 = 9256 > 9216, so the band below lies nearer
    assert loop.stored_codes(bands(70, 89, 104, 112), 16, TABLE)[0] == 4
    assert loop.stored_codes(bands(70, 104, 89, 112), 16, TABLE)[0] == 5


def test_stored_band_ties_keep_the_band_below():
    # 72 x 128 = 96^2 exactly, but both lie outside 10%; 96 itself is a count above
    assert loop.stored_codes(bands(72, 96), 16, TABLE)[0] == 4
    wide = dict(TABLE, below=30, above=35)
    assert loop.stored_codes(bands(72, 128), 16, wide)[0] == 3


def test_stored_band_holds_the_acceptance_edges():
    # 10% below and above 96 are 86.4 and 105.6
    assert loop.stored_codes(bands(87, 60), 16, TABLE)[0] == 3
    assert loop.stored_codes(bands(86, 60), 16, TABLE)[0] is None
    assert loop.stored_codes(bands(105, 60), 16, TABLE)[0] == 3
    assert loop.stored_codes(bands(106, 60), 16, TABLE)[0] is None


def test_pump_code_follows_the_speed_class_and_band():
    assert loop.stored_codes(bands(50, 60, 96), 16, TABLE)[1:3] == (1, 0)
    assert loop.stored_codes(bands(50, 61, 96), 16, TABLE)[1:3] == (5, 1)
    assert loop.stored_codes(bands(50, 80, 96), 16, TABLE)[1:3] == (9, 2)
    assert loop.stored_codes(bands(96, 80, 110), 16, TABLE)[1] == 3  # no entry for band 3: the table's default


def test_stored_codes_need_the_speed_band():
    with pytest.raises(measure.MeasureError):
        loop.stored_codes(bands(96, first=6), 16, TABLE)


# TEN-CYCLE DECK

def ref_rises(deck):
    """Rising source edges of the deck's ref pulse train."""
    line = next(line for line in deck.splitlines() if line.startswith("vref "))
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times, values = [float(value) for value in points[::2]], [float(value) for value in points[1::2]]
    return [times[k - 1] for k in range(1, len(times)) if values[k - 1] == 0 and values[k] > 0]


def test_cycles_deck_steps_ref_earlier_from_its_step_edge(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = loop.cycles_deck(where, 6, 3, {"xdut.vtune": 0.9}, 2.5e-9, 0.12e-9, 400e-12, 8, 10)
    expected = [2.38e-9 + k * 20e-9 - (400e-12 if k >= 8 else 0) for k in range(11)]
    assert ref_rises(deck) == pytest.approx(expected, abs=1e-13)
    assert ".ic v(xdut.vtune)=0.9\n" in deck
    early = loop.cycles_deck(where, 6, 3, {}, 2.5e-9, 0.12e-9, -400e-12, 8, 10)
    assert ref_rises(early)[8] - ref_rises(early)[7] == pytest.approx(20.4e-9, abs=1e-13)
