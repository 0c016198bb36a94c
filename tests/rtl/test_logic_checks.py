import importlib.util
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("logic_checks", ROOT / "benches" / "logic_checks.py")
checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(checks)

US = 1e-6
OUTPUTS = ("n", "band", "pump", "hold", "div_rst_b", "ring_en", "sw_rst_b", "sel", "div", "en", "locked",
           "cal_fail", "irq", "rdata")


def trace(tile_rises=(), tile_falls=(), reads=(), **changes):
    outputs = {name: [(0.0, 0)] for name in OUTPUTS}
    outputs["hold"] = [(0.0, 1)]
    for name, values in changes.items():
        outputs[name] = [(0.0, outputs[name][0][1])] + list(values)
    return SimpleNamespace(outputs=outputs, tile_rises=list(tile_rises), tile_falls=list(tile_falls),
                           reads=list(reads))


def out_of(fake):
    return checks.signals(fake)


def write(time, addr, data):
    return [(time, "addr", addr), (time, "wdata", data), (time, "wr", 1), (time + 20e-9, "wr", 0)]


# SIGNAL

def test_signal_values_before_at_and_after_a_change():
    signal = checks.Signal("en", [(0.0, 0), (1 * US, 1), (2 * US, 0)])
    assert signal.before(1 * US) == 0 and signal.at(1 * US) == 1 and signal.at(1.5 * US) == 1
    assert signal.rises() == [1 * US] and signal.falls() == [2 * US]


def test_signal_refuses_an_empty_or_unordered_trace():
    with pytest.raises(checks.CheckError):
        checks.Signal("en", [])
    with pytest.raises(checks.CheckError):
        checks.Signal("en", [(2 * US, 1), (1 * US, 0)])


def test_writes_are_read_back_from_the_stimulus():
    stimulus = write(1 * US, 0x01, 0x03) + write(2 * US, 0x00, 0x88)
    assert checks.writes(stimulus) == [(1 * US, 0x01, 0x03), (2 * US, 0x00, 0x88)]


# CONTROL STEPS

def test_one_bit_steps_pass_and_two_bits_together_fail():
    good = out_of(trace(n=[(0.0, 8)], div=[(1 * US, 0b01), (2 * US, 0b11)], sel=[(3 * US, 0b01), (4 * US, 0b11)]))
    assert checks.control_steps(good).ok
    both = out_of(trace(n=[(0.0, 8)], div=[(1 * US, 0b01)], sel=[(1 * US, 0b01)]))
    assert not checks.control_steps(both).ok
    jump = out_of(trace(n=[(0.0, 8)], div=[(1 * US, 0b11)]))
    assert not checks.control_steps(jump).ok


def test_sel_must_step_forward_and_not_faster_than_the_tile_clock():
    backward = out_of(trace(n=[(0.0, 8)], sel=[(1 * US, 0b10)]))
    assert not checks.control_steps(backward).ok
    fast = out_of(trace(n=[(0.0, 0)], div=[(0.5 * US, 0b01), (0.6 * US, 0b11)],
                        sel=[(1 * US, 0b01), (1 * US + 5e-9, 0b11)]))
    assert not checks.control_steps(fast).ok
    slow = out_of(trace(n=[(0.0, 0)], div=[(0.5 * US, 0b01), (0.6 * US, 0b11)],
                        sel=[(1 * US, 0b01), (1 * US + 15e-9, 0b11)]))
    assert checks.control_steps(slow).ok


# SAFE STATE

def relock(div_at_change, en_at_change, requested):
    """Locked at /1 with the output open, then an N step written at 1 us and the codes changed at 2 us."""
    stimulus = write(1 * US, 0x01, requested) + write(1.1 * US, 0x00, 0x80)
    fake = trace(en=[(0.5 * US, 1)] + ([] if en_at_change else [(1.5 * US, 0)]),
                 div=[(1.5 * US, div_at_change)] if div_at_change else [],
                 hold=[(0.4 * US, 0), (1.9 * US, 1)], n=[(0.0, 8), (2 * US, 0)])
    return checks.safe_state(out_of(fake), stimulus)


def test_safe_state_from_the_larger_ratio():
    assert relock(0b01, True, 0b00).ok          # /1 to /1 under /2
    assert not relock(0b00, True, 0b00).ok      # codes changed at /1
    assert not relock(0b01, True, 0b01).ok      # /2 requested, so /4 was needed
    assert relock(0b11, True, 0b01).ok
    assert not relock(0b11, True, 0b11).ok      # /4 requested, so the output had to be held low
    assert relock(0b00, False, 0b11).ok


def test_code_change_without_hold_fails():
    fake = trace(hold=[(0.4 * US, 0)], n=[(0.0, 8), (2 * US, 0)])
    assert not checks.safe_state(out_of(fake), []).ok


