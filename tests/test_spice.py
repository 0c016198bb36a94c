import os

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


# SHARED DECKS

DECK = """* divider
.include "{cells}"
v1 in 0 1.8
x1 in out half
.control
op
wrdata {table} v(out)
.endc
.end
"""


def cells(tmp_path, ratio="1k"):
    path = tmp_path / "cells.spice"
    path.write_text(f".subckt half a y\nr1 a y 1k\nr2 y 0 {ratio}\n.ends\n")
    return path


def test_deck_key_follows_the_included_file(tmp_path):
    path = cells(tmp_path)
    deck = DECK.format(cells=path, table="out.txt")
    first = spice.deck_key(deck)
    assert spice.deck_key(deck) == first
    cells(tmp_path, "3k")
    assert spice.deck_key(deck) != first
    assert spice.deck_key(deck.replace("1.8", "1.2")) != spice.deck_key(deck)


def test_deck_key_ignores_comments_in_an_included_file(tmp_path):
    path = cells(tmp_path)
    deck = DECK.format(cells=path, table="out.txt")
    first = spice.deck_key(deck)
    path.write_text("* The cells of bench other\n" + path.read_text())
    assert spice.deck_key(deck) == first
    path.write_text(path.read_text().replace("1k", "2k"))
    assert spice.deck_key(deck) != first


def test_only_a_self_contained_deck_is_shared(tmp_path):
    path = cells(tmp_path)
    assert spice.shareable(DECK.format(cells=path, table="out.txt"))
    assert not spice.shareable(DECK.format(cells=path, table=tmp_path / "out.txt"))
    assert not spice.shareable(DECK.format(cells="cells.spice", table="out.txt"))
    assert not spice.shareable(".model ctrl d_cosim(simulation=\"ctrl.vvp\")\n")


def test_a_shared_deck_runs_once_and_each_folder_gets_its_outputs(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "decks")
    deck = DECK.format(cells=cells(tmp_path), table="out.txt")
    for bench in ("one", "two"):
        (tmp_path / bench).mkdir()
        spice.run(deck, tmp_path / bench / "half.sp")
        assert (tmp_path / bench / "out.txt").read_text().split()[-1].startswith("9.0000")
    assert len([entry for entry in (tmp_path / "decks").iterdir() if entry.is_dir()]) == 1


def test_a_failed_shared_deck_fails_every_bench_that_asks(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path / "decks")
    deck = DECK.format(cells=cells(tmp_path), table="out.txt").replace("x1 in out half", "x1 in out missing")
    for bench in ("one", "two"):
        (tmp_path / bench).mkdir()
        with pytest.raises(spice.SimulationError):
            spice.run(deck, tmp_path / bench / "half.sp")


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
