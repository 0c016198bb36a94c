"""CPU-minutes of every bench at each corner, summed from the `deck CPU time` line that ends each deck's log.

Usage: bench_cpu.py SIGNOFF_FOLDER
SIGNOFF_FOLDER is build/signoff of a finished `signoff run`. Only ngspice decks write the line, so the Python
drivers, Icarus and Verilator runs are not counted.
"""
import re
import sys
from pathlib import Path

CPU = re.compile(r"^deck CPU time ([0-9.]+) s$", re.M)
CORNERS = ("tt", "ss_hot", "ff_cold")


def collect(folder):
    """{(configuration and run, bench): {corner: seconds}} over every deck log under folder."""
    totals = {}
    for log in folder.rglob("*.log"):
        found = CPU.findall(log.read_text(errors="replace"))
        if not found:
            continue
        parts = log.relative_to(folder).parts
        if "spec" not in parts:
            continue
        at = parts.index("spec")
        run = "/".join(parts[:at])
        bench, corner = parts[at + 1], parts[at + 2]
        corner = next((name for name in CORNERS if corner.startswith(name)), corner)
        key = (run, bench)
        totals.setdefault(key, {})
        totals[key][corner] = totals[key].get(corner, 0.0) + sum(float(value) for value in found)
    return totals


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[1])
    totals = collect(folder)
    if not totals:
        raise SystemExit(f"no deck CPU lines under {folder}")
    print("| Run | Bench | tt | ss_hot | ff_cold | Sum |")
    print("|---|---|---|---|---|---|")
    whole = 0.0
    for (run, bench), corners in sorted(totals.items()):
        cells = [f"{corners[name] / 60:.1f}" if name in corners else "" for name in CORNERS]
        total = sum(corners.values()) / 60
        whole += total
        print(f"| {run} | {bench} | {' | '.join(cells)} | {total:.1f} |")
    print(f"| all | | | | | {whole:.1f} |")


if __name__ == "__main__":
    main()
