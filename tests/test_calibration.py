import pytest

from clockgen import calibration, measure

COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
TABLE = {"speed_band": 4, "slow_max": 60, "fast_min": 80, "below": 10, "above": 10,
         "codes": {(speed, 16, band): 4 * speed + band - 4 for speed in range(3) for band in range(4, 8)}}


def bands(*counts, first=3):
    return {first + index: (count + 0.5) * COUNT for index, count in enumerate(counts)}


# SWEEP COUNTS

def test_sweep_counts_floor_and_stop_after_the_first_band_past_115():
    assert calibration.stored_codes(bands(50, 70, 116, 118, 120), 16, TABLE)[3] == {3: 50, 4: 70, 5: 116, 6: 255,
                                                                                      7: 255}
    assert calibration.band_counts([(count + 0.5) * COUNT for count in (50, 70, 115, 118)]) == [50, 70, 115, 118]


def test_sweep_counts_refuse_a_garbled_frequency():
    for bad in (-1.0, float("nan"), float("inf")):
        with pytest.raises(measure.MeasureError):
            calibration.band_counts([500e6, bad])
        with pytest.raises(measure.MeasureError):
            calibration.stored_codes({3: 500e6, 4: bad}, 16, TABLE)


def test_choice_is_the_nearest_serving_count_and_skips_dropped_bands():
    counts = {3: 70, 4: 90, 5: 102, 6: 112}
    assert calibration.choice(counts, 16, TABLE) == 5
    assert calibration.choice(counts, 16, TABLE, dropped=(5,)) == 4
    assert calibration.choice(counts, 16, TABLE, dropped=(4, 5)) is None
    assert calibration.choice({0: 255, 1: 0}, 16, TABLE) is None


# STORED CODES

def test_stored_band_is_the_nearest_by_ratio_in_either_order():
    # 90 x 102 = 9180 < 96^2 = 9216, so the band above lies nearer by ratio
    assert calibration.stored_codes(bands(70, 90, 102, 112), 16, TABLE)[0] == 5
    # 89 x 104 = 9256 > 9216, so the band below lies nearer
    assert calibration.stored_codes(bands(70, 89, 104, 112), 16, TABLE)[0] == 4
    assert calibration.stored_codes(bands(70, 104, 89, 112), 16, TABLE)[0] == 5


def test_stored_band_ties_keep_the_band_below():
    # 72 x 128 = 96^2 exactly, but both lie outside 10%; 96 itself is a count above
    assert calibration.stored_codes(bands(72, 96), 16, TABLE)[0] == 4
    wide = dict(TABLE, below=30, above=35)
    assert calibration.stored_codes(bands(72, 128), 16, wide)[0] == 3


def test_stored_band_holds_the_acceptance_edges():
    # 10% below and above 96 are 86.4 and 105.6
    assert calibration.stored_codes(bands(87, 60), 16, TABLE)[0] == 3
    assert calibration.stored_codes(bands(86, 60), 16, TABLE)[0] is None
    assert calibration.stored_codes(bands(105, 60), 16, TABLE)[0] == 3
    assert calibration.stored_codes(bands(106, 60), 16, TABLE)[0] is None


def test_pump_code_follows_the_speed_class_and_band():
    assert calibration.stored_codes(bands(50, 60, 96), 16, TABLE)[1:3] == (1, 0)
    assert calibration.stored_codes(bands(50, 61, 96), 16, TABLE)[1:3] == (5, 1)
    assert calibration.stored_codes(bands(50, 80, 96), 16, TABLE)[1:3] == (9, 2)
    assert calibration.stored_codes(bands(96, 80, 110), 16, TABLE)[1] == 3  # no entry for band 3: the table's default


def test_stored_codes_need_the_speed_band():
    with pytest.raises(measure.MeasureError):
        calibration.stored_codes(bands(96, first=6), 16, TABLE)
