import json
import math
import re

import numpy as np
import pytest

from clockgen import calibration, decks, measure
from model import blocks, loopmodel, pump_table


def params_with(table, volts=(0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8), vpre=0.85):
    return {"oscillator": {"volts": list(volts), "table": table}, "vpre": vpre}


def linear_table(centres):
    """Bands running at centre x (1 + 0.4 (v - 0.85)) Hz."""
    volts = (0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8)
    return [[centre * (1 + 0.4 * (v - 0.85)) for v in volts] for centre in centres]


# LATE THRESHOLD

def test_late_threshold_between_last_low_and_first_high():
    errors = [0.0, 0.6e-9, 0.7e-9, 0.8e-9, 0.9e-9]
    flags = [False, False, False, True, True]
    assert math.isclose(blocks.late_threshold(errors, flags, 0.1e-9), 0.75e-9)


def test_late_threshold_order_of_inputs_does_not_matter():
    errors = [0.9e-9, 0.0, 0.8e-9, 0.6e-9, 0.7e-9]
    flags = [True, False, True, False, False]
    assert math.isclose(blocks.late_threshold(errors, flags, 0.1e-9), 0.75e-9)


def test_late_threshold_outside_the_errors_tried_fails():
    with pytest.raises(measure.MeasureError):
        blocks.late_threshold([0.0, 0.5e-9], [False, False], 0.1e-9)


def test_late_threshold_not_monotonic_fails():
    with pytest.raises(measure.MeasureError):
        blocks.late_threshold([0.0, 0.5e-9, 0.6e-9, 0.7e-9], [False, True, False, True], 0.1e-9)


def test_late_threshold_below_the_sweep_fails():
    # clear in lock and set at the first error of the sweep: no midpoint of 0 and 0.6 ns is a threshold
    with pytest.raises(measure.MeasureError):
        blocks.late_threshold([0.0, 0.6e-9, 0.7e-9, 0.8e-9], [False, True, True, True], 0.1e-9)


def test_pfd_bench_repeats_the_pfdlate_comparisons_where_that_bench_judges_the_threshold():
    judged = [error for error in decks.PFD_ERRORS
              if decks.LATE_CLEAR_MAX <= abs(error) <= decks.LATE_SET_MIN * 1.000001]
    assert blocks.PFD_ERRORS[3:-1] == judged
    assert blocks.PFD_ERRORS[:3] == [0.0, 0.0, 0.0] and blocks.PFD_ERRORS[-1] == 0.0
    assert math.isclose(min(map(abs, judged)), 0.5e-9) and math.isclose(max(map(abs, judged)), 1e-9)
    assert math.isclose(blocks.PFD_STEP, 50e-12)


# OSCILLATOR TABLE

def test_frequency_and_gain_of_the_table():
    params = params_with(linear_table([800e6]))
    assert math.isclose(loopmodel.frequency(params, 0, 0.85), 800e6)
    assert math.isclose(loopmodel.gain(params, 0, 0.95), 0.4 * 800e6)
    assert math.isclose(loopmodel.lock_voltage(params, 0, 800e6 * 1.04), 0.95)


def test_table_is_flat_outside_its_voltages():
    params = params_with(linear_table([800e6]))
    assert loopmodel.frequency(params, 0, 0.0) == loopmodel.frequency(params, 0, 0.3)
    assert loopmodel.frequency(params, 0, 2.5) == loopmodel.frequency(params, 0, 1.8)
    assert loopmodel.lock_voltage(params, 0, 2e9) is None


# SWEEP COUNTS AND ACCEPTANCE

def test_sweep_counts_stop_after_the_first_band_above_115():
    # fvco / 8.33 MHz: 400 MHz counts 48, 1 GHz counts 120
    params = params_with(linear_table([400e6, 600e6, 1000e6, 1200e6, 1300e6, 1400e6, 1500e6, 1600e6]))
    assert loopmodel.sweep_counts(params) == [48, 72, 120, 255, 255, 255, 255, 255]


def uniform(span_up=1090, span_down=926, top_count=255, floor_count=0, speed_band=4, slow_max=0, fast_min=255):
    """A table whose reach is the same for every class and band."""
    keys = [(speed, band) for speed in range(3) for band in range(8)]
    return {"speed_band": speed_band, "slow_max": slow_max, "fast_min": fast_min, "codes": {},
            "span_up": dict.fromkeys(keys, span_up), "span_down": dict.fromkeys(keys, span_down),
            "top_count": dict.fromkeys(keys, top_count), "floor_count": dict.fromkeys(keys, floor_count)}


def test_serving_bands_take_the_reach_on_the_side_of_the_target():
    # counts 88 and 104 around 96: 88 x 1.090 = 95.9 falls short, 104 x 0.926 = 96.3 too
    params = count_table([40.5, 50.5, 60.5, 70.5, 80.5, 88.5, 104.5, 112.5])
    assert loopmodel.serving_bands(params, uniform())[16] == []
    assert loopmodel.serving_bands(params, uniform(span_up=1091))[16] == [5]
    assert loopmodel.serving_bands(params, uniform(span_down=923))[16] == [6]
    assert loopmodel.serving_bands(params, uniform(span_up=1091, span_down=923, top_count=95))[16] == []


