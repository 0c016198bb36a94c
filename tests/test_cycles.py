import numpy as np
import pytest

from benches import cycles
from clockgen import decks, loop, measure, spice

# TEN-CYCLE DECK

def ref_rises(deck):
    """Rising source edges of the deck's ref pulse train."""
    line = next(line for line in deck.splitlines() if line.startswith("vref "))
    points = line[line.index("pwl(") + 4:line.rindex(")")].split()
    times, values = [float(value) for value in points[::2]], [float(value) for value in points[1::2]]
    return [times[k - 1] for k in range(1, len(times)) if values[k - 1] == 0 and values[k] > 0]


def test_cycles_deck_steps_ref_earlier_from_its_step_edge(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = loop.cycles_deck(where, 6, 3, {"vtune": 0.9}, 2.5e-9, 0.12e-9, 400e-12, 8, 10)
    expected = [2.38e-9 + k * 20e-9 - (400e-12 if k >= 8 else 0) for k in range(11)]
    assert ref_rises(deck) == pytest.approx(expected, abs=1e-13)
    assert ".ic v(vtune)=0.9\n" in deck
    # the input stages that stand for the switch box draw from their own supply, so i(vdd) is the core's
    assert "vvdd_load vdd_load 0 {vdd}\n" in deck
    assert all(f"xload_{phase} {phase} vdd_load 0 bench_stage\n" in deck for phase in loop.TILE_PHASES)
    assert "i(vdd)" in deck and " clockgen\n" not in deck and "swbox" not in deck
    assert f"0 {loop.LOOP_STEP * 1e12:g}p\n" in deck
    early = loop.cycles_deck(where, 6, 3, {}, 2.5e-9, 0.12e-9, -400e-12, 8, 10)
    assert ref_rises(early)[8] - ref_rises(early)[7] == pytest.approx(20.4e-9, abs=1e-13)


def test_ring_sweep_runs_at_the_loop_step(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    sweep = decks.Sweep([(6, 0.9)], settle=20e-9, window=16e-9, start=0)
    text = loop.step_limit(sweep.deck(where, "settled"), 36e-9, 25e-12)
    assert "tran 5p 3.6000e-08 0 25p\n" in text and "20p" not in text
    with pytest.raises(spice.SimulationError):
        loop.step_limit(sweep.deck(where, "settled"), 40e-9, 25e-12)
    with pytest.raises(spice.SimulationError):
        loop.step_limit(text, 36e-9, 25e-12)


# LOCK VOLTAGE AND KVCO

def test_secant_estimate_of_a_straight_band_in_either_direction():
    # 700 MHz at 0.8 V and 400 MHz/V: 800 MHz at 1.05 V, from a step up or down
    assert loop.secant_estimate(0.8, 0.2, 700e6, 780e6, 800e6) == pytest.approx(1.05)
    assert loop.secant_estimate(1.2, -0.2, 860e6, 780e6, 800e6) == pytest.approx(1.05)
    assert loop.secant_estimate(0.8, 0.2, 700e6, 710e6, 800e6) == loop.WINDOW[1]


def test_secant_estimate_refuses_a_band_that_does_not_speed_up():
    for at_step in (700e6, 690e6, float("nan")):
        with pytest.raises(measure.MeasureError):
            loop.secant_estimate(0.8, 0.2, 700e6, at_step, 800e6)


def test_refined_lock_of_a_known_band():
    # f(v) = 800 MHz + 400 MHz/V (v - 0.9) + 200 MHz/V^2 (v - 0.9)^2: through 0.885 and 0.915 V the chord has the
    # slope at 0.9 V exactly and crosses 800 MHz 0.1125 mV below it
    def band(volts):
        return 800e6 + 400e6 * (volts - 0.9) + 200e6 * (volts - 0.9) ** 2

    vlock, kvco = loop.refined_lock((0.885, 0.915), (band(0.885), band(0.915)), 800e6)
    assert kvco == pytest.approx(400e6, rel=1e-9)
    assert vlock == pytest.approx(0.9 - 0.015 ** 2 * 200e6 / 400e6, abs=1e-9)


def test_refined_lock_follows_the_points_in_the_order_given():
    vlock, kvco = loop.refined_lock((0.9, 0.93), (790e6, 802e6), 800e6)
    assert kvco == pytest.approx(400e6)
    assert vlock == pytest.approx(0.925)


def test_refined_lock_refuses_a_falling_garbled_or_unreachable_band():
    for found in ((802e6, 790e6), (800e6, 800e6), (float("nan"), 800e6)):
        with pytest.raises(measure.MeasureError):
            loop.refined_lock((0.9, 0.93), found, 800e6)
    with pytest.raises(measure.MeasureError):
        loop.refined_lock((0.9, 0.93), (500e6, 501e6), 800e6)


def test_row_points_bracket_the_estimate():
    volts = (0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8)
    assert loop.row_points(0.913, volts) == [0.85, 1.05]
    assert loop.row_points(0.87, volts) == [0.65, 0.85, 1.05]
    assert loop.row_points(0.83, volts) == [0.65, 0.85, 1.05]
    with pytest.raises(measure.MeasureError):
        loop.row_points(1.78, volts)


# TEN-CYCLE FIGURES ON A SYNTHETIC RUN
VDD = 1.8
RAMP = 20e-12
ERRORS = [0, -30, -30, -30, -30, -30, -30, -30, 370, 250, 110]   # ps, fb less ref at each ref edge
TILE = {"tile_power_mw": 1.2, "tclk_mhz": 800}


def square(time, rises, falls):
    """Edges centred on the given times, RAMP long, so that each crosses vdd / 2 exactly there."""
    knots = np.ravel([[rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
                      for rise, fall in zip(rises, falls)])
    return np.interp(time, knots, np.tile([0, VDD, VDD, 0], len(rises)))


def synthetic_run(errors=ERRORS, beta=0.004, correction=(6e-3, 8e-3), step=400e-12):
    """ref stepped `step` earlier from edge 8, fb `errors` after ref, a ring whose phase carries a 50 MHz tone of
    beta, vtune with a 1 mV ripple that moves by `correction` at the two samples after the step, 4.5 mA supply."""
    time = np.arange(0, 205e-9, 2e-12)
    ref = np.array([2e-9 + k * loop.PERIOD - (step if k >= cycles.STEP_EDGE else 0) for k in range(11)])
    fb = ref + np.array(errors) * 1e-12
    period = 1 / (loop.N * loop.FREF)
    ring = 2e-9 + period / 2 + np.arange(-1, 163) * period
    ring = ring - beta / (2 * np.pi) * period * np.sin(2 * np.pi * loop.FREF * ring)
    after, later = ref[cycles.STEP_EDGE], ref[cycles.STEP_EDGE + 1]
    vtune = (0.9 + 1e-3 * np.sin(2 * np.pi * loop.FREF * time)
             + np.where((time > after) & (time <= later), correction[0], 0) + np.where(time > later, correction[1], 0))
    up = ref + 150e-12
    dn = fb + 150e-12
    ends = np.maximum(up, dn) + 200e-12
    wave = {"ref": square(time, ref, ref + loop.PERIOD / 2), "fb": square(time, fb, fb + loop.PERIOD / 2),
            "pdiv": square(time, ring, ring + period / 2), "vtune": vtune, "ivdd": np.full_like(time, -4.5e-3),
            "up": square(time, up, ends), "dn": square(time, dn, ends)}
    return time, wave


def test_cycle_figures_of_a_known_run():
    figures, notes = cycles.cycle_figures(*synthetic_run(), VDD, 400e6, TILE)
    assert figures["count_error"] == 0
    assert notes[0] == "ring cycles per reference cycle: " + " ".join(["16"] * 10)
    assert figures["locked_error_ps"] == pytest.approx(30, abs=0.01)
    assert figures["locked_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * np.log10(0.002), abs=0.3)
    assert figures["ripple_uv"] == pytest.approx(1000, rel=0.01)
    assert figures["start_phase_error_ps"] == pytest.approx(370, abs=0.01)
    assert figures["correction_mv"] == pytest.approx(8, abs=1e-6)
    assert figures["control_end_mv"] == pytest.approx(8, abs=1e-6)
    assert figures["core_power_mw"] == pytest.approx(8.1, rel=1e-9)
    assert figures["power_mw"] == pytest.approx(9.3, rel=1e-9)
    assert figures["tclk_mhz"] == 800


def test_cycle_figures_spur_doubles_with_the_tone():
    small = cycles.cycle_figures(*synthetic_run(beta=0.002), VDD, 400e6, TILE)[0]["ref_spur_dbc"]
    large = cycles.cycle_figures(*synthetic_run(beta=0.004), VDD, 400e6, TILE)[0]["ref_spur_dbc"]
    assert large - small == pytest.approx(6.02, abs=0.2)


def test_correction_sign_follows_the_step():
    # fb early after a late ref: the correction is a fall of vtune, and a rise counts against it
    early = [-e for e in ERRORS]
    falling = cycles.cycle_figures(*synthetic_run(early, correction=(-6e-3, -8e-3), step=-400e-12), VDD, 400e6, TILE)[0]
    assert falling["start_phase_error_ps"] == pytest.approx(-370, abs=0.01)
    assert falling["correction_mv"] == pytest.approx(8, abs=1e-6)
    rising = cycles.cycle_figures(*synthetic_run(early, correction=(6e-3, 8e-3), step=-400e-12), VDD, 400e6, TILE)[0]
    assert rising["correction_mv"] == pytest.approx(-6, abs=1e-6)


def test_cycle_figures_fail_on_a_lost_feedback_edge_or_a_garbled_wave():
    time, wave = synthetic_run()
    lost = dict(wave, fb=np.where((time > 60e-9) & (time < 80e-9), 0.0, wave["fb"]))
    with pytest.raises(measure.MeasureError):
        cycles.cycle_figures(time, lost, VDD, 400e6, TILE)
    garbled = dict(wave, vtune=np.where(time > 150e-9, np.nan, wave["vtune"]))
    with pytest.raises(measure.MeasureError):
        cycles.cycle_figures(time, garbled, VDD, 400e6, TILE)


# POWER

def test_supply_power_of_a_known_current_between_samples():
    # 2 mA, then 5 mA from 10 ns: 3.5 mA mean from 5 to 15 ns, with both ends between samples
    time = np.linspace(0, 30e-9, 31)
    current = np.where(time < 10e-9, -2e-3, -5e-3)
    current[10] = -2e-3
    assert cycles.supply_power(time, current, 5.5e-9, 15.5e-9, VDD) \
        == pytest.approx(VDD * (4.5 * 2 + 3.5 + 4.5 * 5) / 10 * 1e-3, rel=1e-12)
    assert cycles.supply_power(time, -current, 5.5e-9, 15.5e-9, VDD) < 0


def test_supply_power_refuses_a_garbled_current_or_window():
    time = np.linspace(0, 30e-9, 31)
    with pytest.raises(measure.MeasureError):
        cycles.supply_power(time, np.where(time > 20e-9, np.nan, -1e-3), 1e-9, 25e-9, VDD)
    with pytest.raises(measure.MeasureError):
        cycles.supply_power(time, np.full(30, -1e-3), 1e-9, 25e-9, VDD)
    for start, end in ((1e-9, 31e-9), (10e-9, 10e-9), (12e-9, 8e-9)):
        with pytest.raises(measure.MeasureError):
            cycles.supply_power(time, np.full_like(time, -1e-3), start, end, VDD)


def tile_run(shift=0.0, edges=40):
    """A tile clock at 800 MHz from 1 ns, its fourth edge `shift` late and every later one with it, and a supply
    current of 0.5 mA with a 4 mA spike of 50 ps at every rising edge: 0.5 + 4 x 0.05 / 1.25 = 0.66 mA."""
    time = np.arange(0, 40e-9, 1e-12)
    rises = 1e-9 + np.arange(edges) * 1.25e-9 + np.where(np.arange(edges) >= 3, shift, 0)
    rises = rises[rises < 39e-9]
    current = np.full_like(time, -0.5e-3)
    for rise in rises:
        current[(time >= rise) & (time < rise + 50e-12)] -= 4e-3
    return time, {"tclk": square(time, rises, rises + 0.625e-9), "ivdd": current}


def test_tile_figures_of_a_known_path():
    figures = cycles.tile_figures(*tile_run(), VDD)
    assert figures["tclk_mhz"] == pytest.approx(800, rel=1e-6)
    assert figures["tile_power_mw"] == pytest.approx(0.66 * VDD, rel=1e-3)
    # four periods from 1 ns take the same mean
    assert cycles.tile_figures(*tile_run(), VDD, lead=1e-9, cycles=4)["tile_power_mw"] \
        == pytest.approx(0.66 * VDD, rel=1e-3)


def test_tile_figures_wait_for_a_regular_clock():
    # a quarter-period step inside the window fails, and passes once the window opens after it
    time, wave = tile_run(shift=0.3125e-9)
    with pytest.raises(measure.MeasureError):
        cycles.tile_figures(time, wave, VDD, lead=1e-9)
    assert cycles.tile_figures(time, wave, VDD, lead=6e-9)["tclk_mhz"] == pytest.approx(800, rel=1e-6)


def test_tile_figures_fail_without_enough_edges():
    time, wave = tile_run(edges=20)
    with pytest.raises(measure.MeasureError):
        cycles.tile_figures(time, wave, VDD)
    with pytest.raises(measure.MeasureError):
        cycles.tile_figures(time, dict(wave, tclk=np.zeros_like(time)), VDD)


def test_loop_delays_of_a_known_run():
    delays = cycles.loop_delays(*synthetic_run(beta=0), VDD, 1, 7)
    assert delays["edge_delay"] == pytest.approx(150e-12, abs=1e-14)
    assert delays["min_pulse"] == pytest.approx(200e-12, abs=1e-14)
    # each fb edge comes 30 ps before the middle of a ring period
    assert delays["divider"] == pytest.approx(0.625e-9 - 30e-12, abs=1e-14)


def test_loop_delays_fail_without_pump_pulses():
    time, wave = synthetic_run(beta=0)
    with pytest.raises(measure.MeasureError):
        cycles.loop_delays(time, dict(wave, up=np.zeros_like(time)), VDD, 1, 7)


# MODEL COMPARISON

def test_step_agreement_of_known_movements():
    # transistors move 120 and 260 ps, the model 130 and 280 ps: 20 / 260; corrections 8 and 9 mV
    phase, correction = cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 240e-12, 90e-12], 8e-3, 9e-3)
    assert phase == pytest.approx(100 * 20 / 260)
    assert correction == pytest.approx(12.5)
    # the worst difference at the first comparison instead of the last
    phase, _ = cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 220e-12, 105e-12], 8e-3, 8e-3)
    assert phase == pytest.approx(100 * 30 / 260)


