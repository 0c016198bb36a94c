import pytest

from clockgen import reach
from clockgen.measure import MeasureError


COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
CLASSED = [(speed, band) for speed in range(3) for band in range(8)]
# spans of 10% either way for every class and band, and no limit at the window ends
TABLE = {"speed_band": 4, "slow_max": 0, "fast_min": 255, "codes": {},
         "span_up": dict.fromkeys(CLASSED, 1100), "span_down": dict.fromkeys(CLASSED, 900),
         "top_count": dict.fromkeys(CLASSED, 255), "floor_count": dict.fromkeys(CLASSED, 0)}


def at_counts(*counts):
    return {band: (count + 0.5) * COUNT for band, count in enumerate(counts)}


def test_accepted_targets_follow_the_rule_at_either_gate_count():
    found = reach.accepted(at_counts(43, 57, 68, 82, 98, 104, 110, 112), TABLE)
    # 43 x 1.1 = 47.3 misses 48, but the gate can catch 44, and 44 x 1.1 = 48.4
    assert found[0] == [400e6]
    # 57 reaches 60 up and, at 58, 54 down (58 x 0.9 = 52.2)
    assert found[1] == [450e6, 500e6]
    assert found[4] == [750e6, 800e6]
    narrow = dict(TABLE, top_count=dict.fromkeys(CLASSED, 59))
    assert reach.accepted(at_counts(43, 57, 68, 82, 98, 104, 110, 112), narrow)[1] == [450e6]


def test_sides_follow_the_accepted_targets():
    assert reach.sides(760e6, [700e6, 750e6, 800e6]) == (True, True)
    assert reach.sides(850e6, [800e6]) == (False, True)
    assert reach.sides(380e6, [400e6]) == (True, False)
    assert reach.sides(1000e6, []) == (False, False)


def test_unserved_targets_need_a_band_at_both_gate_counts():
    assert reach.unserved(at_counts(44, 57, 68, 82, 98, 104, 110, 112), TABLE) == []
    # band 0 serves 400 MHz only when the gate catches 44
    assert reach.unserved(at_counts(43, 57, 68, 82, 98, 104, 110, 112), TABLE) == [400e6]
    assert reach.unserved(at_counts(48, 96, 100, 110, 112, 113, 114, 115), TABLE) == [
        450e6, 500e6, 550e6, 600e6, 650e6, 700e6]


def test_serving_band_is_nearest_by_ratio_in_both_orders():
    # 91 x 101 = 9191 < 96^2, so the band above is nearer
    assert reach.serving_band(at_counts(40, 50, 60, 70, 80, 91, 101), 800e6, TABLE) == 6
    assert reach.serving_band(at_counts(40, 50, 60, 70, 80, 101, 91), 800e6, TABLE) == 5
    with pytest.raises(MeasureError):
        reach.serving_band(at_counts(40, 50, 60, 70, 80, 84, 85), 800e6, TABLE)


def test_margins_on_a_known_band():
    # Selected at 100, tops 120 at the corner and 116 after drift, bottoms 85 and 88, targets 90 and 110 accepted.
    result = reach.margins(100.0, [120.0, 116.0], [85.0, 88.0], [90.0, 95.0, 105.0, 110.0])
    assert result["reach_up_pct"] == pytest.approx(20.0)
    assert result["reach_down_pct"] == pytest.approx(15.0)
    assert result["drift_slow_pct"] == pytest.approx(100 * 4 / 120)
    assert result["drift_fast_pct"] == pytest.approx(100 * 3 / 85)
    assert result["need_up_pct"] == pytest.approx(10.0)
    assert result["need_down_pct"] == pytest.approx(10.0)
    assert result["margin_up_pct"] == pytest.approx(100 * (116 / 110 - 1))
    assert result["margin_down_pct"] == pytest.approx(100 * (90 / 88 - 1))


def test_margins_take_the_worst_condition_in_either_order():
    targets = [90.0, 111.0]
    first = reach.margins(100.0, [120.0, 110.0, 118.0], [85.0, 87.0, 91.0], targets)
    second = reach.margins(100.0, [120.0, 118.0, 110.0], [85.0, 91.0, 87.0], targets[::-1])
    assert first["margin_up_pct"] == pytest.approx(second["margin_up_pct"])
    assert first["margin_up_pct"] == pytest.approx(100 * (110 / 111 - 1))
    assert first["margin_down_pct"] == pytest.approx(second["margin_down_pct"])
    assert first["margin_down_pct"] == pytest.approx(100 * (90 / 91 - 1))
    assert first["margin_up_pct"] < 0 and first["margin_down_pct"] < 0


