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
    assert errors["mismatch_pct"] == pytest.approx(0.08 / 1.01 * 100)


def test_window_errors_pick_the_worst_code_in_either_order():
    first = pump.window_errors(table([1.10, 1.02], [1.0, 1.0]))
    second = pump.window_errors(table([1.02, 1.10], [1.0, 1.0]))
    assert first["error_pct"] == pytest.approx(10.0)
    assert second["error_pct"] == pytest.approx(10.0)
    assert first["mismatch_pct"] == pytest.approx(0.10 / 1.05 * 100)
    assert second["mismatch_pct"] == pytest.approx(0.10 / 1.05 * 100)


def test_window_errors_see_a_low_current_as_an_error():
    errors = pump.window_errors(table([0.5], [0.5]))
    assert errors["error_pct"] == pytest.approx(50.0)
    assert errors["mismatch_pct"] == pytest.approx(0.0)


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
