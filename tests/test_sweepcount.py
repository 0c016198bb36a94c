import numpy as np
import pytest

from benches import sweepcount
from clockgen import measure, spice


def square(time, frequency, delay=0.0, vdd=1.8):
    return vdd / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * frequency * (time - delay))))


def waves(ring_hz=500e6, ratio=8, ripple=1e-3):
    time = np.arange(0, sweepcount.WINDOW[1] + 1e-9, 2e-12)
    wave = {"pdiv": square(time, ring_hz),
            "fb": square(time, ring_hz / ratio, delay=0.5 / ring_hz),
            "vtune": 0.8 + ripple / 2 * np.sin(2 * np.pi * 50e6 * time)}
    return time, wave


# COUNT FIGURES

def test_count_figures_of_a_ring_divided_by_eight():
    found = sweepcount.count_figures(*waves(), 1.8)
    # fb rises at 1 ns + 16 ns k, so 33, 49, 65, 81 and 97 ns lie inside the 31 to 111 ns window
    assert found["fb_edges"] == 5
    assert found["count_error"] == 0
    assert found["ring_mhz"] == pytest.approx(500, rel=1e-4)
    assert found["vtune_v"] == pytest.approx(0.8, abs=1e-4)
    assert found["vtune_ripple_mv"] == pytest.approx(1.0, rel=0.01)


def test_count_figures_catch_a_wrong_ratio_and_swapped_signals():
    found = sweepcount.count_figures(*waves(ratio=9), 1.8)
    assert found["count_error"] == 1 and found["fb_edges"] == 5
    found = sweepcount.count_figures(*waves(ring_hz=1e9, ratio=4), 1.8)
    assert found["count_error"] == 4 and found["ring_mhz"] == pytest.approx(1000, rel=1e-4)
    time, wave = waves()
    swapped = sweepcount.count_figures(time, {**wave, "fb": wave["pdiv"], "pdiv": wave["fb"]}, 1.8)
    assert swapped["fb_edges"] == 40 and swapped["count_error"] == 8


def test_count_figures_give_no_count_error_from_one_edge():
    time, wave = waves(ring_hz=500e6, ratio=8)
    wave["fb"] = np.where(time < 40e-9, wave["fb"], 0.0)
    found = sweepcount.count_figures(time, wave, 1.8)
    assert found["fb_edges"] == 1 and "count_error" not in found


def test_count_figures_fail_on_a_missing_or_garbled_input():
    time, wave = waves()
    with pytest.raises(measure.MeasureError):
        sweepcount.count_figures(time, {"fb": wave["fb"], "pdiv": wave["pdiv"]}, 1.8)
    with pytest.raises(measure.MeasureError):
        sweepcount.count_figures(time, {**wave, "fb": np.where(time > 50e-9, np.nan, wave["fb"])}, 1.8)
    with pytest.raises(measure.MeasureError):
        sweepcount.count_figures(time, {**wave, "pdiv": np.zeros_like(time)}, 1.8)


# COUNT DECK

def test_count_deck_runs_the_loop_core_with_the_input_stages_as_the_switch_box(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = sweepcount.deck(where)
    assert "swbox" not in deck and "tbuf" not in deck and " clockgen\n" not in deck
    assert all(f"xload_{phase} {phase} vdd 0 bench_stage\n" in deck for phase in ("p0", "p90", "p180", "p270"))
    assert "xodiv vdd 0 pdiv n0 n1 n2 n3 div_rst_b fb div\n" in deck
    assert "vhold hold_src 0 pwl(0 1.8)\n" in deck
    assert all(f"v{bit} {bit}_src 0 pwl(0 0)\n" in deck for bit in ("n0", "n1", "n2", "n3"))
    assert "vdiv_rst_b div_rst_b_src 0 pwl(0 0 1.1000e-08 0 1.1100e-08 1.8)\n" in deck
    assert f"tran 5p {sweepcount.WINDOW[1]:.4e} 0 3.000e-11" in deck
