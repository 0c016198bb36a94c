import pytest

from clockgen import loop, measure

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
