import os
import threading
import time

import pytest

from clockgen import spice

SNAPSHOT = """ time            in              out             time            vdd             vdd#branch      x1.z
 2.99000000e-09  1.80000000e+00  3.24589669e-01  2.99000000e-09  1.80000000e+00 -1.47541033e-04  1.62294835e-01
 3.00000000e-09  1.80000000e+00  3.24589702e-01  3.00000000e-09  1.80000000e+00 -1.47541030e-04  1.62294851e-01
"""


def written(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    return path


# SNAPSHOT

def test_snapshot_keeps_node_voltages_of_the_chosen_row(tmp_path):
    path = written(tmp_path, SNAPSHOT)
    last = spice.read_snapshot(path)
    assert last == pytest.approx({"in": 1.8, "out": 0.324589702, "vdd": 1.8, "x1.z": 0.162294851})
    assert spice.read_snapshot(path, row=0)["x1.z"] == pytest.approx(0.162294835)


def test_snapshot_lines_give_two_points_at_the_ends():
    lines = spice.snapshot(1e-9, 2e-9, "state.txt")
    assert "let lin-tstart = 1.000000000e-09" in lines
    assert "let lin-tstep = 1.000000000e-09" in lines
    assert lines.endswith("wrdata state.txt all\n")


def test_initial_conditions_hold_every_node():
    lines = spice.initial_conditions({"x1.z": 0.25, "out": 1.5})
    assert lines == ".ic v(out)=1.5\n.ic v(x1.z)=0.25\n"


@pytest.mark.parametrize("text", ["", " time  out\n", " time  out\n 1e-9  0.5  0.7\n", " time  out\n 1e-9  high\n",
                                  " time  vdd#branch\n 1e-9  1e-3\n"])
def test_garbled_snapshot_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_snapshot(written(tmp_path, text))


def test_missing_snapshot_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_snapshot(tmp_path / "none.txt")


# HAND-OVER

def test_hand_over_passes_a_small_step_and_fails_a_large_one():
    before = {"a": 1.0, "b": 0.2}
    spice.check_hand_over(before, {"a": 1.002, "b": 0.199, "c": 0.5})
    with pytest.raises(spice.SimulationError, match="b started"):
        spice.check_hand_over(before, {"a": 1.0, "b": 0.21})
    with pytest.raises(spice.SimulationError, match="a started"):
        spice.check_hand_over({"a": 0.21, "b": 1.0}, {"a": 0.2, "b": 1.0})


def test_hand_over_fails_a_dropped_node():
    with pytest.raises(spice.SimulationError, match="did not carry over"):
        spice.check_hand_over({"a": 1.0, "b": 0.2}, {"a": 1.0})


# WORKERS

def test_workers_capped_from_the_environment(monkeypatch):
    monkeypatch.delenv("CLOCKGEN_DECKS", raising=False)
    assert spice.workers(3) == 3
    monkeypatch.setenv("CLOCKGEN_DECKS", "2")
    assert spice.workers(3) == 2
    assert spice.workers(1) == 1
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv("CLOCKGEN_DECKS", bad)
        with pytest.raises(spice.SimulationError):
            spice.workers(3)


# MACHINE SHARE

def test_slots_run_out_and_come_back(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    first, second = spice.take_slot("deck", 2), spice.take_slot("deck", 2)
    assert first is not None and second is not None
    assert spice.take_slot("deck", 2) is None
    first.close()
    assert spice.take_slot("deck", 2) is not None
    second.close()


def test_heavy_decks_are_told_by_their_blocks():
    assert spice.HEAVY.search("xdut vdd 0 ref fb clockgen\n")
    assert spice.HEAVY.search("xsw vdd 0 p0 p90 p180 p270 s0 s1 d0 d1 en r t swbox\n")
    assert spice.HEAVY.search("xdiv vdd 0 clk n0 n1 n2 n3 rst_b fb div\n")
    assert not spice.HEAVY.search("xring vdd 0 vtune b0 b1 b2 en ib o0 o45 o90 o135 o180 o225 o270 o315 ring\n")
    assert not spice.HEAVY.search("* the divider and the swbox\n")


def test_slot_counts_follow_the_machine():
    decks, heavy = spice.slot_counts()
    assert decks == (os.cpu_count() or 1) + 2
    assert 1 <= heavy <= decks


def test_a_slot_is_left_for_the_decks_ahead(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    taken = spice.take_slot("deck", 3)
    assert spice.take_slot("deck", 3, behind=2) is None
    second = spice.take_slot("deck", 3, behind=1)
    assert second is not None
    assert spice.take_slot("deck", 3, behind=1) is None
    third = spice.take_slot("deck", 3)
    assert third is not None
    for handle in (taken, second, third):
        handle.close()


# QUEUE

def test_the_dearer_deck_ranks_first_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    for costs in ((5.0, 1.0), (1.0, 5.0)):
        with spice.ticket("deck", costs[0]) as first, spice.ticket("deck", costs[1]) as second:
            dear, cheap = (first, second) if costs[0] > costs[1] else (second, first)
            assert spice.waiting_ahead(dear, 10) == 0
            assert spice.waiting_ahead(cheap, 10) == 1
        assert not list((tmp_path / "slots" / "queue").iterdir())


def test_equal_costs_queue_by_arrival_and_kinds_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    with spice.ticket("deck", 2.0) as early, spice.ticket("deck", 2.0) as late, spice.ticket("heavy", 9.0) as heavy:
        assert spice.waiting_ahead(early, 10) == 0
        assert spice.waiting_ahead(late, 10) == 1
        assert spice.waiting_ahead(heavy, 10) == 0


def test_a_dead_ticket_is_removed_and_does_not_hold_the_queue(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    queue = tmp_path / "slots" / "queue"
    queue.mkdir(parents=True)
    dead = queue / "deck_9.000000e+09_1_99999_1"
    dead.write_text("")
    (queue / "deck_garbled").write_text("")
    with spice.ticket("deck", 1.0) as mine:
        assert spice.waiting_ahead(mine, 10) == 0
    assert not dead.exists()


def test_the_dearer_waiting_deck_gets_the_free_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice, "POLL", 0.01)
    blocker = spice.take_slot("deck", 1)
    order, started = [], []

    def wait(cost):
        with spice.slot_in_turn("deck", 1, cost):
            order.append(cost)
            time.sleep(0.05)

    for cost in (1.0, 7.0):
        started.append(threading.Thread(target=wait, args=(cost,)))
        started[-1].start()
        while len(list((tmp_path / "slots" / "queue").glob("deck_*"))) < len(started):
            time.sleep(0.01)
    blocker.close()
    for thread in started:
        thread.join(5)
    assert order == [7.0, 1.0]


def test_a_heavy_deck_waits_for_its_heavy_slot_without_a_deck_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SLOTS", tmp_path / "slots")
    monkeypatch.setattr(spice, "POLL", 0.01)
    monkeypatch.setattr(spice, "slot_counts", lambda: (2, 1))
    heavy = spice.take_slot("heavy", 1)
    ran = threading.Event()

    def heavy_deck():
        with spice.machine_share("xdiv vdd 0 clk n0 n1 n2 n3 rst_b fb div\n", cost=1.0):
            ran.set()

    thread = threading.Thread(target=heavy_deck)
    thread.start()
    time.sleep(0.1)
    assert not ran.is_set()
    both = spice.take_slot("deck", 2, behind=1)
    assert both is not None
    both.close()
    heavy.close()
    thread.join(5)
    assert ran.is_set()


# DECK COST

CELLS = """* two devices and a subcircuit of them
.subckt pair a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends pair
.subckt quad a y vdd vss
x1 a m vdd vss pair
x2 m y vdd vss pair
cw m vss 2f
.ends quad
"""


def test_deck_cost_is_simulated_time_times_expanded_transistors(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "models.spice").write_text(".subckt quad a y\nr1 a y 1\n.ends quad\n")
    deck = (f'* test\n.include "{tmp_path / "kit" / "models.spice"}"\n.include "cells.spice"\nvdd vdd 0 1.8\n'
            "x1 in out vdd 0 quad\nx2 out z vdd 0 pair\n+ w=2\nr1 z 0 1k\n.control\ntran 5p 12.5n 0 20p\n.endc\n.end\n")
    assert spice.device_count(deck, tmp_path) == 4 + 2
    assert spice.device_count(deck + "m1 a b c d nmos\n", tmp_path) == 7
    assert spice.deck_cost(deck, tmp_path) == pytest.approx(12.5 * 6)
    assert spice.deck_cost(deck, tmp_path, stop=2e-9) == pytest.approx(2 * 6)
    assert spice.deck_cost(deck.replace("12.5n", "1.25e-07"), tmp_path) == pytest.approx(125 * 6)


def test_spice_numbers_take_their_scale():
    assert spice.spice_number("12.5n") == pytest.approx(12.5e-9)
    assert spice.spice_number("3meg") == pytest.approx(3e6)
    assert spice.spice_number("2.5e-07") == pytest.approx(2.5e-7)
    assert spice.spice_number("4ns") == pytest.approx(4e-9)
    with pytest.raises(spice.SimulationError):
        spice.spice_number("n12")


# BATCH RUN

def test_batch_run_logs_its_cpu_time(tmp_path):
    deck = tmp_path / "divide.sp"
    deck.write_text("* divider\nv1 in 0 1\nr1 in out 1k\nr2 out 0 1k\n.control\nop\nprint v(out)\n.endc\n.end\n")
    code, seconds = spice.ngspice(deck, tmp_path / "divide.log", 1)
    text = (tmp_path / "divide.log").read_text()
    assert code == 0 and "5.0" in text and seconds >= 0
    assert text.rstrip().splitlines()[-1].startswith("deck CPU time ")


def test_batch_run_that_fails_gives_its_exit_code(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 in 0 1\nr1 in nowhere\n.end\n")
    code, _ = spice.ngspice(deck, tmp_path / "broken.log", 1)
    assert code != 0 or "error" in (tmp_path / "broken.log").read_text().lower()
