import numpy as np
import pytest

from benches import coldstart as bench
from clockgen import coldstart, measure, spice

# CONTROLLER EVENTS
# The lines of the shipped controller with fb at 55 MHz, times in ps
PRINTED = """ring_en rise 730000
gate 0 rise 830000
gate 0 fall 1790000
gate 1 rise 1930000
gate 1 fall 2890000
gate 2 rise 3050000
gate 2 fall 4010000
gate 3 rise 4170000
gate 3 fall 5130000
gate 4 rise 5290000
gate 4 fall 6250000
gate 5 rise 6410000
gate 5 fall 7370000
gate 6 rise 7530000
gate 6 fall 8490000
gate 7 rise 8650000
gate 7 fall 9610000
"""


def test_controller_events_of_the_shipped_sweep():
    ring_en, windows = coldstart.controller_events(PRINTED)
    assert ring_en == pytest.approx(0.73e-6, abs=1e-15)
    assert len(windows) == 8
    assert windows[0] == pytest.approx((0.83e-6, 1.79e-6), abs=1e-15)
    assert windows[7] == pytest.approx((8.65e-6, 9.61e-6), abs=1e-15)
    # 48 reference cycles in every window
    assert all(fall - rise == pytest.approx(960e-9, abs=1e-15) for rise, fall in windows)


def test_controller_events_fail_on_a_missing_extra_or_garbled_line():
    lines = PRINTED.splitlines()
    broken = {
        "missing": lines[:-1],
        "extra": lines + ["timeout after 1000 reference cycles"],
        "garbled": [line.replace("4170000", "41x0000") for line in lines],
        "edges swapped": lines[:7] + [lines[8], lines[7]] + lines[9:],
        "bands swapped": lines[:3] + lines[5:7] + lines[3:5] + lines[7:],
        "band renamed": [line.replace("gate 5", "gate 8") for line in lines],
        "ring_en late": [lines[0].replace("730000", "900000")] + lines[1:],
        "empty": [],
    }
    for name, text in broken.items():
        with pytest.raises(measure.MeasureError):
            coldstart.controller_events("\n".join(text))
            pytest.fail(name)


# WINDOW MEANS

def test_window_means_of_a_ramp_and_a_step():
    time = np.linspace(0, 10e-6, 1001)
    ramp = 2e-3 * time / 1e-6
    assert coldstart.window_means(time, ramp, [(1e-6, 3e-6), (2.5e-6, 2.55e-6)]) == pytest.approx([4e-3, 5.05e-3])
    # 1 mA up to 2 us, 3 mA from then on, the edge 2 ns wide and centred on 2 us
    step = np.interp(time, [0, 1.999e-6, 2.001e-6, 10e-6], [1e-3, 1e-3, 3e-3, 3e-3])
    assert coldstart.window_means(time, step, [(1e-6, 4e-6)]) == pytest.approx([7e-3 / 3], rel=1e-9)
    assert coldstart.window_means(time, step, [(3e-6, 4e-6), (0, 1e-6)]) == pytest.approx([3e-3, 1e-3])


def test_window_means_fail_outside_the_run_or_on_bad_samples():
    time = np.linspace(0, 10e-6, 101)
    current = np.ones_like(time)
    for windows in ([(9e-6, 11e-6)], [(-1e-6, 1e-6)], [(3e-6, 3e-6)], [(4e-6, 3e-6)]):
        with pytest.raises(measure.MeasureError):
            coldstart.window_means(time, current, windows)
    with pytest.raises(measure.MeasureError):
        coldstart.window_means(time, np.where(time > 5e-6, np.nan, current), [(1e-6, 2e-6)])
    with pytest.raises(measure.MeasureError):
        coldstart.window_means(time, current[:-1], [(1e-6, 2e-6)])
    with pytest.raises(measure.MeasureError):
        coldstart.window_means(time[::-1], current, [(1e-6, 2e-6)])


# FIGURES

