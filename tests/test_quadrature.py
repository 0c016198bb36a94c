import numpy as np
import pytest

from clockgen import quadrature
from clockgen.measure import MeasureError

PERIOD = 1.25e-9


def phases(cycles=5, shifts=(0, 0, 0, 0), period=PERIOD, start=0.3e-9):
    """Rising edges of p0, p90, p180 and p270, each moved by its shift."""
    base = start + np.arange(cycles) * period
    return [base + k * period / 4 + shift for k, shift in enumerate(shifts)]


# SPACINGS

def test_even_phases_have_no_error():
    spacings = quadrature.quarter_spacings(phases())
    assert spacings.shape == (4, 4)
    assert spacings == pytest.approx(np.full((4, 4), PERIOD / 4), abs=1e-16)
    assert np.max(np.abs(quadrature.quarter_errors(spacings))) < 1e-16


def test_a_late_p90_lengthens_the_first_quarter_and_shortens_the_second():
    errors = quadrature.quarter_errors(quadrature.quarter_spacings(phases(shifts=(0, 17e-12, 0, 0))))
    assert errors[0] == pytest.approx([17e-12, -17e-12, 0, 0], abs=1e-16)


def test_an_early_p270_moves_the_last_two_quarters():
    errors = quadrature.quarter_errors(quadrature.quarter_spacings(phases(shifts=(0, 0, 0, -9e-12))))
    assert errors[0] == pytest.approx([0, 0, -9e-12, 9e-12], abs=1e-16)


def test_errors_follow_each_cycle_of_a_drifting_period():
    # Periods of 1.25 ns and 1.30 ns, quarters even within each cycle: no error, though the mean period is neither.
    p0 = np.array([0, 1.25e-9, 2.55e-9])
    trains = [p0, p0[:-1] + np.diff(p0) / 4, p0[:-1] + np.diff(p0) / 2, p0[:-1] + 3 * np.diff(p0) / 4]
    spacings = quadrature.quarter_spacings(trains)
    assert spacings[1] == pytest.approx([0.325e-9] * 4, abs=1e-16)
    assert np.max(np.abs(quadrature.quarter_errors(spacings))) < 1e-16


def test_edges_before_the_first_p0_are_left_out():
    trains = phases(shifts=(0, 5e-12, 0, 0))
    trains[3] = np.r_[trains[3][0] - PERIOD, trains[3]]
    assert quadrature.quarter_spacings(trains).shape == (4, 4)


# WORST ERROR

def test_worst_error_is_picked_in_either_order():
    small, large = [2e-12, -2e-12, 0, 0], [0, 0, -12e-12, 12e-12]
    assert quadrature.worst_error([small, large]) == (pytest.approx(-12e-12), (1, 2))
    assert quadrature.worst_error([large, small]) == (pytest.approx(-12e-12), (0, 2))
    assert quadrature.worst_error([[0, 3e-12, -4e-12, 1e-12]]) == (pytest.approx(-4e-12), (0, 2))
    assert quadrature.worst_error([[0, 4e-12, -3e-12, -1e-12]]) == (pytest.approx(4e-12), (0, 1))


def test_worst_error_of_a_measured_pair_of_shifts():
    errors = quadrature.quarter_errors(quadrature.quarter_spacings(phases(shifts=(0, 3e-12, 0, 8e-12))))
    worst, (_, quarter) = quadrature.worst_error(errors)
    assert worst == pytest.approx(8e-12, abs=1e-16) and quarter == 2


# GARBLED INPUT

def test_swapped_phases_fail():
    p0, p90, p180, p270 = phases()
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings([p0, p270, p180, p90])


def test_a_missing_or_doubled_edge_fails():
    trains = phases()
    trains[2] = np.delete(trains[2], 1)
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(trains)
    trains = phases()
    trains[1] = np.sort(np.r_[trains[1], trains[1][2] + 0.1e-9])
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(trains)


def test_bad_trains_fail():
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(phases()[:3])
    trains = phases()
    trains[0] = trains[0][:1]
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(trains)
    trains = phases()
    trains[1] = trains[1][::-1]
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(trains)
    trains = phases()
    trains[2][1] = np.nan
    with pytest.raises(MeasureError):
        quadrature.quarter_spacings(trains)
    with pytest.raises(MeasureError):
        quadrature.quarter_errors(np.zeros((0, 4)))
    with pytest.raises(MeasureError):
        quadrature.worst_error([])


# SEARCH

def test_band_search_walks_to_the_bands_either_side_of_the_target():
    assert quadrature.next_band({5: 700e6}, 800e6) == 6
    assert quadrature.next_band({3: 500e6}, 800e6) == 6
    assert quadrature.next_band({5: 1000e6}, 800e6) == 4
    assert quadrature.next_band({3: 500e6, 6: 870e6}, 800e6) == 5
    assert quadrature.next_band({3: 700e6, 6: 1300e6}, 800e6) == 4
    assert quadrature.next_band({5: 700e6, 6: 840e6}, 800e6) is None
    assert quadrature.next_band({7: 700e6}, 800e6) is None
    assert quadrature.next_band({0: 900e6}, 800e6) is None


