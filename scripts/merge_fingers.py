"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every gate finger as a transistor of its own, so the tuning mirror alone becomes a few hundred
instances and the ring simulates four times slower than its schematic. Fingers that share gate, bulk, length,
model and the same pair of diffusion nets are one device with nf fingers, which is how the schematic writes it.
Capacitors and every other line pass through unchanged.
"""

import re
import sys
from collections import OrderedDict

SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parameters(words):
    values = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unexpected word {word!r} among the parameters")
        name, value = word.split("=", 1)
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {word!r} is not a number") from error
    return values


def merge(lines):
    """Lines of a flat netlist in, lines out with parallel transistor fingers merged."""
    merged = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        is_fet = len(words) >= 6 and words[0][0] in "Xx" and re.search(r"fet_", words[5])
        if not is_fet:
            out.append(line.rstrip("\n"))
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        if "l" not in values or "w" not in values:
            raise NetlistError(f"transistor without w or l: {line.strip()}")
        key = (model, gate, bulk, values["l"], tuple(sorted((drain, source))))
        fingers = values.pop("nf", 1.0)
        if key in merged:
            entry = merged[key]
            if (drain, source) != (entry["nodes"][0], entry["nodes"][2]):
                for first, second in (("ad", "as"), ("pd", "ps")):
                    values[first], values[second] = values.get(second, 0.0), values.get(first, 0.0)
            for name in SUMMED:
                entry["values"][name] = entry["values"].get(name, 0.0) + values.get(name, 0.0)
            entry["nf"] += fingers
        else:
            merged[key] = {"name": words[0], "nodes": (drain, gate, source, bulk), "model": model,
                           "values": values, "nf": fingers}
            out.append(key)

    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        entry = merged[item]
        values = dict(entry["values"])
        text = " ".join(f"{name}={values[name]:.6g}" for name in values)
        result.append(f"{entry['name']} {' '.join(entry['nodes'])} {entry['model']} {text} nf={entry['nf']:g}")
    return result


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice OUT.spice")
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{sys.argv[1]} holds no subcircuit")
    result = merge(lines)
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* {sys.argv[1]} with its parallel fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(result) + "\n")
    before = sum(1 for line in lines if re.search(r"\bsky130_fd_pr__\w*fet_", line))
    after = sum(1 for line in result if re.search(r"\bsky130_fd_pr__\w*fet_", line))
    print(f"{before} transistors merged into {after}")


if __name__ == "__main__":
    main()
