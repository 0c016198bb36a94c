import numpy as np
import pytest

from clockgen import loop, measure
from model import blocks, loopmodel

COUNT = 8 * 50e6 / 48  # one count of the calibration sweep, in Hz
# spans of 9% up and 8% down for every class and band, no limit at the window ends
CLASSED = [(speed, band) for speed in range(3) for band in range(8)]
TABLE = {"speed_band": 4, "slow_max": 0, "fast_min": 255, "span_up": dict.fromkeys(CLASSED, 1090),
         "span_down": dict.fromkeys(CLASSED, 926), "top_count": dict.fromkeys(CLASSED, 255),
         "floor_count": dict.fromkeys(CLASSED, 0),
         "codes": {(1, n, band): (n + band) % 8 for n in range(8, 17) for band in range(8)}}


def bands(*counts):
    return {band: (count + 0.5) * COUNT for band, count in enumerate(counts)}


def test_worst_stored_takes_the_farthest_band_and_its_table_code_in_either_order():
    # N = 8 lies 7% above its target in band 0, N = 9 and 10 within 1%
    first = bands(51, 54, 60, 100, 100, 100, 100, 100)
    assert loop.worst_stored(first, TABLE, [8, 9, 10]) == (8, 0, 0, [])
    # now N = 9 is the farthest, 5% below in band 1
    second = bands(48, 51, 60, 100, 100, 100, 100, 100)
    assert loop.worst_stored(second, TABLE, [8, 9, 10]) == (9, 1, 2, [])


def test_worst_stored_lists_unserved_divisions_and_fails_when_none_serve():
    assert loop.worst_stored(bands(48, 200, 200, 100, 100, 100, 100, 100), TABLE, [8, 16])[3] == [16]
    with pytest.raises(measure.MeasureError):
        loop.worst_stored(bands(10, 10, 10, 10, 10, 10, 10, 10), TABLE, [8, 16])


def test_settling_runs_stop_after_a_fixed_count_of_reference_cycles():
    assert loop.SETTLE_CYCLES * loop.PERIOD > 1.5e-6
    assert isinstance(loop.SETTLE_CYCLES, int)


# PHASE ERROR AND LOCK FIGURES

