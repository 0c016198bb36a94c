import pytest

from clockgen import calibration, measure
from model import pump_table

COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
CLASSED = [(speed, band) for speed in range(3) for band in range(8)]


def reach(span_up=1100, span_down=900, top_count=255, floor_count=0, changes=None):
    """Reach constants alike for every class and band, with changes such as {"span_up": {(2, 3): 1000}}."""
    table = {"span_up": span_up, "span_down": span_down, "top_count": top_count, "floor_count": floor_count}
    table = {name: {key: value for key in CLASSED} for name, value in table.items()}
    for name, values in (changes or {}).items():
        table[name] |= values
    return table


TABLE = {"speed_band": 4, "slow_max": 60, "fast_min": 80, **reach(),
         "codes": {(speed, 16, band): (3 * speed + band - 4) % 8 for speed in range(3) for band in range(4, 8)}}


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


# REACH RULE

def test_a_band_below_the_target_serves_by_its_span_up():
    # 88 x 1.100 = 96.8 reaches 96; 87 x 1.100 = 95.7 does not
    assert calibration.serves(88, 16, 1100, 2047, 255, 0)
    assert not calibration.serves(87, 16, 1100, 2047, 255, 0)
    # the span below the count has no bearing on a target above it
    assert not calibration.serves(87, 16, 1099, 0, 255, 0)


def test_a_band_above_the_target_serves_by_its_span_down():
    # 106 x 0.900 = 95.4 reaches 96; 107 x 0.900 = 96.3 does not
    assert calibration.serves(106, 16, 0, 900, 255, 0)
    assert not calibration.serves(107, 16, 0, 900, 255, 0)
    assert not calibration.serves(107, 16, 2047, 901, 255, 0)


def test_a_band_at_the_target_needs_both_spans():
    assert calibration.serves(96, 16, 1000, 1000, 255, 0)
    assert not calibration.serves(96, 16, 999, 1000, 255, 0)
    assert not calibration.serves(96, 16, 1000, 1001, 255, 0)


def test_the_window_ends_after_drift_must_hold_the_target():
    assert calibration.serves(88, 16, 1100, 900, 96, 96)
    assert not calibration.serves(88, 16, 1100, 900, 95, 0)
    assert not calibration.serves(106, 16, 1100, 900, 255, 97)


def test_a_band_not_running_or_not_swept_never_serves():
    assert not calibration.serves(0, 8, 2047, 0, 255, 0)
    assert not calibration.serves(calibration.NOT_SWEPT, 16, 2047, 0, 255, 0)


def test_choice_is_the_nearest_serving_count_and_skips_dropped_bands():
    # 90 and 102 reach 96; 70 and 112 do not
    counts = {3: 70, 4: 90, 5: 102, 6: 112}
    assert calibration.choice(counts, 16, TABLE, 2) == 5
    assert calibration.choice(counts, 16, TABLE, 2, dropped=(5,)) == 4
    assert calibration.choice(counts, 16, TABLE, 2, dropped=(4, 5)) is None
    assert calibration.choice({0: 255, 1: 0}, 16, TABLE, 0) is None


# STORED CODES

def test_stored_band_is_the_nearest_by_ratio_in_either_order():
    # 90 x 102 = 9180 < 96^2 = 9216, so the band above lies nearer by ratio
    assert calibration.stored_codes(bands(70, 90, 102, 112), 16, TABLE)[0] == 5
    # 89 x 104 = 9256 > 9216, so the band below lies nearer
    assert calibration.stored_codes(bands(70, 89, 104, 112), 16, TABLE)[0] == 4
    assert calibration.stored_codes(bands(70, 104, 89, 112), 16, TABLE)[0] == 5


def test_stored_band_ties_keep_the_band_below():
    # 72 x 128 = 96^2 exactly, but neither reaches 96 with these spans; 96 itself serves
    assert calibration.stored_codes(bands(72, 96), 16, TABLE)[0] == 4
    wide = dict(TABLE, **reach(1400, 700))
    assert calibration.stored_codes(bands(72, 128), 16, wide)[0] == 3


def test_stored_band_holds_the_reach_edges():
    assert calibration.stored_codes(bands(88, 60), 16, TABLE)[0] == 3
    assert calibration.stored_codes(bands(87, 60), 16, TABLE)[0] is None
    assert calibration.stored_codes(bands(106, 60), 16, TABLE)[0] == 3
    assert calibration.stored_codes(bands(107, 60), 16, TABLE)[0] is None


def test_stored_band_is_judged_by_its_own_class_reach():
    # band 3 spans 10% up when the ring is slow (speed band at 60) and nothing when it is fast (at 85)
    table = dict(TABLE, **reach(changes={"span_up": {(2, 3): 1000}, "top_count": {(1, 3): 95}}))
    assert calibration.stored_codes(bands(88, 60), 16, table)[0:3:2] == (3, 0)
    assert calibration.stored_codes(bands(88, 85), 16, table)[0:3:2] == (None, 2)
    # a typical ring's band 3 tops out at 95, under 96
    assert calibration.stored_codes(bands(88, 70), 16, table)[0:3:2] == (None, 1)


def test_pump_code_follows_the_speed_class_and_band():
    assert calibration.stored_codes(bands(50, 60, 96), 16, TABLE)[1:3] == (1, 0)
    assert calibration.stored_codes(bands(50, 61, 96), 16, TABLE)[1:3] == (4, 1)
    assert calibration.stored_codes(bands(50, 80, 96), 16, TABLE)[1:3] == (7, 2)
    assert calibration.stored_codes(bands(96, 80, 110), 16, TABLE)[1] == 3  # no entry for band 3: the table's default


def test_stored_codes_need_the_speed_band():
    with pytest.raises(measure.MeasureError):
        calibration.stored_codes(bands(96, first=6), 16, TABLE)


# GENERATED TABLE

def written(tmp_path, table=TABLE):
    path = tmp_path / "pump_table.svh"
    path.write_text(pump_table.render(table["codes"], table, ["tests/cases/model_tt.json (run a)"]))
    return path


def test_read_table_gives_back_what_the_generator_wrote(tmp_path):
    table = dict(TABLE, **reach(changes={"span_up": {(0, 7): 1148, (2, 0): 1175}, "floor_count": {(1, 6): 80}}))
    read = calibration.read_table(written(tmp_path, table))
    for name in ("speed_band", "slow_max", "fast_min", "codes", *calibration.REACH):
        assert read[name] == table[name]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("{2'd1, 3'd4}: value = 11'd1100;", "", 1),            # an entry left out
    lambda text: text.replace("REACH_SCALE = 1000", "REACH_SCALE = 100"),          # spans in percent
    lambda text: text.replace("function automatic logic [7:0] floor_count", "function automatic logic [7:0] floor"),
    lambda text: text.replace("localparam int SPEED_FAST_MIN = 80;", "localparam int SPEED_FAST_MIN = 50;"),
    lambda text: text.replace("// Generated by", "// Written by"),
    lambda text: text.replace("SPEED_BAND", "SPEED_BANDS"),
])
def test_a_garbled_table_fails(tmp_path, garble):
    path = written(tmp_path)
    text = path.read_text()
    assert garble(text) != text
    path.write_text(garble(text))
    with pytest.raises(measure.MeasureError):
        calibration.read_table(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        calibration.read_table(tmp_path / "pump_table.svh")