# OPEN LOOP

def second_order(frequency, r1=20e3, c1=12e-12, c2=0.35e-12):
    s = 2j * np.pi * frequency
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def test_open_loop_matches_the_loop_equation():
    frequency = np.logspace(4, 8.5, 400)
    transimpedance = second_order(frequency)
    kvco = 0.4 * 800e6
    params = params_with(linear_table([800e6] * 8))
    params["filter"] = {"frequency": frequency.tolist(),
                        "re": {str(b): transimpedance.real.tolist() for b in range(8)},
                        "im": {str(b): transimpedance.imag.tolist() for b in range(8)}}
    params["pump"] = {"volts": [0.0, 1.8], "up": {3: [48e-6, 48e-6]}, "down": {3: [48e-6, 48e-6]}}
    result = loopmodel.open_loop(params, 0, 16, 3)
    # well above the zero, fc is near Icp R1 Kvco / (2 pi N) x C1 / (C1 + C2)
    expected = 48e-6 * 20e3 * kvco / (2 * math.pi * 16) * 12 / 12.35
    assert result["fc"] == pytest.approx(expected, rel=0.08)
    assert 40 < result["margin"] < 80
    halved = dict(params, pump={"volts": [0.0, 1.8], "up": {3: [24e-6] * 2}, "down": {3: [24e-6] * 2}})
    assert loopmodel.open_loop(params, 0, 16, 3)["fc"] > loopmodel.open_loop(halved, 0, 16, 3)["fc"]


# RELOCK SEQUENCE

def test_step_circuit_takes_every_ordered_pair_once():
    walk = loopmodel.step_circuit(8)
    pairs = list(zip(walk[:-1], walk[1:]))
    assert len(pairs) == 72 and len(set(pairs)) == 72
    assert all(a != b for a, b in pairs) and walk[0] == 8


# STIMULUS AND EVENTS

def test_register_write_is_set_up_before_a_rising_edge():
    entries = loopmodel.write_register(1e-6, 0x00, 0x88)
    edge = loopmodel.ref_edge_after(1e-6 + loopmodel.SETUP)
    assert (edge - loopmodel.SETUP, "wr", 1) in entries and (edge - loopmodel.SETUP + loopmodel.PERIOD, "wr", 0) in entries
    assert math.isclose((edge - loopmodel.REF_PHASE) / loopmodel.PERIOD, round((edge - loopmodel.REF_PHASE) / loopmodel.PERIOD))


def test_stimulus_file_bits_msb_first():
    text = loopmodel.stimulus_file([(15e-9, "addr", 0x12), (15e-9, "wdata", 0x81), (15e-9, "rst_b", 1)], 40e-9)
    line = next(line for line in text.splitlines() if line.startswith("1.500000e-08"))
    # ref rst_b por_b wr rd | addr 10010 | wdata 10000001
    assert line.split()[1:] == ["1s", "1s", "1s", "0s", "0s", "1s", "0s", "0s", "1s", "0s",
                                "1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s"]


def test_stimulus_rejects_unknown_inputs_and_values():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.stimulus_file([(0, "band", 1)], 1e-6)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.stimulus_file([(0, "addr", 32)], 1e-6)


def test_events_are_shifted_to_ngspice_time_and_decoded(tmp_path):
    log = tmp_path / "events.txt"
    bits = ["0"] * 30
    bits[29 - 28] = "1"              # locked
    bits[29 - 6], bits[29 - 4] = "1", "1"  # band 5
    log.write_text("ref 10000\nfb 12000\nctrl 500 " + "".join(bits) + "\n")
    edges, outputs = loopmodel.read_events(log)
    assert edges["ref"][0] == pytest.approx(10e-9)
    assert edges["fb"][0] == pytest.approx(12e-9 + loopmodel.COSIM_DELAY)
    assert outputs["locked"] == [(pytest.approx(0.5e-9 + loopmodel.COSIM_DELAY), 1)]
    assert outputs["band"][0][1] == 5 and outputs["n"][0][1] == 0


def test_garbled_event_log_fails(tmp_path):
    log = tmp_path / "events.txt"
    log.write_text("ref 10000\nctrl 500 0101\n")
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(log)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(tmp_path / "missing.txt")


def test_missing_parameters_fail(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"run": "x"}')
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_params(path)


# PUMP TABLE

def result(fc, margin=55.0):
    return {"fc": fc, "margin": margin}


def test_best_code_keeps_every_corner_inside_and_nearest_the_target():
    corners = [{code: result(1e6 * (code + 1)) for code in range(8)},
               {code: result(1.3e6 * (code + 1)) for code in range(8)}]
    # code 2: 3.0 and 3.9 MHz; code 1: 2.0 and 2.6 MHz leaves the aim; code 3: 5.2 MHz leaves it
    assert pump_table.best_code(corners) == 2
    assert pump_table.best_code(list(reversed(corners))) == 2


def test_best_code_rejects_low_margin_and_reports_none():
    corners = [{code: result(3.2e6, margin=44.0) for code in range(8)}]
    assert pump_table.best_code(corners) is None