# DIVIDER RESET AROUND A CHANGE OF N

def divider_step(fall, change, rise, stimulus=()):
    """Divider running from 0.5 us, held from fall to rise, and n changed from 8 to 0 at change."""
    fake = trace(n=[(0.0, 8), (change, 0)], div_rst_b=[(0.5 * US, 1), (fall, 0), (rise, 1)])
    return checks.ratio_under_divider_reset(out_of(fake), list(stimulus))


def test_n_changes_a_cycle_inside_the_divider_reset():
    assert divider_step(1.98 * US, 2 * US, 2.02 * US).ok
    assert divider_step(1.9 * US, 2 * US, 2.1 * US).ok


def test_one_cycle_read_a_picosecond_short_passes_and_ten_picoseconds_short_fails():
    assert divider_step(2 * US - 19.999e-9, 2 * US, 2 * US + 19.999e-9).ok
    assert not divider_step(2 * US - 19.98e-9, 2 * US, 2.1 * US).ok
    assert not divider_step(1.9 * US, 2 * US, 2 * US + 19.98e-9).ok


def test_a_release_undone_at_the_same_instant_is_no_release():
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1), (2 * US, "rst_b", 0), (2.1 * US, "rst_b", 1)]
    fake = trace(n=[(0.0, 8), (2 * US, 0)], div_rst_b=[(0.5 * US, 1), (1.9 * US, 0), (2 * US, 1), (2 * US, 0),
                                                        (3 * US, 1)])
    assert checks.ratio_under_divider_reset(out_of(fake), stimulus).ok
    held = trace(n=[(0.0, 8), (2 * US, 0)], div_rst_b=[(0.5 * US, 1), (1.9 * US, 0), (2 * US, 1)])
    assert not checks.ratio_under_divider_reset(out_of(held), stimulus).ok


def test_n_changed_with_the_divider_running_fails():
    assert not divider_step(2.1 * US, 2 * US, 2.2 * US).ok
    assert not divider_step(1.8 * US, 2 * US, 1.9 * US).ok


def test_divider_reset_shorter_than_a_cycle_on_either_side_fails():
    assert not divider_step(1.99 * US, 2 * US, 2.1 * US).ok      # held 10 ns before
    assert not divider_step(1.9 * US, 2 * US, 2.01 * US).ok      # released 10 ns after
    assert not divider_step(2 * US, 2 * US, 2.1 * US).ok         # held at the same instant


def test_a_reset_pulse_may_clear_n_with_the_divider_reset():
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1), (2 * US, "rst_b", 0), (2.1 * US, "rst_b", 1)]
    assert divider_step(2 * US, 2 * US, 3 * US, stimulus).ok
    assert not divider_step(2 * US, 2 * US, 3 * US).ok
    running = trace(n=[(0.0, 8), (2 * US, 0)], div_rst_b=[(0.5 * US, 1)])
    assert not checks.ratio_under_divider_reset(out_of(running), stimulus).ok


def test_n_known_only_at_power_up_passes_and_unknown_divider_reset_later_fails():
    fake = trace()
    fake.outputs["n"] = [(0.0, None), (0.01 * US, 8)]
    fake.outputs["div_rst_b"] = [(0.0, None), (0.01 * US, 0)]
    assert checks.ratio_under_divider_reset(out_of(fake), [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1)]).ok
    later = trace(n=[(0.0, 8), (2 * US, 0)], div_rst_b=[(1 * US, None)])
    assert not checks.ratio_under_divider_reset(out_of(later), []).ok


# OPENING, STOPPING AND THE RING

def test_en_opens_only_with_lock():
    assert checks.opened_after_lock(out_of(trace(locked=[(1 * US, 1)], en=[(1.2 * US, 1)]))).ok
    assert not checks.opened_after_lock(out_of(trace(locked=[(1.3 * US, 1)], en=[(1.2 * US, 1)]))).ok
    lowered = trace(en=[(0.2 * US, 1)], div=[(0.1 * US, 0b01), (1 * US, 0b00)])
    assert not checks.opened_after_lock(out_of(lowered)).ok


def test_switch_box_reset_needs_the_tile_clock_stopped_low():
    ok = trace(en=[(1 * US, 1), (2 * US, 0)], sw_rst_b=[(0.5 * US, 1), (2.2 * US, 0)],
               tile_rises=[1.5 * US, 1.99 * US], tile_falls=[1.6 * US, 2.0 * US])
    assert checks.stopped_before_switch_reset(out_of(ok), ok, []).ok
    high = trace(en=[(1 * US, 1), (2 * US, 0)], sw_rst_b=[(0.5 * US, 1), (2.2 * US, 0)],
                 tile_rises=[1.5 * US, 1.99 * US], tile_falls=[1.6 * US])
    assert not checks.stopped_before_switch_reset(out_of(high), high, []).ok
    open_en = trace(en=[(1 * US, 1)], sw_rst_b=[(0.5 * US, 1), (2.2 * US, 0)])
    assert not checks.stopped_before_switch_reset(out_of(open_en), open_en, []).ok


