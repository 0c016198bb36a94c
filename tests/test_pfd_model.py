import math
import re
import shutil

import pytest

from clockgen import spice
from model import loopmodel

PERIOD = loopmodel.PERIOD
CASES = spice.ROOT / "tests" / "cases"
NAMES = {"!": "up", '"': "dn", "#": "late", "$": "clear"}

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def params_of(corner="tt"):
    return loopmodel.read_params(CASES / f"model_{corner}.json")


def edge_times(count, start=10e-9):
    return [start + index * PERIOD for index in range(count)]


def run_pfd(folder, params, ref, fb, hold=(), stop=None):
    """The model's PFD and late level alone, driven by ref and fb rising edges (each held high for 4 ns) and hold
    changes [(time, level)]. Returns the changes of up, dn, late and clear as {name: [(time, level)]}."""
    changes = {}
    for name, rises in (("ref", ref), ("fb", fb)):
        for when in rises:
            changes.setdefault(round(when, 15), []).append((name, 1))
            changes.setdefault(round(when + 4e-9, 15), []).append((name, 0))
    for when, level in hold:
        changes.setdefault(round(when, 15), []).append(("c10", level))
    state = {"ref": 0, "fb": 0, "c10": 0}
    lines = []
    for when in sorted({0.0, *changes}):
        for name, level in changes.get(when, []):
            state[name] = level
        lines.append(f"{when:.6e} {state['ref']}s {state['fb']}s {state['c10']}s")
    (folder / "edges.txt").write_text("\n".join(lines) + "\n")
    stop = stop or max([*ref, *fb]) + PERIOD
    deck = folder / "pfd.sp"
    deck.write_text(f"""* model PFD with synthetic edges
aedges [ref fb c10] edges
.model edges d_source(input_file="edges.txt")

{loopmodel.pfd_lines(params)}.control
tran 10p {stop:.6e} 0 20p
eprvcd up dn late clear > pfd.vcd
.endc
.end
""")
    code, _ = spice.ngspice(deck, folder / "pfd.log", 2)
    assert code == 0, (folder / "pfd.log").read_text()[-2000:]
    text = (folder / "pfd.vcd").read_text()
    unit = spice.spice_number(re.search(r"\$timescale\s+(\d+\s*\w+)\s+\$end", text).group(1).replace(" ", ""))
    found = {name: [] for name in NAMES.values()}
    now = 0.0
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("#"):
            now = int(line[1:]) * unit
        elif len(line) == 2 and line[0] in "01" and line[1] in NAMES:
            found[NAMES[line[1]]].append((now, int(line[0])))
    return found


def level_at(changes, when):
    level = 0
    for time_s, value in changes:
        if time_s > when:
            break
        level = value
    return level


def high_spans(changes, stop):
    spans, start = [], None
    for time_s, value in changes:
        if value and start is None:
            start = time_s
        elif not value and start is not None:
            spans.append((start, time_s))
            start = None
    return spans + ([(start, stop)] if start is not None else [])


def both_high(found, stop):
    """Spans in which up and dn are high together."""
    spans = []
    for up_start, up_stop in high_spans(found["up"], stop):
        for dn_start, dn_stop in high_spans(found["dn"], stop):
            start, end = max(up_start, dn_start), min(up_stop, dn_stop)
            if end > start:
                spans.append((start, end))
    return spans


def late_flags(found, ref):
    """late as the controller reads it for each cycle, just before the next rising ref edge."""
    return [level_at(found["late"], edge - 50e-12) for edge in ref[1:]]


# PFD