def test_balanced_code_holds_the_corner_and_is_nearest_at_the_worst_end_in_either_order():
    corner = {code: result(1e6 * (code + 1)) for code in range(8)}
    hot = {code: result(0.4e6 * (code + 1), margin=30.0) for code in range(8)}
    # codes 1 to 3 hold the corner inside the aim (2.4 to 4.2 MHz only for 2 and 3); the hot end wants the highest
    assert pump_table.balanced_code(corner, [corner, hot], pump_table.AIM) == 3
    assert pump_table.balanced_code(corner, [hot, corner], pump_table.AIM) == 3
    assert pump_table.balanced_code(corner, [corner, hot], pump_table.LIMITS) == 4
    # alone, the corner takes the code nearest 3.2 MHz
    assert pump_table.balanced_code(corner, [corner], pump_table.AIM) == 2
    assert pump_table.balanced_code({code: None for code in range(8)}, [hot], pump_table.AIM) is None


def test_read_table_refuses_a_hand_written_file(tmp_path):
    path = tmp_path / "pump_table.svh"
    path.write_text("// Pump code table, written by hand\nlocalparam int SPEED_BAND = 4;\n")
    with pytest.raises(measure.MeasureError):
        calibration.read_table(path)


def test_band_reach_takes_the_widest_span_and_the_window_ends_after_drift_in_either_order():
    # bands at centre x (1 + 0.4 (v - 0.85)): 1.16 at 1.25 V and 0.84 at 0.45 V, at 800 and 760 MHz
    fast, slow = params_with(linear_table([800e6])), params_with(linear_table([760e6]))
    slow["oscillator"]["table"][0][5] *= 1.02  # a wider span up at the slow end alone
    count = 8 * 50e6 / 48
    for group in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
        found = pump_table.band_reach(group, 0)
        assert found["span_up"] == math.floor(1000 * 1.16 * 1.02)
        assert found["span_down"] == 840
        assert found["top_count"] == math.floor(760e6 * 1.16 * 1.02 / count) - 1  # the slow top, less a count
        assert found["floor_count"] == math.ceil(800e6 * 0.84 / count) + 1     # the fast floor, plus a count


def test_band_reach_refuses_a_band_that_does_not_run():
    with pytest.raises(loopmodel.ModelError):
        pump_table.band_reach({"a": params_with(linear_table([1e6]))}, 0)


def speed_groups(slow, typical, fast):
    """Classes of case files whose band 4 counts as given and whose other bands count alike."""
    def group(counts):
        return {f"f{index}": count_table([30.5, 40.5, 50.5, 60.5, count, 90.5, 100.5, 110.5])
                for index, count in enumerate(counts)}
    return {"ss_hot": group(slow), "tt": group(typical), "ff_cold": group(fast)}


def test_speed_thresholds_lie_in_the_middle_of_the_gaps_in_either_order():
    # gate counts 57 to 58, 68 to 70 and 83 to 87
    assert pump_table.speed_thresholds(speed_groups([57.3, 57.9], [69.9, 68.2], [86.4, 83.3])) == (4, 63, 77)
    assert pump_table.speed_thresholds(speed_groups([57.9, 57.3], [68.2, 69.9], [83.3, 86.4])) == (4, 63, 77)


def test_speed_thresholds_need_a_gap_between_every_class():
    assert pump_table.speed_thresholds(speed_groups([57.3, 66.5], [69.9, 68.2], [86.4, 83.3])) is None
    assert pump_table.speed_thresholds(speed_groups([69.9], [57.3], [86.4])) is None


def test_classes_need_every_drift_end():
    cases = {name: params_with(linear_table([800e6])) for name in pump_table.CLASSES}
    cases |= {name: cases[corner] for name, corner in loopmodel.DRIFT_ENDS.items()}
    assert list(pump_table.classes(cases)["tt"]) == ["tt", "tt_cold", "tt_hot"]
    del cases["ss_cold"]
    with pytest.raises(loopmodel.ModelError):
        pump_table.classes(cases)


def test_fscale_steps_hold_each_factor_from_its_time():
    points = [float(value) for value in loopmodel.fscale_points([(10e-6, 1.02), (5e-6, 0.97)]).split()]
    times, factors = points[0::2], points[1::2]
    assert np.all(np.diff(times) > 0)
    assert np.interp(4e-6, times, factors) == 1.0
    assert np.interp(7e-6, times, factors) == pytest.approx(0.97)
    assert np.interp(12e-6, times, factors) == pytest.approx(1.02)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.fscale_points([(1e-6, 0.0)])


# CASE FILES

def small_params(vpre, run):
    return {"run": run, "oscillator": {"volts": [0.3], "table": [[1e8]]}, "pump": {"up": {}, "down": {}},
            "vpre": vpre, "pfd": {}, "divider": {}, "vdd": 1.8, "temp": 27}


def drift_runs(tmp_path, monkeypatch, presets):
    """A folder of runs as make model-cases leaves them: each corner's parameters at vpre 0.80 V and each drift
    end's oscillator table, with its preset level at 0.97 V where presets is set."""
    monkeypatch.setattr(loopmodel, "CASES", tmp_path / "cases")
    (tmp_path / "cases").mkdir()
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner in loopmodel.CASE_CORNERS:
        loopmodel.write_params(small_params(0.80, f"base {corner}"), runs / f"model_{corner}.json")
    for end in loopmodel.DRIFT_ENDS:
        table = {"run": f"table {end}", "oscillator": {"volts": [0.3], "table": [[2e8]]}, "vdd": 1.89, "temp": -40}
        (runs / f"table_{end}.json").write_text(json.dumps(table))
        if presets:
            (runs / f"preset_{end}.json").write_text(json.dumps({"run": f"preset {end}", "vpre": 0.97}))
    return runs


