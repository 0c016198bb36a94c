import math
from pathlib import Path

import numpy as np
import pytest

from clockgen import measure


def square(frequency, stop, delay=0.0, points=40):
    time = np.linspace(0, stop, int(stop * frequency * points) + 1)
    phase = (time - delay) * frequency % 1.0
    return time, np.where(phase < 0.5, 1.8, 0.0)


# CROSSINGS

def test_rising_and_falling_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 400e6 * time)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise[:2] == pytest.approx([2.5e-9, 5e-9], abs=1e-13)
    assert fall[:2] == pytest.approx([1.25e-9, 3.75e-9], abs=1e-13)


def test_crossings_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "both")


# FREQUENCY

def test_frequency_of_a_square_wave():
    time, value = square(800e6, 20e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges, 2e-9, 18e-9) == pytest.approx(800e6, rel=1e-3)


def test_frequency_needs_edges_in_its_window():
    time, value = square(100e6, 20e-9)
    edges = measure.crossings(time, value, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.frequency(edges, 1e-9, 12e-9)


# TUNING

def test_tuning_summary_picks_the_worst_overlap_in_either_order():
    wide = [(100, 120, 140), (125, 150, 175), (170, 200, 230)]
    narrow_first = [(100, 120, 140), (135, 160, 185), (170, 200, 230)]
    first = measure.tuning_summary(wide)
    second = measure.tuning_summary(narrow_first)
    assert first["overlap_pct"] == pytest.approx(min(12.0, (175 - 170) / 170 * 100))
    assert second["overlap_pct"] == pytest.approx(min((140 - 135) / 135 * 100, (185 - 170) / 170 * 100))
    assert first["f_low"] == 100 and first["f_high"] == 230


def test_tuning_summary_refuses_a_band_that_falls_with_voltage():
    with pytest.raises(measure.MeasureError):
        measure.tuning_summary([(140, 120, 100), (150, 170, 190)])


# PHASE ERROR

def test_phase_error_sign_follows_the_feedback_edge():
    ref = np.arange(10) * 20e-9
    late, errors = measure.phase_errors(ref, ref + 300e-12, 20e-9)
    early, leads = measure.phase_errors(ref, ref - 300e-12, 20e-9)
    assert errors == pytest.approx(np.full(10, 300e-12))
    assert leads == pytest.approx(np.full(10, -300e-12))


def test_lock_figures_take_the_largest_of_the_last_cycles_in_either_order():
    times = np.arange(30) * 20e-9
    errors = np.r_[np.full(10, 3e-9), np.full(20, 10e-12)]
    up = errors.copy()
    up[-1] = 400e-12
    down = errors.copy()
    down[-20] = -400e-12
    assert measure.lock_figures(times, up)["lock"] == pytest.approx(400e-12)
    assert measure.lock_figures(times, down)["lock"] == pytest.approx(400e-12)
    assert measure.lock_figures(times, up)["start"] == pytest.approx(3e-9)
    assert measure.lock_figures(times, errors)["static"] == pytest.approx(10e-12)


def test_lock_figures_need_enough_cycles():
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(np.arange(10), np.zeros(10))


def test_settle_time():
    times = np.arange(6.0)
    assert measure.settle_time(times, [5, 2, 0.5, 0.1, 0.2, 0.1], 1) == 2
    assert measure.settle_time(times, [5, 2, 0.5, 0.1, 0.2, 3], 1) is None


# SPUR

def test_tone_amplitude_picks_its_own_frequency():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.8 + 2e-3 * np.sin(2 * np.pi * 50e6 * time + 0.3) + 5e-3 * np.sin(2 * np.pi * 100e6 * time)
    assert measure.tone_amplitude(time, value, 50e6, 0, 400e-9) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone_amplitude(time, value, 100e6, 0, 400e-9) == pytest.approx(5e-3, rel=1e-3)
    drifting = value + 0.05 * time / 400e-9
    assert measure.tone_amplitude(time, drifting, 50e6, 0, 400e-9) == pytest.approx(2e-3, rel=2e-2)


def test_spur_from_ripple():
    assert measure.spur_dbc(1e-3, 300e6, 50e6) == pytest.approx(20 * math.log10(0.003), abs=1e-6)
    assert measure.spur_dbc(2e-3, 300e6, 50e6) - measure.spur_dbc(1e-3, 300e6, 50e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(1e-3, -300e6, 50e6)


# COUNT

def test_count_error_finds_an_extra_cycle_in_either_place():
    clock = np.arange(1, 65) * 1.25e-9
    fb = np.array([0, 16, 32, 48, 64]) * 1.25e-9 + 0.1e-9
    assert measure.count_error(clock, fb, 16)[0] == 0
    extra_first = np.sort(np.r_[clock, 5.3e-9])
    extra_last = np.sort(np.r_[clock, 75.3e-9])
    assert measure.count_error(extra_first, fb, 16)[0] == 1
    assert measure.count_error(extra_last, fb, 16)[0] == 1
    assert measure.count_error(clock, fb, 8)[0] == 8


# FILES

def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 2\n1e-9 3 4\n")
    time, columns = measure.read_table(path, ["a", "b"])
    assert list(time) == [0, 1e-9] and list(columns["b"]) == [2, 4]


def test_read_table_fails_on_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "none.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, ["a"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(_short(tmp_path), ["a", "b"])


def _short(folder):
    path = folder / "short.txt"
    path.write_text("0 1\n1e-9 2\n")
    return path


# QUADRATURE

def test_quarter_errors_follow_a_late_phase():
    period = 1.25e-9
    start = np.arange(6) * period
    even = [start + k * period / 4 for k in range(4)]
    assert np.max(np.abs(measure.quarter_errors(even, period))) < 1e-15
    late_p90 = [even[0], even[1] + 17e-12, even[2], even[3]]
    errors = measure.quarter_errors(late_p90, period)
    assert errors[0] == pytest.approx([17e-12, -17e-12, 0, 0], abs=1e-15)
    late_p270 = [even[0], even[1], even[2], even[3] + 17e-12]
    assert measure.quarter_errors(late_p270, period)[0] == pytest.approx([0, 0, 17e-12, -17e-12], abs=1e-15)


def test_pulse_widths_skip_an_open_pulse():
    time = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8]) * 1e-10
    value = np.array([1.8, 1.8, 0, 0, 1.8, 1.8, 1.8, 0, 1.8])
    widths = measure.pulse_widths(time, value, 0.9)
    assert widths == pytest.approx([2.5e-10 + 0.5e-10])