def test_ratio_error_takes_the_worst_window_in_either_order_and_sign():
    reference = [2e-3, 2e-3, 2e-3]
    assert coldstart.ratio_error_pct([2e-3, 1.94e-3, 2.04e-3], reference) == pytest.approx(3.0)
    assert coldstart.ratio_error_pct([2.04e-3, 1.94e-3, 2e-3], reference) == pytest.approx(3.0)
    assert coldstart.ratio_error_pct([2.08e-3, 1.98e-3], [2e-3, 2e-3]) == pytest.approx(4.0)
    assert coldstart.ratio_error_pct([1.98e-3, 2.08e-3], [2e-3, 2e-3]) == pytest.approx(4.0)
    # half the current is 50%, and the reference taken for the cold run is 100%
    assert coldstart.ratio_error_pct([1e-3], [2e-3]) == pytest.approx(50.0)
    assert coldstart.ratio_error_pct([2e-3], [1e-3]) == pytest.approx(100.0)
    assert coldstart.ratio_error_pct([-2e-3], [2e-3]) == pytest.approx(200.0)


def test_ratio_error_fails_without_a_reference_current():
    with pytest.raises(measure.MeasureError):
        coldstart.ratio_error_pct([1e-3, 1e-3], [1e-3])
    with pytest.raises(measure.MeasureError):
        coldstart.ratio_error_pct([], [])
    with pytest.raises(measure.MeasureError):
        coldstart.ratio_error_pct([1e-3, 1e-3], [1e-3, 0.0])
    with pytest.raises(measure.MeasureError):
        coldstart.ratio_error_pct([1e-3], [-1e-3])


def test_settled_error_of_a_start_kick():
    time = np.linspace(0, 10e-6, 10001)
    # 2 mA settled, 1% low from 1 us, recovering with 1 us
    kicked = 2e-3 * (1 - 0.01 * np.where(time >= 1e-6, np.exp(-(time - 1e-6) / 1e-6), 0))
    windows = [(1e-6, 2e-6), (8e-6, 9e-6)]
    first = 0.01 * (1 - np.exp(-1)) * 100
    assert coldstart.settled_error_pct((time, kicked), windows, 0.99e-6) == pytest.approx(first, rel=1e-3)
    assert coldstart.settled_error_pct((time, kicked), windows[::-1], 0.99e-6) == pytest.approx(first, rel=1e-3)
    # a kick upwards counts the same
    assert coldstart.settled_error_pct((time, 4e-3 - kicked), windows, 0.99e-6) == pytest.approx(first, rel=1e-3)
    # read after the kick, the base is wrong by the kick itself
    assert coldstart.settled_error_pct((time, kicked), windows, 1e-6) > first * 1.5


def test_settled_error_fails_without_a_settled_current():
    time = np.linspace(0, 10e-6, 101)
    current = np.where(time < 1e-6, 0.0, 2e-3)
    with pytest.raises(measure.MeasureError):
        coldstart.settled_error_pct((time, current), [(2e-6, 3e-6)], 0.5e-6)
    with pytest.raises(measure.MeasureError):
        coldstart.settled_error_pct((time, current), [(2e-6, 3e-6)], 11e-6)


def test_enable_current_of_a_rising_cold_start():
    cold = (np.array([0, 1e-6]), np.array([0, 10e-6]))
    reference = (np.array([0, 0.2e-6, 2e-6]), np.array([2e-3, 2e-3, 2e-3]))
    assert coldstart.enable_current_pct(cold, reference, 0.5e-6) == pytest.approx(0.25)
    assert coldstart.enable_current_pct(reference, cold, 0.5e-6) == pytest.approx(40000)
    with pytest.raises(measure.MeasureError):
        coldstart.enable_current_pct(cold, reference, 1.5e-6)
    with pytest.raises(measure.MeasureError):
        coldstart.enable_current_pct(reference, cold, 0)