def test_drift_end_takes_its_own_preset_level(tmp_path, monkeypatch):
    loopmodel.write_cases(drift_runs(tmp_path, monkeypatch, presets=True))
    cold = loopmodel.read_params(tmp_path / "cases" / "model_ss_cold.json")
    assert cold["vpre"] == 0.97 and cold["oscillator"]["table"] == [[2e8]]
    assert "preset ss_cold" in cold["run"] and "table ss_cold" in cold["run"]
    assert loopmodel.read_params(tmp_path / "cases" / "model_ss_hot.json")["vpre"] == 0.80


def test_drift_end_without_its_preset_level_fails(tmp_path, monkeypatch):
    runs = drift_runs(tmp_path, monkeypatch, presets=False)
    with pytest.raises(loopmodel.ModelError, match="preset_tt_cold.json"):
        loopmodel.write_cases(runs)


# OSCILLATOR TABLE DECK

class Corner:
    vdd = 1.8

    def __init__(self, folder=None):
        self.folder = folder


def phase_edges(frequency, start, stop, offset=0.3e-9):
    """Rising edges of p0, p90, p180 and p270 of a ring at one frequency."""
    period = 1 / frequency
    return [np.arange(start + offset + quarter * period / 4, stop, period) for quarter in range(4)]


def test_whole_periods_give_the_ring_frequency():
    edges = phase_edges(512e6, 0, 40e-9)
    assert measure.whole_periods(edges, 10e-9, 16e-9) == pytest.approx(512e6, rel=1e-9)
    assert measure.whole_periods(edges, 10e-9, 10e-9 + 1.25 / 512e6) == pytest.approx(512e6, rel=1e-9)