def square(edges, period, stop, step=10e-12):
    """A 0 to 1 V square wave rising at each of edges and falling half a period later, with 20 ps ramps."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
                           * np.clip((edge + period / 2 - time) / 20e-12 + 0.5, 0, 1))
    return time, value


def settling_trace(errors, release=30e-9):
    period = loop.PERIOD
    ref = [release + 5e-9 + k * period for k in range(len(errors))]
    fb = [edge + error for edge, error in zip(ref, errors)]
    stop = ref[-1] + period
    time, ref_wave = square([release - 15e-9, *ref], period, stop)
    _, fb_wave = square([release - 15e-9 + errors[0], *fb], period, stop)
    return time, {"ref": ref_wave, "fb": fb_wave}, ref, release


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_errors_and_lock_figures_from_a_trace_with_a_known_decay(sign):
    errors = [sign * (3e-9 * 0.7 ** k + 40e-12) for k in range(30)]
    time, wave, ref, release = settling_trace(errors)
    paired, found = loop.trace_errors(time, wave, 0.5, release)
    assert paired == pytest.approx(ref, abs=1e-12)
    assert found == pytest.approx(errors, abs=1e-12)
    figures = measure.lock_figures(paired, found)
    assert figures["start"] == pytest.approx(3.04e-9, abs=1e-12)
    tail = np.abs(errors[-20:])
    assert figures["lock"] == pytest.approx(tail.max(), abs=1e-12)
    assert figures["static"] == pytest.approx(tail.mean(), abs=1e-12)
    # the edge before the release is left out
    assert found[0] * sign > 0 and paired[0] > release


def test_lock_figure_takes_the_largest_error_of_the_tail_wherever_it_lies():
    tail = [10e-12] * 20
    early, late = list(tail), list(tail)
    early[0], late[-1] = -90e-12, 60e-12
    for errors, largest in ((early, 90e-12), (late, 60e-12)):
        assert measure.lock_figures([0.0] * 21, [3e-9, *errors])["lock"] == pytest.approx(largest)


def test_settling_errors_fail_without_feedback_edges():
    time, wave, _, release = settling_trace([1e-9] * 5)
    wave["fb"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        loop.trace_errors(time, wave, 0.5, release)
    wave["fb"] = np.full_like(time, np.nan)
    with pytest.raises(measure.MeasureError):
        loop.trace_errors(time, wave, 0.5, release)


# KVCO AT THE LOCK VOLTAGE
# f = 500 MHz + 400 MHz/V v - 50 MHz/V2 v2 meets 800 MHz at v = 4 - sqrt(10), where its slope is 100 sqrt(10) MHz/V.
FIT = np.array([500e6, 400e6, -50e6])


def test_lock_voltage_and_gain_of_a_known_quadratic():
    vlock = loop.lock_voltage(FIT, 800e6)
    assert vlock == pytest.approx(4 - 10 ** 0.5, abs=1e-9)
    assert loop.gain(FIT, vlock) == pytest.approx(100e6 * 10 ** 0.5, rel=1e-9)
    assert loop.gain(-FIT, 0.5) == pytest.approx(-350e6)


def test_lock_voltage_takes_the_root_nearest_the_start_in_either_order():
    # f = 800 MHz + 1 GHz/V2 (v - 0.5)(v - 1.2) meets 800 MHz at 0.5 and 1.2 V
    fit = np.array([800e6 + 0.6e9, -1.7e9, 1e9])
    assert loop.lock_voltage(fit, 800e6, near=0.6) == pytest.approx(0.5)
    assert loop.lock_voltage(fit, 800e6, near=1.1) == pytest.approx(1.2)
    assert loop.gain(fit, 0.5) == pytest.approx(-0.7e9)
    assert loop.gain(fit, 1.2) == pytest.approx(0.7e9)


def test_lock_voltage_fails_where_the_band_cant_reach():
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage(FIT, 2e9)


def test_row_fit_recovers_the_quadratic_from_its_table_points():
    volts = [0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8]
    # the end points lie off the curve and must not enter the fit
    row = np.polyval(FIT[::-1], volts) + np.array([50e6, 0, 0, 0, 0, 0, -90e6])
    assert loop.row_fit(volts, row) == pytest.approx(FIT, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.row_fit(volts[:-1], row)
    with pytest.raises(measure.MeasureError):
        loop.row_fit([0.3, 0.5, 0.7, 0.9, 1.1, 1.3, 1.8], row)


# VTUNE LOAD CELL

RING = """* ring
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45
xvip td vtune sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ; input device
X2 vsn vtune td vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5
X3 o0 vtune o45 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xs0 rail vss o0 o45 ring_stage
Cw1 vtune o0 2e-15
Cw2 vtune nb 3e-15
Cw3 o0 o45 1e-15
.ends ring
.subckt other vtune x
X9 vtune x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_load_cell_keeps_the_v_to_i_and_grounds_other_wiring(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(RING)
    cell = loop.vtune_load(netlist).splitlines()
    assert cell[0] == ".subckt vtune_load vdd vss vtune ib_ring" and cell[-1] == ".ends vtune_load"
    assert cell[1:-1] == ["xvip td vtune sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5",
                          "X2 vsn vtune td vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.5",
                          "Cw1 vtune vss 2e-15", "Cw2 vtune nb 3e-15"]


def test_load_cell_fails_without_the_ring_or_its_input_devices(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(RING.replace(".subckt ring ", ".subckt ring2 "))
    with pytest.raises(measure.MeasureError):
        loop.vtune_load(netlist)
    netlist.write_text(RING.replace("X2 vsn vtune", "X2 vsn vx"))
    with pytest.raises(measure.MeasureError):
        loop.vtune_load(netlist)
    with pytest.raises(measure.MeasureError):
        loop.vtune_load(tmp_path / "missing.spice")


FILTERED = """* ring with filtered bias gates
.subckt ring vdd vss vtune band0 band1 band2 en ib_ring o0 o45
xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2
X1 ib_ring seg_a vss sky130_fd_pr__res_high_po_0p35 l=100
X2 seg_b seg_a vss sky130_fd_pr__res_high_po_0p35 l=100
X3 seg_b ibf vss sky130_fd_pr__res_high_po_0p35 l=50
X4 ibf vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X5 ibf run ib_ring vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 nbf run_b nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 td ibf sp1 vdd sky130_fd_pr__pfet_01v8 w=15 l=1
X8 sp1 vtune td sp1 sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5
X9 vsn vtune td vss sky130_fd_pr__nfet_01v8_lvt w=19 l=0.5
X10 run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X11 xs0_nl run vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
X12 en_rc en vss sky130_fd_pr__res_high_po w=1 l=59
X13 run_b en_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 td tap vss sky130_fd_pr__res_high_po w=1 l=5
X15 o0 tap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw1 ibf run 4e-15
Cw2 seg_a o0 1e-16
Cw3 run run_b 1e-15
.ends ring
"""


def test_load_cell_follows_the_bias_filters_with_their_switches_held_on(tmp_path):
    netlist = tmp_path / "ring.spice"
    netlist.write_text(FILTERED)
    cell = loop.vtune_load(netlist).splitlines()
    assert cell[1:-1] == ["xbias ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=3.2",
                          "X1 ib_ring seg_a vss sky130_fd_pr__res_high_po_0p35 l=100",
                          "X2 seg_b seg_a vss sky130_fd_pr__res_high_po_0p35 l=100",
                          "X3 seg_b ibf vss sky130_fd_pr__res_high_po_0p35 l=50",
                          "X4 ibf vdd sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
                          "X5 ibf vss ib_ring vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                          "X6 nbf vdd nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                          "X7 td ibf sp1 vdd sky130_fd_pr__pfet_01v8 w=15 l=1",
                          "X8 sp1 vtune td sp1 sky130_fd_pr__pfet_01v8_lvt w=17 l=0.5",
                          "X9 vsn vtune td vss sky130_fd_pr__nfet_01v8_lvt w=19 l=0.5",
                          "Cw1 ibf vss 4e-15", "Cw2 seg_a vss 1e-16"]


def test_load_mismatch_of_a_known_capacitance_in_either_order():
    frequency = np.logspace(5, 9, 41)
    ring = 2j * np.pi * frequency * 30e-15
    assert loop.load_mismatch(frequency, ring, 1.1 * ring) == pytest.approx(0.1)
    assert loop.load_mismatch(frequency, 1.1 * ring, ring) == pytest.approx(0.1 / 1.1)
    bent = ring * np.where(frequency > 50e6, 1.3, 1.0)
    assert loop.load_mismatch(frequency, ring, bent) == pytest.approx(0.3)
    with pytest.raises(measure.MeasureError):
        loop.load_mismatch(frequency[frequency < 50e6], ring[frequency < 50e6], ring[frequency < 50e6])


# MODEL AGREEMENT

def test_model_error_is_the_largest_difference_over_the_starting_error_in_either_order():
    errors = np.array([4e-9, 2e-9, 1e-9, 0.5e-9])
    first = np.array([4e-9, 2.4e-9, 0.9e-9, 0.5e-9])
    second = np.array([4e-9, 2e-9, 1.1e-9, 0.1e-9])
    assert loopmodel.model_error(first, errors) == pytest.approx((10.0, 1))
    assert loopmodel.model_error(second, errors) == pytest.approx((10.0, 3))
    # a fb edge that leads gives the same figure, and a model on the wrong side of ref doubles it
    assert loopmodel.model_error(-first, -errors) == pytest.approx((10.0, 1))
    assert loopmodel.model_error(errors * [1, -1, 1, 1], errors) == pytest.approx((100.0, 1))


def test_model_error_fails_on_garbled_errors():
    errors = np.array([4e-9, 2e-9, 1e-9])
    for model in (errors[:2], np.array([4e-9, np.nan, 1e-9])):
        with pytest.raises(loopmodel.ModelError):
            loopmodel.model_error(model, errors)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.model_error(errors, errors * [0, 1, 1])


def test_matched_errors_cut_to_the_shorter_and_need_nine_tenths():
    errors, paired = np.arange(20.0), np.arange(20.0) * 2
    model, cut, times = loopmodel.matched_errors(np.arange(19.0), errors, paired)
    assert len(model) == len(cut) == len(times) == 19 and times[-1] == 36
    with pytest.raises(loopmodel.ModelError):
        loopmodel.matched_errors(np.arange(17.0), errors, paired)


class Where:
    name, vdd, temp = "tt", 1.8, 27.0


def settled_rows(band=6, other=4):
    volts = [0.3, 0.45, 0.65, 0.85, 1.05, 1.25, 1.8]
    rows = {band: [600e6 + 300e6 * v for v in volts], other: [400e6 + 200e6 * v for v in volts]}
    return {"band": band, "code": 3, "volts": volts, "rows": rows, "vpre": 0.84}


def one_code(code=3):
    volts = [0.0, 0.9, 1.8]
    return {"volts": volts, "up": {code: [50e-6, 48e-6, 10e-6]}, "down": {code: [5e-6, 47e-6, 49e-6]}}


def test_comparison_table_holds_each_measured_row_at_its_own_band(monkeypatch):
    monkeypatch.setattr(blocks, "run_name", lambda where: "loop at tt")
    monkeypatch.setattr(blocks, "models_lines", lambda where: [])
    settled = settled_rows()
    params = loopmodel.comparison_params(Where, settled, {"edge_delay": 90e-12, "min_pulse": 300e-12}, one_code())
    table = params["oscillator"]["table"]
    assert table[6] == settled["rows"][6] and table[4] == settled["rows"][4]
    assert all(table[band] == [0.0] * 7 for band in (0, 1, 2, 3, 5, 7))
    assert loopmodel.frequency(params, 6, 0.85) == pytest.approx(855e6)
    assert loopmodel.gain(params, 6, 0.9) == pytest.approx(300e6)
    assert loopmodel.pump_current(params, 3, 0.9, "up") == pytest.approx(48e-6)
    assert loopmodel.pump_current(params, 3, 0.9, "down") == pytest.approx(47e-6)
    assert loopmodel.pump_current(params, 2, 0.9, "up") == 0
    assert params["vpre"] == 0.84 and params["pfd"]["edge_delay"] == 90e-12
    assert params["divider"]["delay"] > loopmodel.COSIM_DELAY


def test_comparison_refuses_a_missing_row_or_code(monkeypatch):
    monkeypatch.setattr(blocks, "run_name", lambda where: "loop at tt")
    monkeypatch.setattr(blocks, "models_lines", lambda where: [])
    pfd = {"edge_delay": 90e-12, "min_pulse": 300e-12}
    with pytest.raises(loopmodel.ModelError):
        loopmodel.comparison_params(Where, dict(settled_rows(), band=5), pfd, one_code())
    with pytest.raises(loopmodel.ModelError):
        loopmodel.comparison_params(Where, settled_rows(), pfd, one_code(2))
    short = settled_rows()
    short["rows"][6] = short["rows"][6][:6]
    with pytest.raises(loopmodel.ModelError):
        loopmodel.comparison_params(Where, short, pfd, one_code())


# PFD IN LOCK

def pulse(time, start, stop):
    return np.clip((time - start) / 10e-12, 0, 1) * np.clip((stop - time) / 10e-12, 0, 1)


def test_pfd_lock_figures_of_known_pulses():
    time = np.arange(0, 100e-9, 5e-12)
    edges = [20e-9 + k * 20e-9 for k in range(blocks.PFD_LOCKED)]
    wave = {"ref": sum(pulse(time, edge, edge + 10e-9) for edge in edges)}
    wave["fb"] = wave["ref"]
    wave["up"] = sum(pulse(time, edge + 80e-12, edge + 380e-12) for edge in edges)
    wave["dn"] = sum(pulse(time, edge + 100e-12, edge + 380e-12) for edge in edges)
    figures = blocks.pfd_lock_figures(time, wave, 0.5)
    assert figures["edge_delay"] == pytest.approx(90e-12, abs=1e-13)
    assert figures["min_pulse"] == pytest.approx(290e-12, abs=1e-13)  # crossings 5 ps inside each ramp end
    wave["dn"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        blocks.pfd_lock_figures(time, wave, 0.5)
    wave["ref"] = wave["up"]
    wave["ref"][time > 70e-9] = 0
    with pytest.raises(measure.MeasureError):
        blocks.pfd_lock_figures(time, wave, 0.5)



# BAND FREQUENCIES AT VPRE

def phase_waves(sweep, frequencies, step=5e-12):
    """p0 to p270 of a ring at each setting's frequency from the start of its setting, 0 to 1.8 V."""
    stop = sweep.times(len(sweep.settings) - 1)[2] + 1e-9
    time = np.arange(0.0, stop, step)
    phase = np.zeros_like(time)
    for index, frequency in enumerate(frequencies):
        begin = sweep.times(index)[0] if index else 0.0
        inside = time >= begin
        phase[inside] = phase[inside.argmax() - 1] + frequency * (time[inside] - begin) if index else frequency * time
    waves = {f"p{90 * quarter}": 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * (phase - quarter / 4))) for quarter in range(4)}
    return time, {**waves, "ivdd": np.zeros_like(time)}


@pytest.mark.parametrize("order", [[500e6, 700e6], [700e6, 500e6]])
def test_band_frequencies_take_whole_periods_of_each_band_in_its_window(monkeypatch, tmp_path, order):
    frequencies = dict(zip([3, 6], order))
    seen = {}

    def fake_simulate(where, deck, name, columns):
        sweep = seen["sweep"]
        return phase_waves(sweep, [frequencies[band] for band, _ in sweep.settings])

    original = loop.decks.BandSweep

    def keep_sweep(*args, **kwargs):
        seen["sweep"] = original(*args, **kwargs)
        return seen["sweep"]

    monkeypatch.setattr(loop.spice, "simulate", fake_simulate)
    monkeypatch.setattr(loop.decks, "BandSweep", keep_sweep)
    where = type("Where", (), {"vdd": 1.8, "folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n"})
    found = loop.band_frequencies(where, 0.8, bands=[3, 6])
    assert found[3] == pytest.approx(frequencies[3], rel=2e-3)
    assert found[6] == pytest.approx(frequencies[6], rel=2e-3)
    sweep = seen["sweep"]
    assert sweep.running and sweep.start == loop.decks.RUNNING_READ and sweep.settle == loop.BAND_SETTLE
    assert sweep.windows == (loop.decks.period_window(3), loop.decks.period_window(6))


def test_band_frequencies_fail_when_a_window_holds_no_whole_period(monkeypatch, tmp_path):
    def flat(where, deck, name, columns):
        time = np.arange(0.0, 400e-9, 10e-12)
        return time, {**{f"p{90 * quarter}": np.zeros_like(time) for quarter in range(4)}, "ivdd": time * 0}

    monkeypatch.setattr(loop.spice, "simulate", flat)
    where = type("Where", (), {"vdd": 1.8, "folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n"})
    with pytest.raises(measure.MeasureError):
        loop.band_frequencies(where, 0.8, bands=[3, 6])
