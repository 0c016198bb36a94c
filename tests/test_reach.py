import pytest

from clockgen import reach
from clockgen.measure import MeasureError


def test_sides_follow_the_accepted_targets():
    assert reach.sides(760e6) == (True, True)     # 800 above, 700 and 750 below
    assert reach.sides(850e6) == (False, True)    # 800 only, below
    assert reach.sides(380e6) == (True, False)    # 400 only, above
    assert reach.sides(1000e6) == (False, False)


def test_unserved_targets_are_listed():
    assert reach.unserved({0: 400e6, 1: 480e6, 2: 580e6, 3: 700e6, 4: 800e6}) == []
    assert reach.unserved({0: 400e6, 1: 800e6}) == [450e6, 500e6, 550e6, 600e6, 650e6, 700e6]


def test_serving_band_is_nearest_by_ratio_in_both_orders():
    assert reach.serving_band({5: 760e6, 6: 830e6}, 800e6) == 6
    assert reach.serving_band({5: 830e6, 6: 760e6}, 800e6) == 5
    with pytest.raises(MeasureError):
        reach.serving_band({0: 400e6}, 800e6)


def test_margins_on_a_known_band():
    # Selected at 100, tops 120 at the corner and 116 after drift, bottoms 85 and 88.
    result = reach.margins(100.0, [120.0, 116.0], [85.0, 88.0])
    assert result["reach_up_pct"] == pytest.approx(20.0)
    assert result["reach_down_pct"] == pytest.approx(15.0)
    assert result["drift_slow_pct"] == pytest.approx(100 * 4 / 120)
    assert result["drift_fast_pct"] == pytest.approx(100 * 3 / 85)
    assert result["need_up_pct"] == pytest.approx(100 * (1.02 / 0.9 - 1))
    assert result["margin_up_pct"] == pytest.approx(100 * (116 / (100 / 0.9 * 1.02) - 1))
    assert result["margin_down_pct"] == pytest.approx(100 * (100 / 1.1 / 1.02 / 88 - 1))


def test_margins_take_the_worst_condition_in_either_order():
    first = reach.margins(100.0, [120.0, 112.0, 118.0], [85.0, 87.0, 89.0])
    second = reach.margins(100.0, [120.0, 118.0, 112.0], [85.0, 89.0, 87.0])
    assert first["margin_up_pct"] == pytest.approx(second["margin_up_pct"])
    assert first["margin_up_pct"] == pytest.approx(100 * (112 / (100 / 0.9 * 1.02) - 1))
    assert first["margin_down_pct"] == pytest.approx(100 * (100 / 1.1 / 1.02 / 89 - 1))
    assert first["margin_up_pct"] < 0 < first["margin_down_pct"] + 1


def test_margins_refuse_a_band_that_does_not_tune_across_vpre():
    with pytest.raises(MeasureError):
        reach.margins(100.0, [95.0], [85.0])
    with pytest.raises(MeasureError):
        reach.margins(100.0, [], [85.0])
    with pytest.raises(MeasureError):
        reach.margins(100.0, [120.0], [float("nan")])


def test_pushing_sign_and_slope():
    percent, slope = reach.pushing(800e6, 808e6)
    assert percent == pytest.approx(1.0)
    assert slope == pytest.approx(8 / 0.18)
    percent, slope = reach.pushing(808e6, 800e6)
    assert percent < 0 and slope < 0
    with pytest.raises(MeasureError):
        reach.pushing(0.0, 800e6)