def test_whole_periods_take_the_phases_that_complete_one():
    # a window of 1.2 periods that opens 0.15 periods before one phase's edge: that phase alone holds two edges
    period = 1 / 300e6
    edges = phase_edges(300e6, 0, 40e-9)
    start = edges[0][3] + 0.6 * period
    assert measure.whole_periods(edges, start, start + 1.2 * period) == pytest.approx(300e6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.whole_periods(edges, start, start + 0.2 * period)


def test_whole_periods_fail_without_edges():
    with pytest.raises(measure.MeasureError):
        measure.whole_periods([np.array([]), np.array([1e-9])], 0, 1e-8)


def test_table_sweep_runs_each_level_once_with_every_band_in_serpentine_order():
    sweep = blocks.table_sweep(Corner(), range(8), vpre=0.9)
    levels = [volts for _, volts in sweep.settings]
    assert levels == sorted(levels)
    assert sorted(dict.fromkeys(levels)) == [0.45, 0.65, 0.85, 0.9, 1.05, 1.25]
    bands = [band for band, _ in sweep.settings]
    assert bands[:8] == list(range(7, -1, -1)) and bands[8:16] == list(range(8))
    assert sorted(sweep.settings) == sorted({(band, volts) for band in range(8) for volts in set(levels)})
    assert [role for (_, volts), role in zip(sweep.settings, sweep.roles) if role == "vpre"] == ["vpre"] * 8
    assert all(volts == 0.9 for (_, volts), role in zip(sweep.settings, sweep.roles) if role == "vpre")
    # the first setting waits for the running ring's start, a level step for the tuning path, a band change briefly
    assert sweep.running and sweep.start == decks.RUNNING_READ and sweep.settles[0] == 0
    for index in range(1, len(sweep.settings)):
        stepped = sweep.settings[index][1] != sweep.settings[index - 1][1]
        assert sweep.settles[index] == (blocks.LEVEL_SETTLE if stepped else blocks.BAND_SETTLE)
    assert sweep.times(1)[0] == pytest.approx(sweep.start + sweep.windows[0])
    # band 7 first, band 0 last, then band 3 at the next level
    assert sweep.windows[7] == pytest.approx(1.25 / 100e6) and sweep.windows[0] == blocks.SHORTEST_WINDOW == 5.6e-9
    assert sweep.windows[11] == pytest.approx(1.25 / (100e6 * 1.2 ** 3))


def table_frequency(band, volts):
    return (300e6 + 60e6 * band) * (1 + 0.5 * volts)


def test_oscillator_table_puts_every_setting_in_its_band_and_voltage():
    sweep = blocks.table_sweep(Corner(), range(8), vpre=0.9)
    frequencies = [table_frequency(band, volts) for band, volts in sweep.settings]
    oscillator, at_vpre = blocks.oscillator_table(Corner(), sweep, frequencies)
    assert oscillator["volts"] == [0.45, 0.65, 0.85, 1.05, 1.25]
    for band in range(8):
        assert oscillator["table"][band] == pytest.approx([table_frequency(band, v) for v in oscillator["volts"]])
        assert at_vpre[band] == pytest.approx(table_frequency(band, 0.9))


def test_oscillator_table_refuses_a_band_that_slows_down_or_a_count_that_does_not_match():
    sweep = blocks.table_sweep(Corner(), range(8))
    frequencies = [table_frequency(band, volts) for band, volts in sweep.settings]
    slowed = [f * (0.5 if (band, volts) == (3, 1.05) else 1) for f, (band, volts) in zip(frequencies, sweep.settings)]
    with pytest.raises(measure.MeasureError, match="band 3"):
        blocks.oscillator_table(Corner(), sweep, slowed)
    with pytest.raises(measure.MeasureError):
        blocks.oscillator_table(Corner(), sweep, frequencies[:-1])


def test_band_rows_run_only_the_bands_asked_for(monkeypatch):
    ran = []

    def fake_run(sweep, where, name):
        ran.append(sorted({band for band, _ in sweep.settings}))
        # band b runs at (100 b + 300) MHz + (200 + 10 b) MHz/V
        return np.array([(100 * band + 300 + (200 + 10 * band) * v) * 1e6 for band, v in sweep.settings]), None, None

    monkeypatch.setattr(blocks.TableSweep, "run", fake_run)
    rows = blocks.band_rows(Corner(), [6, 1, 6])
    assert ran == [[1, 6]]
    assert sorted(rows) == [1, 6]
    volts = np.asarray(blocks.WINDOW_VOLTS)
    for band in (1, 6):
        assert np.allclose(rows[band], (100 * band + 300 + (200 + 10 * band) * volts) * 1e6)


# TABLE AGAINST THE RING AT VPRE

def test_counts_of_ring_frequencies():
    assert calibration.count_of(400e6) == 48 and calibration.count_of(800e6) == 96
    assert calibration.count_of(799e6) == 95 and calibration.count_of(3e9) == 255
    for garbled in (-1.0, math.nan, math.inf):
        with pytest.raises(measure.MeasureError):
            calibration.count_of(garbled)


def test_table_count_errors_take_the_largest_difference_in_either_order():
    params = params_with(linear_table([400e6 + 50e6 * band for band in range(8)]), vpre=0.85)
    model = [calibration.count_of(400e6 + 50e6 * band) for band in range(8)]
    ring = [400e6 + 50e6 * band for band in range(8)]
    assert loopmodel.table_count_errors(params, ring)[1] == 0
    for high, low in ((2, 6), (6, 2)):
        shifted = list(ring)
        shifted[high] += 3 * 50e6 / 6     # three counts up
        shifted[low] -= 2 * 50e6 / 6      # two counts down
        rows, worst = loopmodel.table_count_errors(params, shifted)
        assert worst == 3
        assert rows[high] == (high, model[high], model[high] + 3) and rows[low][2] == model[low] - 2


def test_table_count_errors_see_two_bands_swapped():
    params = params_with(linear_table([400e6 + 50e6 * band for band in range(8)]), vpre=0.85)
    ring = [400e6 + 50e6 * band for band in range(8)]
    ring[2], ring[5] = ring[5], ring[2]
    assert loopmodel.table_count_errors(params, ring)[1] == 18


def test_table_count_errors_refuse_a_short_or_garbled_count():
    params = params_with(linear_table([400e6] * 8))
    with pytest.raises(loopmodel.ModelError):
        loopmodel.table_count_errors(params, [400e6] * 7)
    with pytest.raises(measure.MeasureError):
        loopmodel.table_count_errors(params, [400e6] * 7 + [math.nan])


# RELOCK AND COLD START TIMES

def decaying_errors(start_error, cycles=60, release=1e-6):
    """Paired edges every reference period from the release, the error falling by e every ten cycles."""
    paired = release + loopmodel.PERIOD * (1 + np.arange(cycles))
    return paired, start_error * np.exp(-np.arange(cycles) / 10)


def test_settle_after_finds_the_first_edge_within_1_ns_for_either_sign():
    # 4 ns e^(-k/10) is within 1 ns from k = 14 on (10 ln 4 = 13.9); a 2 ns bound would give k = 7
    for sign in (1, -1):
        paired, errors = decaying_errors(sign * 4e-9)
        assert loopmodel.settle_after(paired, errors, 1e-6, paired[-1] + 1e-9) == paired[14]


def test_settle_after_is_none_for_a_step_that_stays_out_or_a_short_window():
    paired, errors = decaying_errors(4e-9)
    assert loopmodel.settle_after(paired, np.full(paired.size, 1.5e-9), 1e-6, 3e-6) is None
    assert loopmodel.settle_after(paired, errors, 1e-6, paired[18]) is None
    # inside only from the last three edges of the window on
    late = np.where(np.arange(paired.size) < 37, 2e-9, 0.0)
    assert loopmodel.settle_after(paired, late, 1e-6, paired[40]) is None
    assert loopmodel.settle_after(paired, late, 1e-6, paired[45]) == paired[37]


def test_settle_after_refuses_garbled_edges():
    paired, errors = decaying_errors(4e-9)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.settle_after(paired, errors[:-1], 1e-6, 3e-6)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.settle_after(paired[::-1], errors, 1e-6, 3e-6)
    garbled = errors.copy()
    garbled[5] = math.nan
    with pytest.raises(loopmodel.ModelError):
        loopmodel.settle_after(paired, garbled, 1e-6, 3e-6)


def relock_step(before, after, write, settle_after_write):
    step = loopmodel.Step(before, after, write, write + loopmodel.SPACING)
    step.settle = None if settle_after_write is None else write + settle_after_write
    return step


def figures(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]


def test_relock_figures_print_the_worst_step_in_either_order(capsys):
    for times in ((0.3e-6, 0.7e-6, 0.5e-6), (0.7e-6, 0.5e-6, 0.3e-6)):
        steps = [relock_step(8, n, 20e-6 + 3e-6 * n, time_s) for n, time_s in enumerate(times)]
        loopmodel.relock_figures([(None, steps[:2], 11e-6), (None, steps[2:], 12.5e-6)])
        printed = capsys.readouterr().out
        assert figures(printed, "relock_us") == [pytest.approx(0.7)]
        assert figures(printed, "coldstart_us") == [pytest.approx(11), pytest.approx(12.5)]


def test_relock_figures_count_a_step_that_never_settles_as_its_whole_window(capsys):
    steps = [relock_step(8, 0, 20e-6, 0.4e-6), relock_step(0, 3, 23e-6, None)]
    loopmodel.relock_figures([(None, steps, 11e-6)])
    assert figures(capsys.readouterr().out, "relock_us") == [pytest.approx(loopmodel.SPACING * 1e6)]
    assert loopmodel.SPACING > 2e-6 + loopmodel.SETTLED_EDGES * loopmodel.PERIOD


def test_relock_figures_refuse_garbled_steps():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.relock_figures([(None, [], 11e-6)])
    with pytest.raises(loopmodel.ModelError):
        loopmodel.relock_figures([(None, [relock_step(8, 0, 20e-6, -0.1e-6)], 11e-6)])
    with pytest.raises(loopmodel.ModelError):
        loopmodel.relock_figures([(None, [relock_step(8, 0, 20e-6, 3e-6)], 11e-6)])
    with pytest.raises(loopmodel.ModelError):
        loopmodel.relock_figures([(None, [relock_step(8, 0, 20e-6, 0.5e-6)], -1e-6)])


def test_cold_start_counts_from_the_release_to_the_first_lock():
    locked = [(0.0, None), (0.05e-6, 0), (11.2e-6, 1), (30e-6, 0), (31e-6, 1)]
    assert loopmodel.cold_start_time(locked, 0.05e-6) == pytest.approx(11.15e-6)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.cold_start_time([(0.0, 0)], 0.05e-6)
    assert loopmodel.first_change([(1.0, 1), (2.0, 0), (3.0, 1)], 1, 1.5) == 3.0
    assert loopmodel.first_change([(1.0, 1), (2.0, 0), (3.0, 1)], 1, 1.5, 2.5) is None


# PFD AND DIVIDER DELAYS

def write_waves(path, step, stop, signals, vdd=1.8):
    """A wrdata table of logic signals on a grid of step, each given as the times at which it toggles, starting
    low, with ramps of two steps centred on those times."""
    time = np.arange(0, stop, step)
    columns = [time]
    for toggles in signals:
        points_t, points_v, level = [0.0], [0.0], 0.0
        for when in sorted(toggles):
            points_t += [when - step, when + step]
            points_v += [level, vdd - level]
            level = vdd - level
        columns.append(np.interp(time, points_t, points_v))
    np.savetxt(path, np.stack(columns, axis=1))


def pfd_waves(path, edge=330e-12, pulse=340e-12, late_delay=190e-12, lag=0.72e-9, lead=0.62e-9):
    ref, fb, up, dn, late = [], [], [], [], []
    level = False
    for index, error in enumerate(blocks.PFD_ERRORS):
        rise = blocks.PFD_FIRST + index * blocks.PERIOD
        ref += [rise, rise + blocks.PERIOD / 2]
        fb += [rise + error, rise + error + blocks.PERIOD / 2]
        up_rise, dn_rise = rise + edge, rise + error + edge
        reset = max(up_rise, dn_rise) + pulse
        up += [up_rise, reset]
        dn += [dn_rise, reset]
        flag = error > lag or -error > lead
        if flag != level:
            late.append(rise + blocks.PERIOD / 2 + late_delay)
            level = flag
    stop = blocks.PFD_FIRST + (len(blocks.PFD_ERRORS) + 0.2) * blocks.PERIOD
    write_waves(path, 10e-12, stop, [ref, fb, up, dn, late])


def test_read_pfd_gives_the_delays_pulse_and_thresholds_of_each_sign(tmp_path):
    pfd_waves(tmp_path / "pfd.txt")
    pfd = blocks.read_pfd(Corner(tmp_path))
    assert pfd["edge_delay"] == pytest.approx(330e-12, abs=1e-12)
    assert pfd["min_pulse"] == pytest.approx(340e-12, abs=1e-12)
    assert pfd["late_lag"] == pytest.approx(0.725e-9, abs=1e-12)
    assert pfd["late_lead"] == pytest.approx(0.625e-9, abs=1e-12)
    assert pfd["late_delay"] == pytest.approx(190e-12, abs=1e-12)
    pfd_waves(tmp_path / "pfd.txt", lag=0.62e-9, lead=0.72e-9)
    swapped = blocks.read_pfd(Corner(tmp_path))
    assert swapped["late_lag"] == pytest.approx(0.625e-9, abs=1e-12)
    assert swapped["late_lead"] == pytest.approx(0.725e-9, abs=1e-12)


def test_read_pfd_refuses_a_short_or_garbled_trace(tmp_path):
    pfd_waves(tmp_path / "pfd.txt")
    data = np.loadtxt(tmp_path / "pfd.txt")
    np.savetxt(tmp_path / "pfd.txt", data[: data.shape[0] // 2])
    with pytest.raises(measure.MeasureError):
        blocks.read_pfd(Corner(tmp_path))
    np.savetxt(tmp_path / "pfd.txt", data[:, :4])
    with pytest.raises(measure.MeasureError):
        blocks.read_pfd(Corner(tmp_path))
    pfd_waves(tmp_path / "pfd.txt", lag=2e-9, lead=2e-9)
    with pytest.raises(measure.MeasureError):
        blocks.read_pfd(Corner(tmp_path))


def divider_waves(path, count=16, delay=717e-12):
    clocks = 1.1e-9 + blocks.DIV_CLOCK * np.arange(40)
    toggles = sorted([*clocks, *(clocks + blocks.DIV_CLOCK / 2)])
    after = clocks[clocks > blocks.DIV_RELEASE]
    fb = [after[count - 1] + delay] if count else []
    write_waves(path, 5e-12, blocks.DIV_STOP, [toggles, fb])


def test_read_divider_gives_the_delay_after_sixteen_clocks(tmp_path):
    divider_waves(tmp_path / "divider.txt")
    divider = blocks.read_divider(Corner(tmp_path))
    assert divider["delay"] == pytest.approx(717e-12, abs=1e-12) and divider["first_count"] == 16
    divider_waves(tmp_path / "divider.txt", delay=1.1e-9)
    assert blocks.read_divider(Corner(tmp_path))["delay"] == pytest.approx(1.1e-9, abs=1e-12)


def test_read_divider_refuses_a_wrong_count_or_no_edge(tmp_path):
    for count in (15, 0):
        divider_waves(tmp_path / "divider.txt", count=count)
        with pytest.raises(measure.MeasureError):
            blocks.read_divider(Corner(tmp_path))


def synthetic_run(first=18e-6, spacing=2.2e-6, release=0.05e-6, cold_lock=11.05e-6):
    """Two N steps after a cold start: hold falls four cycles after each write and the error then falls from 4 ns
    (first step) or -3 ns (second) by e every ten cycles, so the first settles 14 cycles after its release and the
    second 11 (10 ln 3 = 11.0)."""
    period = loopmodel.PERIOD
    ref = loopmodel.REF_PHASE + period * np.arange(int((first + 2 * spacing) / period))
    steps = [loopmodel.Step(8, 0, first, first + spacing), loopmodel.Step(0, 5, first + spacing, first + 2 * spacing)]
    error = np.zeros(ref.size)
    hold, locked = [(0.0, 1), (release + 10 * period, 0)], [(0.0, 0), (cold_lock, 1)]
    for step, start in zip(steps, (4e-9, -3.001e-9)):
        hold_release = step.write + 4 * period
        hold += [(step.write + period, 1), (hold_release, 0)]
        after = ref > hold_release
        error[after] = start * np.exp(-np.arange(np.count_nonzero(after)) / 10)
        locked += [(step.write + period, 0), (hold_release + 40 * period, 1)]
    outputs = {"hold": hold, "locked": locked, "band": [(0.0, 3)]}
    trace = loopmodel.Trace(ref, ref + error, outputs, [], np.array([]), np.array([]), (None, None), (None, None))
    return trace, steps, release


def test_judge_steps_times_each_step_from_its_hold_release_and_the_cold_start_from_reset():
    params = params_with(linear_table([400e6 + 50e6 * band for band in range(8)]))
    trace, steps, release = synthetic_run()
    cold = loopmodel.judge_steps(params, trace, steps, release)
    assert cold == pytest.approx(11.05e-6 - release)
    period = loopmodel.PERIOD
    first_edge = [trace.ref_edges[trace.ref_edges > step.write + 4 * period][0] for step in steps]
    assert steps[0].settle == pytest.approx(first_edge[0] + 14 * period)
    assert steps[1].settle == pytest.approx(first_edge[1] + 11 * period)
    assert steps[0].lock == pytest.approx(steps[0].write + 44 * period)
    assert steps[0].band == 3 and steps[1].start_error == pytest.approx(loopmodel.frequency(params, 3, 0.85) / 650e6 - 1)


def test_judge_steps_fails_without_a_cold_start_lock():
    params = params_with(linear_table([400e6] * 8))
    trace, steps, release = synthetic_run()
    trace.outputs["locked"] = [(0.0, 0)]
    with pytest.raises(loopmodel.ModelError):
        loopmodel.judge_steps(params, trace, steps, release)


def test_margin_figures_name_an_unserved_n_and_judge_stored_pairs(capsys):
    frequency = np.logspace(4, 8.5, 400)
    transimpedance = second_order(frequency)
    params = params_with(linear_table([350e6 * 1.15 ** band for band in range(8)]))
    params["filter"] = {"frequency": frequency.tolist(), "re": transimpedance.real.tolist(),
                        "im": transimpedance.imag.tolist()}
    params["pump"] = {"volts": [0.0, 1.8], "up": {c: [(c + 1) * 12e-6] * 2 for c in range(8)},
                      "down": {c: [(c + 1) * 12e-6] * 2 for c in range(8)}}
    table = uniform()
    counts = loopmodel.sweep_counts(params)
    judged = loopmodel.margin_figures(params, table)
    printed = capsys.readouterr().out
    served = {divide for divide, _ in judged}
    for divide in range(8, 17):
        assert (divide in served) != (f"no band serves N = {divide} " in printed)
    assert all(calibration.band_serves(counts[band], divide, table, 1, band) for divide, band in judged)
    assert len(figures(printed, "phase_margin_deg")) == len(judged)
    assert loopmodel.margin_figures(params, table, [(16, 7)]) == [(16, 7)]
    assert len(figures(capsys.readouterr().out, "bandwidth_mhz")) == 1


# ACCEPTANCE AT EITHER GATE COUNT

def count_table(counts):
    """Bands whose sweep count at vpre is exactly the given count before truncation."""
    return params_with(linear_table([count * 8 / (48 * loopmodel.PERIOD) for count in counts]))


def test_gate_counts_are_the_two_whole_counts_around_the_band():
    params = count_table([51.9, 60.5])
    assert pump_table.gate_counts(params, 0) == (51, 52)
    assert pump_table.gate_counts(params, 1) == (60, 61)


def test_a_band_must_serve_at_both_gate_counts():
    # band 0 alone serves N = 8 from above: 51 and 52 x 0.923 reach 48, 52 x 0.924 does not
    params = count_table([51.9, 60.5, 66.5, 72.5, 78.5, 84.5, 90.5, 96.5])
    assert 8 in pump_table.unserved(params, uniform(span_up=1000, span_down=924))
    assert 8 not in pump_table.unserved(params, uniform(span_up=1000, span_down=923))
    # from below, 45 x 1.067 = 48.0 but 44 could not; 45 and 46 are the counts here
    low = count_table([45.2, 53.5, 60.5, 66.5, 72.5, 78.5, 84.5, 92.5])
    assert 8 in pump_table.unserved(low, uniform(span_up=1066, span_down=2047))
    assert 8 not in pump_table.unserved(low, uniform(span_up=1067, span_down=2047))


# OSCILLATOR MODEL POINTS

def test_a_window_table_is_held_flat_beyond_both_ends_at_seven_points():
    volts = [0.45, 0.65, 0.85, 1.05, 1.25]
    rows = [[400e6, 450e6, 500e6, 540e6, 570e6], [500e6, 560e6, 620e6, 670e6, 700e6]]
    padded, table = loopmodel.osc_points(volts, rows)
    assert padded == pytest.approx([0.35, 0.45, 0.65, 0.85, 1.05, 1.25, 1.35])
    assert table[0] == [400e6, *rows[0], 570e6] and table[1] == [500e6, *rows[1], 700e6]
    text = loopmodel.osc_model({"oscillator": {"volts": volts, "table": rows}})
    assert "v0=0.3500" in text and "v6=1.3500" in text and "f1_0=5.000000e+08" in text and "f1_6=7.000000e+08" in text
    # the model's own interpolation agrees inside the window and is flat outside it
    params = {"oscillator": {"volts": volts, "table": rows}}
    assert loopmodel.frequency(params, 1, 0.3) == 500e6 and loopmodel.frequency(params, 1, 1.8) == 700e6


def test_a_full_table_keeps_its_seven_points():
    volts = [0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8]
    rows = [[float(k + 1) for k in range(7)]]
    assert loopmodel.osc_points(volts, rows) == (volts, rows)


@pytest.mark.parametrize("volts, rows", [([0.45], [[1.0]]), ([0.1 * k for k in range(8)], [[1.0] * 8]),
                                         ([0.45, 0.85, 0.65], [[1.0, 2.0, 3.0]]), ([0.45, 0.85], [[1.0]])])
def test_a_garbled_oscillator_table_fails(volts, rows):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.osc_points(volts, rows)


def test_pfd_decks_set_their_own_truncation_tolerance_and_leave_the_late_deck_alone(tmp_path):
    where = type("Where", (), {"vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"})
    assert ".option trtol=1\n" in blocks.pfd_deck(where) and " 0 200p\n" in blocks.pfd_deck(where)
    assert ".option trtol=1\n" in blocks.pfd_lock_deck(where)
    assert "trtol" not in decks.late_deck(where) and " 0 50p\n" in decks.late_deck(where)


def test_table_deck_starts_the_ring_running_and_keeps_only_what_it_reads(tmp_path):
    where = type("Where", (), {"vdd": 1.8, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"})
    text = blocks.table_sweep(where, [2, 5], vpre=0.8).deck(where, "rows")
    assert "vring_en ring_en_src 0 pwl(0 1.8)\n" in text and ".ic v(o0)=0" in text
    assert ".control\nsave v(p0) v(p90) v(p180) v(p270) i(vdd)\ntran 5p " in text
    assert "wrdata rows.txt v(p0) v(p90) v(p180) v(p270) i(vdd)\n" in text