def test_margins_leave_out_a_side_without_a_target():
    result = reach.margins(100.0, [120.0], [85.0], [110.0])
    assert result["margin_down_pct"] is None and result["margin_up_pct"] == pytest.approx(100 * (120 / 110 - 1))


def test_margins_refuse_a_band_that_does_not_tune_across_vpre():
    with pytest.raises(MeasureError):
        reach.margins(100.0, [95.0], [85.0], [90.0])
    with pytest.raises(MeasureError):
        reach.margins(100.0, [], [85.0], [90.0])
    with pytest.raises(MeasureError):
        reach.margins(100.0, [120.0], [float("nan")], [90.0])


def test_pushing_sign_and_slope():
    percent, slope = reach.pushing(800e6, 808e6)
    assert percent == pytest.approx(1.0)
    assert slope == pytest.approx(8 / 0.18)
    percent, slope = reach.pushing(808e6, 800e6)
    assert percent < 0 and slope < 0
    with pytest.raises(MeasureError):
        reach.pushing(0.0, 800e6)


# DRIFT AND PUSHING DECKS OF THE TUNING BENCH

def corner(tmp_path, temp, vdd):
    from clockgen import spice
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return spice.Corner("c", vdd, temp, header, tmp_path / "cells.spice", tmp_path)


def own_bands():
    # f(vpre) of 330 MHz times 1.2 per band: bands 1 to 5 serve, band 1 only upwards and band 5 only downwards
    return [{"low": 260e6 * 1.2 ** band, "vpre": 330e6 * 1.2 ** band, "centre": 335e6 * 1.2 ** band,
             "high": 420e6 * 1.2 ** band} for band in range(8)]


def test_drift_decks_read_only_the_served_ends(tmp_path):
    from benches import reach as bench
    calibrated = bench.calibration(own_bands(), TABLE)
    assert calibrated.serving == [1, 2, 3, 4, 5]
    planned = bench.sweeps(corner(tmp_path, 27, 1.8), calibrated)
    assert sorted(planned) == ["pushing_1.71V", "pushing_1.89V", "reach_+105C_1.71V", "reach_-40C_1.89V"]
    settings = planned["reach_-40C_1.89V"][1].settings
    assert (1, 1.25) in settings and (1, 0.45) not in settings
    assert (5, 0.45) in settings and (5, 1.25) not in settings
    assert (4, 0.45) in settings and (4, 1.25) in settings
    other = planned["reach_+105C_1.71V"][0]
    assert (other.temp, other.vdd) == (105.0, 1.71)
    assert ".temp 105\n.param vdd=1.71" in other.header.read_text()
    # the tops from band 1 up, then the bottoms from band 5 down, so that one vtune step lies between them
    assert settings == [(1, 1.25), (2, 1.25), (3, 1.25), (4, 1.25), (5, 0.45), (4, 0.45), (3, 0.45), (2, 0.45)]
    # windows of a period and a quarter at 0.6 of the bench's own reading at the corner
    assert planned["reach_-40C_1.89V"][1].windows[0] * 0.6 * 420e6 * 1.2 == pytest.approx(1.25)
    assert planned["reach_-40C_1.89V"][1].windows[-1] * 0.6 * 260e6 * 1.2 ** 2 == pytest.approx(1.25)
    assert planned["pushing_1.89V"][1].settings == [(5, 0.85)]
    assert planned["pushing_1.89V"][1].windows[0] * 0.6 * 335e6 * 1.2 ** 5 == pytest.approx(1.25)


def test_no_drift_deck_at_the_corner_itself(tmp_path):
    from benches import reach as bench
    planned = bench.sweeps(corner(tmp_path, 105, 1.71), bench.calibration(own_bands(), TABLE))
    assert sorted(planned) == ["pushing_1.71V", "pushing_1.89V", "reach_-40C_1.89V"]


def test_a_header_without_one_temperature_fails(tmp_path):
    from benches import reach as bench
    where = corner(tmp_path, 27, 1.8)
    where.header.write_text("* corner\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        bench.sweeps(where, bench.calibration(own_bands(), TABLE))