# FILTER

def third_order(frequency, r1=20e3, c1=12e-12, c2=0.35e-12, r3=10e3, c3=0.13e-12):
    s = 2j * np.pi * frequency
    branch = r3 + 1 / (s * c3)
    vcp = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / branch)
    return vcp / (s * c3) / branch


def exact_roots(r1=20e3, c1=12e-12, c2=0.35e-12, r3=10e3, c3=0.13e-12):
    # denominator s (1 + a1 s + a2 s^2) (c1 + c2 + c3) from the network, zero at 1 / (r1 c1)
    total = c1 + c2 + c3
    a1 = (r1 * c1 * (c2 + c3) + r3 * c3 * (c1 + c2)) / total
    a2 = r1 * r3 * c1 * c2 * c3 / total
    poles = np.sort(np.abs(np.roots([a2, a1, 1]))) / (2 * np.pi)
    return 1 / (2 * np.pi * r1 * c1), poles[0], poles[1]


def test_filter_roots_of_a_known_network():
    frequency = np.logspace(4, 9, 200)
    fitted = measure.filter_roots(frequency, third_order(frequency))
    assert fitted == pytest.approx(exact_roots(), rel=1e-3)
    doubled = measure.filter_roots(frequency, third_order(frequency, r3=20e3))
    assert doubled == pytest.approx(exact_roots(r3=20e3), rel=1e-3)
    assert doubled[2] < fitted[2]


def test_filter_roots_refuse_too_few_points():
    with pytest.raises(measure.MeasureError):
        measure.filter_roots([1e4, 1e5], [1, 1])


# A WRDATA FILE

def test_phase_error_from_a_written_table():
    case = Path(__file__).parent / "cases" / "two_clocks.txt"
    time, wave = measure.read_table(case, ["ref", "fb"])
    ref = measure.crossings(time, wave["ref"], 0.9)
    fb = measure.crossings(time, wave["fb"], 0.9)
    _, errors = measure.phase_errors(ref, fb, 20e-9)
    assert errors.size == 5
    assert errors == pytest.approx(np.full(5, 300e-12), abs=1e-13)


def test_correction_follows_the_sign_of_the_starting_error():
    rising_then_back = [0.7289, 0.7382, 0.7362, 0.7282]
    assert measure.correction(rising_then_back, +675e-12) == pytest.approx(0.0093)
    assert measure.correction(rising_then_back, -675e-12) == pytest.approx(0.0007)
    falling = [0.8, 0.79, 0.78]
    assert measure.correction(falling, -300e-12) == pytest.approx(0.02)
    assert measure.correction(falling, +300e-12) == pytest.approx(-0.01)
    with pytest.raises(measure.MeasureError):
        measure.correction([0.8], 1e-12)


# PHASE TONE

def modulated_edges(beta, theta=0.3, carrier=800e6, tone=50e6, count=400, drift=None):
    """Rising edges of a clock whose phase is beta sin(2 pi tone t + theta) plus an optional slow drift (rad)."""
    index = np.arange(count)
    time = index / carrier
    for _ in range(30):
        phase = beta * np.sin(2 * np.pi * tone * time + theta) + (drift(time) if drift else 0)
        time = (index - phase / (2 * np.pi)) / carrier
    return time