def test_switch_box_reset_in_a_reset_pulse_is_allowed():
    fake = trace(en=[(1 * US, 1), (2 * US, 0)], sw_rst_b=[(0.5 * US, 1), (2 * US, 0)], tile_rises=[1.99 * US])
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1), (2 * US, "rst_b", 0), (2.5 * US, "rst_b", 1)]
    assert checks.stopped_before_switch_reset(out_of(fake), fake, stimulus).ok


def test_ring_stops_two_cycles_after_en():
    assert checks.ring_stopped_after_en(out_of(trace(ring_en=[(0.1 * US, 1), (2.05 * US, 0)],
                                                     en=[(1 * US, 1), (2.03 * US, 0)]))).ok is False
    assert checks.ring_stopped_after_en(out_of(trace(ring_en=[(0.1 * US, 1), (2.05 * US, 0)],
                                                     en=[(1 * US, 1), (2.0 * US - 45e-9, 0)]))).ok


# SCENARIO CHECKS

def test_lock_time_against_its_limit():
    out = out_of(trace(locked=[(12 * US, 1)]))
    assert checks.lock_within(out, 1 * US, 20 * US, "cold start").ok
    assert not checks.lock_within(out, 1 * US, 10 * US, "cold start").ok
    assert not checks.lock_within(out_of(trace()), 1 * US, 20 * US, "cold start").ok


def test_tile_frequency_catches_a_factor_of_two():
    edges = [i * 2.5e-9 for i in range(200)]
    fake = trace(tile_rises=edges)
    assert checks.tile_frequency(fake, 0, 1 * US, 400e6, "f").ok
    assert not checks.tile_frequency(fake, 0, 1 * US, 800e6, "f").ok
    assert not checks.tile_frequency(fake, 0, 1 * US, 200e6, "f").ok
    assert not checks.tile_frequency(trace(), 0, 1 * US, 400e6, "f").ok


def test_failure_needs_the_final_status_read():
    failed = trace(cal_fail=[(5 * US, 1)], irq=[(5 * US, 1)], reads=[(9 * US, 0x02, (13 << 3) | 0b110)])
    assert checks.ends_failed(failed, out_of(failed), 1 * US, "fail").ok
    hung = trace(cal_fail=[(5 * US, 1)], irq=[(5 * US, 1)], reads=[(9 * US, 0x02, (12 << 3) | 0b110)])
    assert not checks.ends_failed(hung, out_of(hung), 1 * US, "fail").ok
    unread = trace(cal_fail=[(5 * US, 1)], irq=[(5 * US, 1)])
    assert not checks.ends_failed(unread, out_of(unread), 1 * US, "fail").ok


def test_outputs_unknown_after_the_first_instant_fail():
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1)]
    assert checks.known_outputs(out_of(trace()), stimulus).ok
    late_x = trace(band=[(1 * US, None)])
    assert not checks.known_outputs(out_of(late_x), stimulus).ok
    early_x = out_of(trace(band=[(0.05 * US, None), (0.15 * US, 0)]))
    assert not checks.known_outputs(early_x, stimulus).ok
    power_up = trace()
    power_up.outputs["sel"] = [(0.0, None), (0.0, 0)]
    assert checks.known_outputs(out_of(power_up), stimulus).ok
    power_up.outputs["sel"] = [(0.0, None), (0.05 * US, 0)]
    assert not checks.known_outputs(out_of(power_up), stimulus).ok


def test_reset_clears_the_codes_without_breaking_the_step_rules():
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1), (2 * US, "rst_b", 0), (2.1 * US, "rst_b", 1)]
    fake = trace(n=[(0.0, 8)], en=[(1 * US, 1), (2 * US, 0)], locked=[(0.9 * US, 1), (2 * US, 0)],
                 sel=[(1.2 * US, 0b01), (1.4 * US, 0b11)], div=[(1.5 * US, 0b01), (2.05 * US, 0b00)])
    fake.outputs["sel"].append((2.05 * US, 0b00))
    out = out_of(fake)
    assert checks.control_steps(out, stimulus=stimulus).ok
    assert checks.opened_after_lock(out, stimulus).ok
    assert not checks.control_steps(out).ok
    assert not checks.opened_after_lock(out).ok


def test_resets_include_the_power_up_pulse():
    stimulus = [(0.0, "rst_b", 0), (0.1 * US, "rst_b", 1), (2 * US, "rst_b", 0), (2.1 * US, "rst_b", 1)]
    assert checks.resets(stimulus) == [(0.0, 0.1 * US), (2 * US, 2.1 * US)]
