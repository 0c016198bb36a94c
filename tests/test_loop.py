import pytest

from clockgen import loop, measure

COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
TABLE = {"speed_band": 4, "slow_max": 0, "fast_min": 255, "below": 9, "above": 8,
         "codes": {(1, n, band): (n + band) % 8 for n in range(8, 17) for band in range(8)}}


def bands(*counts):
    return {band: (count + 0.5) * COUNT for band, count in enumerate(counts)}


def test_worst_stored_takes_the_farthest_band_and_its_table_code_in_either_order():
    # N = 8 lies 7% above its target in band 0, N = 9 and 10 within 1%
    first = bands(51, 54, 60, 100, 100, 100, 100, 100)
    assert loop.worst_stored(first, TABLE, [8, 9, 10]) == (8, 0, 0, [])
    # now N = 9 is the farthest, 5% below in band 1
    second = bands(48, 51, 60, 100, 100, 100, 100, 100)
    assert loop.worst_stored(second, TABLE, [8, 9, 10]) == (9, 1, 2, [])


def test_worst_stored_lists_unserved_divisions_and_fails_when_none_serve():
    assert loop.worst_stored(bands(48, 200, 200, 100, 100, 100, 100, 100), TABLE, [8, 16])[3] == [16]
    with pytest.raises(measure.MeasureError):
        loop.worst_stored(bands(10, 10, 10, 10, 10, 10, 10, 10), TABLE, [8, 16])


def test_settling_runs_stop_after_a_fixed_count_of_reference_cycles():
    assert loop.SETTLE_CYCLES * loop.PERIOD > 1.5e-6
    assert isinstance(loop.SETTLE_CYCLES, int)