def test_phase_tone_of_a_known_modulation():
    beta, theta = measure.phase_tone(modulated_edges(0.01), 50e6, 40e-9, 440e-9)
    assert beta == pytest.approx(0.01, rel=1e-3)
    assert theta == pytest.approx(0.3, abs=1e-3)
    assert measure.sideband_dbc(beta) == pytest.approx(20 * math.log10(0.005), abs=0.05)


def test_phase_tone_doubles_and_turns_with_the_modulation():
    single, _ = measure.phase_tone(modulated_edges(0.01), 50e6, 40e-9, 440e-9)
    double, _ = measure.phase_tone(modulated_edges(0.02), 50e6, 40e-9, 440e-9)
    assert measure.sideband_dbc(double) - measure.sideband_dbc(single) == pytest.approx(6.0206, abs=0.02)
    _, inverted = measure.phase_tone(modulated_edges(-0.01), 50e6, 40e-9, 440e-9)
    assert inverted == pytest.approx(math.remainder(0.3 + math.pi, 2 * math.pi), abs=1e-3)


def test_phase_tone_ignores_the_loop_correction():
    def correction(time):
        return 1.5 * (1 - np.exp(-time / 150e-9)) * np.cos(2 * np.pi * 3e6 * time)
    beta, _ = measure.phase_tone(modulated_edges(0.01, count=200, drift=correction), 50e6, 60e-9, 230e-9)
    assert measure.sideband_dbc(beta) == pytest.approx(20 * math.log10(0.005), abs=1.0)
    quiet, _ = measure.phase_tone(modulated_edges(0.0, count=200, drift=correction), 50e6, 60e-9, 230e-9)
    assert measure.sideband_dbc(quiet) < -60


def test_phase_tone_over_six_reference_cycles():
    # the locked window of the ten-cycle run: a 40 ps walk of the phase error while the loop takes up the last
    # frequency error
    def walk(time):
        return 0.2 * (1 - np.exp(-time / 80e-9))
    beta, _ = measure.phase_tone(modulated_edges(0.004, count=200, drift=walk), 50e6, 20e-9, 140e-9)
    assert measure.sideband_dbc(beta) == pytest.approx(20 * math.log10(0.002), abs=0.5)
    quiet, _ = measure.phase_tone(modulated_edges(0.0, count=200, drift=walk), 50e6, 20e-9, 140e-9)
    assert measure.sideband_dbc(quiet) < -70


def test_phase_tone_refuses_few_or_garbled_edges():
    edges = modulated_edges(0.01)
    with pytest.raises(measure.MeasureError):
        measure.phase_tone(edges[::8], 50e6, 40e-9, 440e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_tone(edges, 50e6, 40e-9, 50e-9)
    swapped = edges.copy()
    swapped[[100, 101]] = swapped[[101, 100]]
    with pytest.raises(measure.MeasureError):
        measure.phase_tone(swapped, 50e6, 40e-9, 440e-9)
    garbled = edges.copy()
    garbled[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_tone(garbled, 50e6, 40e-9, 440e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_tone(edges, 50e6, 40e-9, 900e-9)
    with pytest.raises(measure.MeasureError):
        measure.sideband_dbc(float("nan"))


# BAND CHOICE

def test_calibration_band_takes_the_nearest_serving_band_in_either_order():
    below = {4: 700e6, 5: 785e6, 6: 930e6}
    above = {4: 660e6, 5: 815e6, 6: 940e6}
    assert measure.calibration_band(below, 16) == 5
    assert measure.calibration_band(above, 16) == 5
    assert measure.calibration_band({5: 720e6, 6: 870e6}, 16) == 6
    assert measure.calibration_band({5: 870e6, 6: 720e6}, 16) == 5


def test_calibration_band_holds_the_acceptance_edge():
    # counts 85 and 107 lie within 12% of 96; 84 and 108 don't
    assert measure.calibration_band({0: 85 * 8.34e6}, 16) == 0
    assert measure.calibration_band({0: 107 * 8.34e6}, 16) == 0
    assert measure.calibration_band({0: 84 * 8.34e6}, 16) is None
    assert measure.calibration_band({0: 108 * 8.34e6}, 16) is None


def test_worst_placement_picks_the_farthest_in_either_order():
    bands = {band: 320e6 * 1.2 ** band for band in range(8)}
    n, band, unserved = measure.worst_placement(bands, range(8, 17))
    ratio = abs(math.log(bands[band] / (n * 50e6)))
    for other in range(8, 17):
        chosen = measure.calibration_band(bands, other)
        assert abs(math.log(bands[chosen] / (other * 50e6))) <= ratio
    assert unserved == []
    first = {0: 410e6, 1: 455e6}
    second = {0: 395e6, 1: 430e6}
    assert measure.worst_placement(first, [8, 9]) == (8, 0, [])
    assert measure.worst_placement(second, [8, 9]) == (9, 1, [])


def test_worst_placement_lists_unserved_divisions_and_fails_when_none_serve():
    assert measure.worst_placement({0: 400e6}, [8, 16])[2] == [16]
    with pytest.raises(measure.MeasureError):
        measure.worst_placement({0: 100e6}, [8, 16])
