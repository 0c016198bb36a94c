import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import merge_fingers  # noqa: E402

FINGERS = [
    ".subckt cell a b vdd vss\n",
    "X0 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=2 l=0.5\n",
    "X1 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=4 as=0.1 ps=1 w=2 l=0.5\n",
    "X2 b g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15\n",
    "X3 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=1\n",
    "X4 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4\n",
    "C0 a vss 1.5f\n",
    ".ends cell\n",
]


def devices(lines):
    return [line for line in lines if "fet_" in line]


def test_parallel_fingers_become_one_device():
    out = merge_fingers.merge(FINGERS)
    fets = devices(out)
    assert len(fets) == 3
    first = merge_fingers.parameters(fets[0].split()[6:])
    assert first["w"] == pytest.approx(4)
    assert first["nf"] == pytest.approx(2)
    # X1 runs the other way round, so its drain area counts on X0's source side
    assert first["ad"] == pytest.approx(0.3 + 0.1)
    assert first["as"] == pytest.approx(0.5 + 0.7)


def test_other_length_and_other_lines_stay():
    out = merge_fingers.merge(FINGERS)
    assert any(line.startswith("X3 ") and "l=1" in line for line in out)
    assert "C0 a vss 1.5f" in out
    assert "X4 a b sky130_fd_pr__cap_mim_m3_1 l=4 w=4" in out
    assert out[0] == ".subckt cell a b vdd vss" and out[-1] == ".ends cell"


def test_order_of_fingers_does_not_matter():
    reverse = [FINGERS[0], FINGERS[2], FINGERS[1]] + FINGERS[3:]
    one = merge_fingers.parameters(devices(merge_fingers.merge(FINGERS))[0].split()[6:])
    two = merge_fingers.parameters(devices(merge_fingers.merge(reverse))[0].split()[6:])
    assert one["w"] == two["w"] and one["nf"] == two["nf"]
    assert one["ad"] + one["as"] == pytest.approx(two["ad"] + two["as"])


def test_garbled_parameters_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=two l=0.15\n"])
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1\n"])
