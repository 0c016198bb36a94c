import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import node_wiring  # noqa: E402

NETLIST = """\
.subckt ring vdd vss o0 o45 o90 o135 o180 o225 o270 o315
Cw0 o0 vss 10e-15
Cw1 o0 o45 2e-15
Cw2 o45 vss 9e-15
Cw3 o90 vss 11e-15
C99 o0 vss 1e-12
X1 o0 o45 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends ring
.subckt other o0 vss
Cw0 o0 vss 5e-15
.ends other
"""


def test_sums_wiring_on_each_node_of_the_ring_alone(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(NETLIST)
    elements, _ = node_wiring.ring_elements(path)
    totals = node_wiring.node_wiring(elements)
    assert totals["o0"] == pytest.approx(12.0)
    assert totals["o45"] == pytest.approx(11.0)
    assert totals["o90"] == pytest.approx(11.0)
    assert totals["o135"] == 0.0


def test_a_node_without_wiring_fails(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(NETLIST)
    with pytest.raises(SystemExit, match="no wiring found on o135"):
        node_wiring.main(path)
