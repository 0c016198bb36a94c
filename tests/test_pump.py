import numpy as np
import pytest

from clockgen import measure, pump


def table(up_scale, down_scale, volts=(0.2, 0.45, 0.85, 1.25, 1.6)):
    """A pump table whose currents lie a fixed share off nominal inside the window and collapse outside it."""
    inside = [0.45 <= v <= 1.25 for v in volts]
    result = {"volts": list(volts), "up": {}, "down": {}}
    for code, (up, down) in enumerate(zip(up_scale, down_scale)):
        target = (code + 1) * 12e-6
        result["up"][code] = [target * up if keep else 0.0 for keep in inside]
        result["down"][code] = [target * down if keep else 0.0 for keep in inside]
    return result


# NOMINAL CURRENT

def test_nominal_current_follows_the_code():
    assert pump.nominal(0) == pytest.approx(12e-6)
    assert pump.nominal(3) == pytest.approx(48e-6)
    assert pump.nominal(7) == pytest.approx(96e-6)


def test_nominal_refuses_a_code_outside_three_bits():
    with pytest.raises(measure.MeasureError):
        pump.nominal(8)
    with pytest.raises(measure.MeasureError):
        pump.nominal(-1)


def test_code_bits_are_lsb_first():
    assert pump.code_levels(1) == ["hi", "lo", "lo"]
    assert pump.code_levels(4) == ["lo", "lo", "hi"]
    assert pump.code_levels(6) == ["lo", "hi", "hi"]


# WINDOW ERRORS

def test_window_errors_of_a_known_table():
    errors = pump.window_errors(table([1.05, 1.0], [0.97, 1.0]))
    assert errors["error_pct"] == pytest.approx(5.0)
    assert errors["mismatch_pct"] == pytest.approx(8.0)


def test_window_errors_pick_the_worst_code_in_either_order():
    first = pump.window_errors(table([1.10, 1.02], [1.0, 1.0]))
    second = pump.window_errors(table([1.02, 1.10], [1.0, 1.0]))
    assert first["error_pct"] == pytest.approx(10.0)
    assert second["error_pct"] == pytest.approx(10.0)
    assert first["mismatch_pct"] == pytest.approx(10.0)
    assert second["mismatch_pct"] == pytest.approx(10.0)


def test_window_errors_see_a_low_current_as_an_error():
    errors = pump.window_errors(table([0.5], [0.5]))
    assert errors["error_pct"] == pytest.approx(50.0)
    assert errors["mismatch_pct"] == pytest.approx(0.0)


def test_window_errors_scale_the_mismatch_by_the_smaller_of_mean_and_nominal():
    low = pump.window_errors(table([0.94], [0.90]))
    assert low["mismatch_pct"] == pytest.approx(0.04 / 0.92 * 100)
    high = pump.window_errors(table([1.10], [1.06]))
    assert high["mismatch_pct"] == pytest.approx(4.0)


def test_window_errors_take_the_nominal_where_up_and_down_cancel():
    errors = pump.window_errors(table([1.0, 0.2], [1.0, -0.2]))
    assert errors["error_pct"] == pytest.approx(120.0)
    assert errors["mismatch_pct"] == pytest.approx(40.0)
    errors = pump.window_errors(table([0.2, 1.0], [-0.2, 1.0]))
    assert errors["error_pct"] == pytest.approx(120.0)
    assert errors["mismatch_pct"] == pytest.approx(40.0)


def test_window_errors_refuse_bad_tables():
    with pytest.raises(measure.MeasureError):
        pump.window_errors(table([1.0], [1.0], volts=(0.2, 1.6)))
    broken = table([1.0], [1.0])
    broken["down"] = {5: broken["down"][0]}
    with pytest.raises(measure.MeasureError):
        pump.window_errors(broken)
    broken = table([1.0], [1.0])
    broken["up"][0][2] = float("nan")
    with pytest.raises(measure.MeasureError):
        pump.window_errors(broken)
    broken = table([1.0], [1.0])
    broken["up"][0] = broken["up"][0][:3]
    with pytest.raises(measure.MeasureError):
        pump.window_errors(broken)


# COMPLIANCE

def test_compliance_finds_both_ends():
    volts = np.round(np.arange(0.0, 1.81, 0.1), 2)
    current = np.where(volts < 0.3, volts / 0.3, 1.0) * np.where(volts > 1.4, (1.8 - volts) / 0.4, 1.0) * 96e-6
    assert pump.compliance(volts, current) == pytest.approx((0.3, 1.4))


def test_compliance_keeps_the_span_around_the_peak():
    volts = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    current = [0.6, 0.5, 1.0, 1.0, 0.95, 0.2]
    assert pump.compliance(volts, current) == pytest.approx((0.3, 0.5))