def test_recovery_time_of_an_exponential_and_a_late_dip():
    time = np.linspace(0, 10e-6, 100001)
    reference = (time, np.full_like(time, 2e-3))
    tau = 1e-6
    rising = 2e-3 * (1 - np.exp(-time / tau))
    assert coldstart.recovery_time((time, rising), reference) == pytest.approx(tau * np.log(10), abs=2e-10)
    dipped = np.where((time > 6e-6) & (time < 7e-6), 1.7e-3, rising)
    assert coldstart.recovery_time((time, dipped), reference) == pytest.approx(7e-6, abs=2e-10)
    assert coldstart.recovery_time((time, 0.5 * rising), reference) is None
    assert coldstart.recovery_time(reference, reference) == 0.0


# REFERENCES CELL
RING = """* ring with filtered bias gates and a start-up
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45
xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2
X1 ib_ring seg_a vss sky130_fd_pr__res_high_po_0p35 l=100
X2 seg_a ibf vss sky130_fd_pr__res_high_po_0p35 l=100
X4 ibf vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 ibf run_b ib_ring vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 nbf run_b nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 td ibf sp1 vdd sky130_fd_pr__pfet_01v8 w=15 l=1
X8 sp1 vtune td sp1 sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5
X9 rail td vdd vdd sky130_fd_pr__pfet_01v8 w=688 l=0.35
X10 run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X11 xs0_nl run vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
X12 en_rc en vss sky130_fd_pr__res_high_po w=1 l=59
X13 run_b en_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 ib_kick nb_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X15 s1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 xs0_ph run_b rail rail sky130_fd_pr__pfet_01v8 w=81 l=0.15
Cw1 ibf run 4e-15
Cw2 nbf o0 1e-16
Cw3 run run_b 1e-15
Cw4 s1 band0 1e-15
.ends ring
"""


def test_references_cell_keeps_the_start_control_and_drops_the_stages(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(RING)
    cell = coldstart.references_cell(netlist).splitlines()
    assert cell[0] == ".subckt ring_references vdd vss vtune ib_ring en rail" and cell[-1] == ".ends ring_references"
    assert [line.split()[0] for line in cell[1:-1]] == ["xbias", "X1", "X2", "X4", "X5", "X6", "X7", "X8", "X9", "X10",
                                                        "X12", "X13", "X14", "Cw1", "Cw2", "Cw3"]
    assert "X5 ibf run_b ib_ring vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in cell
    assert "X6 nbf run_b nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in cell
    assert "Cw2 nbf vss 1e-16" in cell and "Cw3 run run_b 1e-15" in cell


def test_references_cell_fails_without_its_switches_or_rail(tmp_path):
    netlist = tmp_path / "ring.spice"
    for lost in ("X9 rail td", "X6 nbf run_b", "X5 ibf run_b", "X13 run_b en_rc"):
        netlist.write_text(RING.replace(lost, "X99 o0 o45"))
        with pytest.raises(measure.MeasureError):
            coldstart.references_cell(netlist)


# DECKS

def test_cold_and_reference_decks_differ_only_in_the_supply_and_start(tmp_path):
    where = spice.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    cold = bench.deck(where, "", 0.84, 0.73e-6, 9.63e-6, "cold")
    reference = bench.deck(where, "", 0.84, 0.73e-6, 9.63e-6, "reference")
    assert "vdd vdd 0 pwl(0 0 2.000e-08 1.8)\n" in cold and "vdd vdd 0 {vdd}\n" in reference
    assert "uic" in cold and "uic" not in reference
    for text in (cold, reference):
        assert ".option method=gear" in text
        assert "vring_en ring_en_src 0 pwl(0 0 7.3000e-07 0 7.3010e-07 1.8)\n" in text
        assert "xref vdd 0 vtune ib_ring ring_en rail ring_references\n" in text and "vrail rail 0 1\n" in text
        assert "tran 1n 9.6300e-06 0 2.500e-10" in text
