"""Print the wiring capacitance on each ring node of an extracted netlist, and their spread."""

import sys
from pathlib import Path

NODES = ("o0", "o45", "o90", "o135", "o180", "o225", "o270", "o315")


def node_wiring(lines):
    """fF of extracted wiring (Cw elements) with each ring node as a terminal."""
    totals = dict.fromkeys(NODES, 0.0)
    inside = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ring"
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("cw") and len(words) >= 4:
            for node in set(words[1:3]) & set(NODES):
                totals[node] += float(words[3]) * 1e15
    return totals


def main(path):
    totals = node_wiring(Path(path).read_text().splitlines())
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