def test_compliance_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        pump.compliance([0.2, 0.1, 0.3], [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        pump.compliance([0.1, 0.2], [1.0])
    with pytest.raises(measure.MeasureError):
        pump.compliance([0.1, 0.2], [0.0, -1.0])


# SWEEP STEP

def test_sweep_step_follows_a_grid():
    assert pump.sweep_step(pump.VOLTS) == pytest.approx(0.1)
    assert pump.sweep_step([0.45, 0.85, 1.25]) == pytest.approx(0.4)


def test_sweep_step_falls_back_on_an_irregular_set():
    assert pump.sweep_step([0.2, 0.3, 0.45]) == pytest.approx(pump.SWEEP_STEP)
    assert pump.sweep_step([0.5]) == pytest.approx(pump.SWEEP_STEP)


# COMPARISONS AND WALK

def pulses(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 1.8
    return wave


def test_comparison_starts_take_the_first_switch_of_each_comparison():
    time = np.linspace(0, 60e-9, 60001)
    up = pulses(time, [10e-9], 8.3e-9)
    dn = pulses(time, [18e-9, 30e-9, 50e-9], 0.3e-9) + pulses(time, [30e-9], 8e-9)
    dn = np.minimum(dn, 1.8)
    starts = pump.comparison_starts(time, up, dn, 0.9)
    assert starts == pytest.approx([10e-9, 30e-9, 50e-9], abs=2e-12)


def test_comparison_starts_refuse_unequal_waveforms():
    with pytest.raises(measure.MeasureError):
        pump.comparison_starts([0, 1, 2], [0, 1, 0], [0, 1], 0.5)


def test_walk_samples_just_before_each_start_inside_the_window():
    time = np.linspace(0, 40e-9, 4001)
    vcp = np.where(time < 20e-9, 0.8, 1.4)
    dummy = vcp + np.where(time < 20e-9, -0.03, 0.2)
    assert pump.walk(time, vcp, dummy, [10e-9, 30e-9]) == pytest.approx(0.03)
    dummy = vcp + np.where(time < 20e-9, 0.05, -0.2)
    assert pump.walk(time, vcp, dummy, [10e-9, 30e-9]) == pytest.approx(0.05)


def test_walk_takes_the_worst_start_in_either_order():
    time = np.linspace(0, 40e-9, 4001)
    vcp = np.full_like(time, 0.8)
    first = vcp + np.where(time < 20e-9, 0.02, -0.06)
    second = vcp + np.where(time < 20e-9, -0.06, 0.02)
    assert pump.walk(time, vcp, first, [10e-9, 30e-9]) == pytest.approx(0.06)
    assert pump.walk(time, vcp, second, [10e-9, 30e-9]) == pytest.approx(0.06)


def test_walk_is_none_when_vcp_never_lies_in_the_window():
    time = np.linspace(0, 40e-9, 401)
    vcp = np.full_like(time, 1.5)
    assert pump.walk(time, vcp, vcp - 0.3, [10e-9, 30e-9]) is None


# CHARGE AGAINST THE STATIC CURRENTS

def test_charge_error_of_a_pump_at_nine_tenths_of_its_table():
    time = np.linspace(0, 40e-9, 40001)
    up = pulses(time, [5e-9], 8e-9)
    dn = pulses(time, [25e-9], 4e-9)
    vcp = 0.5 + time / 40e-9
    volts = np.array([0.0, 1.8])
    up_table, down_table = np.array([100e-6, 80e-6]), np.array([50e-6, 50e-6])
    static = np.interp(vcp, volts, up_table) * (up > 0.9) - np.interp(vcp, volts, down_table) * (dn > 0.9)
    error = pump.charge_error(time, 0.9 * static, vcp, up, dn, 0, 20e-9, volts, up_table, down_table, 0.9)
    assert error == pytest.approx(-0.1, abs=1e-3)
    error = pump.charge_error(time, 1.2 * static, vcp, up, dn, 20e-9, 40e-9, volts, up_table, down_table, 0.9)
    assert error == pytest.approx(0.2, abs=1e-3)


def test_charge_error_keeps_the_sign_of_a_down_run():
    time = np.linspace(0, 20e-9, 20001)
    dn = pulses(time, [5e-9], 8e-9)
    up = np.zeros_like(time)
    vcp = np.full_like(time, 0.8)
    volts, table = np.array([0.0, 1.8]), np.array([96e-6, 96e-6])
    current = -90e-6 * (dn > 0.9)
    error = pump.charge_error(time, current, vcp, up, dn, 0, 20e-9, volts, table, table, 0.9)
    assert error == pytest.approx(90 / 96 - 1, abs=1e-3)


def test_charge_error_refuses_an_empty_span_or_no_pulse():
    time = np.linspace(0, 20e-9, 201)
    flat = np.zeros_like(time)
    volts, table = np.array([0.0, 1.8]), np.array([96e-6, 96e-6])
    with pytest.raises(measure.MeasureError):
        pump.charge_error(time, flat, flat + 0.8, flat, flat, 0, 20e-9, volts, table, table, 0.9)
    with pytest.raises(measure.MeasureError):
        pump.charge_error(time, flat, flat + 0.8, flat + 1.8, flat, 30e-9, 40e-9, volts, table, table, 0.9)
    with pytest.raises(measure.MeasureError):
        pump.charge_error(time, flat[:-1], flat + 0.8, flat + 1.8, flat, 0, 20e-9, volts, table, table, 0.9)


# DRIVE

def test_fb_lags_for_up_and_leads_for_down_then_aligns():
    up = pump.fb_edges("up", cycles=2)
    down = pump.fb_edges("down", cycles=2)
    assert up[:2] == pytest.approx([28e-9, 48e-9])
    assert down[:2] == pytest.approx([12e-9, 32e-9])
    assert up[2:] == pytest.approx([60e-9, 80e-9]) and down[2:] == up[2:]


def test_measured_walk_fails_when_no_run_was_measured():
    assert pump.measured_walk({"walk_mv": 31.5}) == pytest.approx(31.5)
    with pytest.raises(measure.MeasureError):
        pump.measured_walk({"walk_mv": None})
    with pytest.raises(measure.MeasureError):
        pump.measured_walk({})
