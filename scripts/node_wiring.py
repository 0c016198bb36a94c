"""Print the wiring capacitance on each ring node of an extracted netlist, and their spread."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import measure  # noqa: E402
from clockgen.loop import ring_elements  # noqa: E402

NODES = ("o0", "o45", "o90", "o135", "o180", "o225", "o270", "o315")


def node_wiring(elements):
    """fF of extracted wiring (Cw elements) with each ring node as a terminal, from the ring's element lines."""
    totals = dict.fromkeys(NODES, 0.0)
    for words in elements:
        if words[0].lower().startswith("cw") and len(words) >= 4:
            for node in set(words[1:3]) & set(NODES):
                totals[node] += float(words[3]) * 1e15
    return totals


def main(path):
    try:
        elements, _ = ring_elements(path)
    except measure.MeasureError as error:
        sys.exit(f"node_wiring: {error}")
    totals = node_wiring(elements)
    if not all(totals.values()):
        missing = ", ".join(node for node, value in totals.items() if not value)
        sys.exit(f"node_wiring: no wiring found on {missing} in {path}")
    low, high = min(totals.values()), max(totals.values())
    print("ring node wiring, fF: " + ", ".join(f"{node} {value:.2f}" for node, value in totals.items()))
    print(f"ring node wiring spread: {low:.2f} to {high:.2f} fF, {(high - low) / low * 100:.1f}% apart")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: node_wiring.py EXTRACTED_NETLIST")
    main(sys.argv[1])
