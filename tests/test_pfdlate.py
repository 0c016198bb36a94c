import numpy as np
import pytest

from benches import pfdlate
from clockgen import decks, measure


def flags_for(errors, lag, lead):
    return [error >= lag if error > 0 else -error >= lead if error < 0 else False for error in errors]


# THRESHOLDS

def test_thresholds_of_each_sign():
    errors = [0.0, 0.6e-9, -0.6e-9, 0.7e-9, -0.7e-9, 0.8e-9, -0.8e-9, 1.5e-9, -1.5e-9]
    found = pfdlate.thresholds(errors, flags_for(errors, 0.7e-9, 0.8e-9))
    assert found[1] == pytest.approx(0.7e-9)
    assert found[-1] == pytest.approx(0.8e-9)


def test_thresholds_do_not_swap_signs():
    errors = [0.6e-9, -0.6e-9, 0.9e-9, -0.9e-9]
    found = pfdlate.thresholds(errors, [False, True, True, True])
    assert found == {1: pytest.approx(0.9e-9), -1: pytest.approx(0.6e-9)}


def test_thresholds_none_where_late_never_sets():
    errors = [0.6e-9, -0.6e-9, 1.5e-9, -1.5e-9]
    assert pfdlate.thresholds(errors, [False, False, True, False])[-1] is None


def test_thresholds_refuse_unpaired_input():
    with pytest.raises(measure.MeasureError):
        pfdlate.thresholds([0.6e-9, 0.7e-9], [True])
    with pytest.raises(measure.MeasureError):
        pfdlate.thresholds([], [])


# DISAGREEMENTS

def test_a_clean_sweep_has_no_disagreement():
    errors = decks.PFD_ERRORS[:-1]
    assert pfdlate.disagreements(errors, flags_for(errors, 0.75e-9, 0.7e-9)) == 0


def test_late_set_at_a_small_error_counts():
    errors = [0.2e-9, 0.5e-9, 0.8e-9, 1.5e-9]
    assert pfdlate.disagreements(errors, [True, False, True, True]) == 1


def test_late_missing_at_one_nanosecond_counts_in_either_sign():
    errors = [1.0e-9, -1.0e-9, 1.5e-9, -1.5e-9]
    assert pfdlate.disagreements(errors, [False, True, True, True]) == 1
    assert pfdlate.disagreements(errors, [True, False, True, True]) == 1


def test_a_gap_above_the_threshold_counts():
    errors = [0.7e-9, 0.8e-9, 0.9e-9, 1.5e-9]
    assert pfdlate.disagreements(errors, [True, False, True, True]) == 1


# SAMPLING

def test_late_is_read_just_before_the_next_ref_rise():
    time = np.linspace(0, 100e-9, 10001)
    rises = np.array([10e-9, 30e-9, 50e-9])
    # late rises at the falling edge of the first period and falls at the falling edge of the second
    late = np.where((time > 20e-9) & (time < 40e-9), 1.8, 0.0)
    assert pfdlate.sampled_flags(time, late, rises, 0.9, 2) == [True, False]


def test_sampling_needs_a_next_rise():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        pfdlate.sampled_flags(time, np.zeros_like(time), np.array([10e-9, 30e-9]), 0.9, 2)