def test_edge_pair_under_a_rising_hold_leaves_no_flop_set(tmp_path):
    # fb 2.3 ps ahead of ref and hold 200 ps after that ref edge, as in the timeout case that declared a false lock
    params = params_of()
    ref = edge_times(14)
    fb = [edge - (2.3e-12 if index == 5 else 0.0) for index, edge in enumerate(ref) if index <= 5 or index >= 10]
    rise, fall = ref[5] + 200e-12, ref[9] + 200e-12
    found = run_pfd(tmp_path, params, ref, fb, [(rise, 1), (fall, 0)])
    for name in ("up", "dn"):
        assert not [when for when, level in found[name] if level and rise + 1e-9 < when < ref[10]], name
        assert level_at(found[name], fall) == 0, name
    stop = ref[-1] + PERIOD
    spans = both_high(found, stop)
    assert spans and max(end - start for start, end in spans) < params["pfd"]["min_pulse"] + 20e-12
    assert level_at(found["up"], stop - 1e-9) == 0 and level_at(found["dn"], stop - 1e-9) == 0


def test_edge_pair_at_a_hold_release_sets_both_flops_and_clears_them(tmp_path):
    # hold falls just before the pair, so both flops set and the and gate must reset them
    params = params_of()
    ref = edge_times(8)
    fb = [edge - (2.3e-12 if index == 4 else 0.0) for index, edge in enumerate(ref) if index <= 1 or index >= 4]
    rise, fall = ref[1] + 200e-12, ref[4] - 20e-12
    found = run_pfd(tmp_path, params, ref, fb, [(rise, 1), (fall, 0)])
    set_up = [when for when, level in found["up"] if level and ref[4] <= when < ref[5]]
    set_dn = [when for when, level in found["dn"] if level and ref[4] - 10e-12 <= when < ref[5]]
    assert set_up and set_dn
    pulse_end = ref[4] + params["pfd"]["edge_delay"] + params["pfd"]["min_pulse"] + 20e-12
    assert level_at(found["up"], pulse_end) == 0 and level_at(found["dn"], pulse_end) == 0
    assert level_at(found["clear"], pulse_end + 1e-9) == 0


def test_edges_in_lock_give_the_edge_delay_and_the_minimum_pulse(tmp_path):
    params = params_of()
    ref = edge_times(4)
    found = run_pfd(tmp_path, params, ref, ref)
    for name in ("up", "dn"):
        spans = high_spans(found[name], ref[-1] + PERIOD)
        assert len(spans) == len(ref)
        for edge, (start, end) in zip(ref, spans):
            assert start - edge == pytest.approx(params["pfd"]["edge_delay"], abs=3e-12)
            assert end - start == pytest.approx(params["pfd"]["min_pulse"], abs=3e-12)


# LATE LEVEL

@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("sign", [1, -1])
def test_steady_frequency_error_of_two_per_mille_raises_late_in_time(tmp_path, corner, sign):
    # fb slow (+1, a lag) or fast (-1, a lead) by 0.2%, so the error grows 40 ps a cycle from zero
    params = params_of(corner)
    count = 30
    ref = edge_times(count)
    fb = [ref[0] + index * PERIOD * (1 + sign * 0.002) for index in range(count)]
    found = run_pfd(tmp_path, params, ref, fb)
    flags = late_flags(found, ref)
    threshold = params["pfd"]["late_lag" if sign > 0 else "late_lead"]
    expected = math.ceil(threshold / (0.002 * PERIOD))
    first = flags.index(1)
    assert expected - 1 <= first <= expected + 1
    assert all(flags[first:])


def test_a_pulse_that_never_ends_gives_late_every_cycle(tmp_path):
    # fb stops, so up stays high and the ramp never falls below the threshold again
    params = params_of()
    ref = edge_times(12)
    found = run_pfd(tmp_path, params, ref, ref[:3])
    flags = late_flags(found, ref)
    assert flags[:2] == [0, 0]
    assert all(flags[3:])


def test_late_clears_once_the_error_is_gone(tmp_path):
    params = params_of()
    ref = edge_times(10)
    fb = [edge + (2e-9 if 2 <= index <= 4 else 0.0) for index, edge in enumerate(ref)]
    flags = late_flags(run_pfd(tmp_path, params, ref, fb), ref)
    assert flags[:2] == [0, 0] and flags[2:5] == [1, 1, 1] and not any(flags[5:])