def test_step_agreement_judges_against_the_movement_not_the_step():
    # a model that moves twice as far is 100% off, one that moves the wrong way 200%
    assert cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 130e-12, -150e-12], 8e-3, 8e-3)[0] \
        == pytest.approx(100)
    assert cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 490e-12, 630e-12], 8e-3, 8e-3)[0] \
        == pytest.approx(200)
    # fb early: the same movements with both signs turned
    assert cycles.step_agreement([-370e-12, -250e-12, -110e-12], [-370e-12, -240e-12, -90e-12], 8e-3, 9e-3)[0] \
        == pytest.approx(100 * 20 / 260)
    assert cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 250e-12, 110e-12], 8e-3, -8e-3)[1] \
        == pytest.approx(200)


def test_step_agreement_refuses_garbled_runs():
    with pytest.raises(measure.MeasureError):
        cycles.step_agreement([370e-12, 250e-12], [370e-12, 250e-12, 110e-12], 8e-3, 8e-3)
    with pytest.raises(measure.MeasureError):
        cycles.step_agreement([370e-12, float("nan"), 110e-12], [370e-12, 250e-12, 110e-12], 8e-3, 8e-3)
    with pytest.raises(measure.MeasureError):
        cycles.step_agreement([370e-12, 380e-12, 400e-12], [370e-12, 250e-12, 110e-12], 8e-3, 8e-3)
    with pytest.raises(measure.MeasureError):
        cycles.step_agreement([370e-12, 250e-12, 110e-12], [370e-12, 250e-12, 110e-12], 0.0, 8e-3)


def test_model_row_draws_the_measured_segment_on(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    row, span = cycles.model_row(where, {1.05: 860e6, 0.85: 780e6})
    assert span == (0.85, 1.05)
    assert row == pytest.approx([560e6, 620e6, 700e6, 780e6, 860e6, 940e6, 1160e6])
    row, _ = cycles.model_row(where, {0.65: 700e6, 0.85: 780e6, 1.05: 900e6})
    assert row[2:5] == pytest.approx([700e6, 780e6, 900e6])
    assert row[1] == pytest.approx(620e6) and row[5] == pytest.approx(1020e6)


def test_model_row_refuses_a_falling_or_misplaced_row(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for row in ({0.85: 860e6, 1.05: 780e6}, {0.9: 780e6, 1.05: 860e6}, {0.85: 780e6}):
        with pytest.raises(measure.MeasureError):
            cycles.model_row(where, row)