def test_band_search_refuses_bad_readings():
    with pytest.raises(MeasureError):
        quadrature.next_band({}, 800e6)
    with pytest.raises(MeasureError):
        quadrature.next_band({5: 900e6, 6: 700e6}, 800e6)


def test_chosen_band_is_calibrations_nearest():
    assert quadrature.chosen_band({5: 760e6, 6: 910e6}, 16) == (5, True)
    assert quadrature.chosen_band({6: 910e6, 5: 760e6}, 16) == (5, True)
    assert quadrature.chosen_band({5: 700e6, 6: 840e6}, 16) == (6, True)
    assert quadrature.chosen_band({6: 840e6, 5: 700e6}, 16) == (6, True)


def test_a_reading_outside_the_acceptance_still_gives_the_nearest_band():
    # Band 7 read at 707.5 MHz counts 84 against 96, 12.5% low, so calibration's 12% rule takes no band.
    assert quadrature.chosen_band({6: 615e6, 7: 707.5e6}, 16) == (7, False)
    assert quadrature.chosen_band({5: 600e6, 6: 1000e6}, 16) == (6, False)
    assert quadrature.chosen_band({6: 1000e6, 5: 600e6}, 16) == (6, False)
    assert quadrature.chosen_band({0: 1100e6}, 16) == (0, False)


def test_band_choice_refuses_bad_readings():
    with pytest.raises(MeasureError):
        quadrature.chosen_band({}, 16)
    with pytest.raises(MeasureError):
        quadrature.chosen_band({5: 700e6, 6: 1e6}, 16)
    with pytest.raises(MeasureError):
        quadrature.chosen_band({5: -700e6}, 16)


def test_secant_lands_on_a_straight_line():
    line = [(0.8, 700e6), (0.9, 760e6)]
    assert quadrature.secant(line, 800e6, (0.45, 1.25)) == pytest.approx(0.9 + 40 / 600)
    assert quadrature.secant(line[::-1], 800e6, (0.45, 1.25)) == pytest.approx(0.9 + 40 / 600)
    assert quadrature.secant(line, 2000e6, (0.45, 1.25)) == 1.25


def test_secant_refuses_a_falling_or_flat_ring():
    with pytest.raises(MeasureError):
        quadrature.secant([(0.8, 760e6), (0.9, 700e6)], 800e6, (0.45, 1.25))
    with pytest.raises(MeasureError):
        quadrature.secant([(0.8, 760e6), (0.8, 760e6)], 800e6, (0.45, 1.25))
    with pytest.raises(MeasureError):
        quadrature.secant([(0.8, 760e6)], 800e6, (0.45, 1.25))


# LOAD CELLS

def test_buffer_delay_of_a_known_buffer():
    inputs = 0.2e-9 + np.arange(6) * PERIOD
    delays = quadrature.buffer_delays(inputs, inputs[:-1] + 83e-12)
    assert delays == pytest.approx([83e-12] * 5, abs=1e-16)
    # an output edge before the first input crossing is left out
    assert quadrature.buffer_delays(inputs, np.r_[inputs[0] - 0.5e-9, inputs[:-1] + 83e-12]).size == 5


def test_buffer_delay_follows_a_late_edge():
    inputs = np.arange(4) * PERIOD
    outputs = inputs[:-1] + np.array([80e-12, 95e-12, 80e-12])
    assert quadrature.buffer_delays(inputs, outputs) == pytest.approx([80e-12, 95e-12, 80e-12], abs=1e-16)


def test_buffer_delay_fails_a_missing_or_doubled_edge():
    inputs = np.arange(5) * PERIOD
    outputs = inputs[:-1] + 80e-12
    with pytest.raises(MeasureError):
        quadrature.buffer_delays(inputs, np.delete(outputs, 2))
    with pytest.raises(MeasureError):
        quadrature.buffer_delays(inputs, np.sort(np.r_[outputs, outputs[1] + 0.3e-9]))
    with pytest.raises(MeasureError):
        quadrature.buffer_delays(inputs[:1], outputs)
    with pytest.raises(MeasureError):
        quadrature.buffer_delays(inputs[::-1], outputs)


def test_largest_change_in_either_order_and_sign():
    assert quadrature.largest_change([80e-12, 90e-12], [80.4e-12, 88.5e-12]) == pytest.approx(1.5e-12)
    assert quadrature.largest_change([80.4e-12, 88.5e-12], [80e-12, 90e-12]) == pytest.approx(1.5e-12)
    assert quadrature.largest_change([1e-12, -2e-12], [-1e-12, -2e-12]) == pytest.approx(2e-12)


def test_largest_change_refuses_unlike_or_garbled_figures():
    with pytest.raises(MeasureError):
        quadrature.largest_change([1e-12, 2e-12], [1e-12])
    with pytest.raises(MeasureError):
        quadrature.largest_change([], [])
    with pytest.raises(MeasureError):
        quadrature.largest_change([1e-12], [np.nan])
