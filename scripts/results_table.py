"""Markdown tables of every row's figure at each corner, from the values that `signoff run` wrote.

Usage: results_table.py RUN_FOLDER [CONFIG]
RUN_FOLDER is build/signoff/clockgen of a finished `signoff run`; its spec/values.csv is read.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")

# Bench and netlist form of each row's figure, for the last column
FORM = {
    "range_low": "tuning, extracted ring, vtune 0.45 to 1.25 V",
    "range_high": "tuning, extracted ring, vtune 0.45 to 1.25 V",
    "band_overlap": "tuning, extracted ring, vtune 0.45 to 1.25 V",
    "quadrature": "quad, extracted ring with mismatch, blocks' input stages as loads",
    "glitch_free": "switch, extracted ring",
    "lock_start": "loop, split form",
    "lock_typical": "loop, split form",
    "lock_every_corner": "loop, split form",
    "static_phase_error": "loop, split form (same driver on ref and fb, behavioural divider; the divider's own fb edge is not included)",
    "model_agreement": "loop, model on its own table against the split form",
    "cycle_count": "cycles, extracted ring",
    "cycle_correction": "cycles, extracted ring",
    "ref_spur": "cycles, extracted ring, locked cycles of the ten (from the pdiv edge phase)",
    "power": "cycles, extracted ring, tile clock into 100 fF",
    "relock": "model, worst of 72 N steps",
    "cold_start": "model",
    "phase_margin": "model, every N and serving band",
    "loop_bandwidth": "model, every N and serving band",
    "jitter": "noise",
    "logic_bench": "logic, model (no corner)",
    "logic_cases": "logic, model (no corner)",
    "reset_known": "reset, Icarus, from time zero",
    "reset_checked": "reset, Icarus",
    "flow_routed": "flow",
    "flow_setup": "flow",
    "flow_hold": "flow",
    "flow_derate": "flow",
    "lock_worst_band": "loop, split form",
    "filter_margin": "cycles, schematic filter and measured Kvco",
    "model_step_agreement": "cycles, model against the ten cycles after the 400 ps step",
    "table_count": "model, its table against the ring at vpre",
    "late_threshold": "pfdlate, schematic",
    "late_flag": "pfdlate, schematic",
    "pump_walk": "pulses, schematic",
    "pump_current_error": "pump, schematic",
    "pump_mismatch": "pump, schematic",
    "quadrature_systematic": "spacing, extracted ring, mismatch off, whole blocks as loads",
    "quadrature_load_cells": "spacing, whole blocks against their input stages",
    "bias_settling": "bias, schematic",
    "preset_spread": "preset, schematic",
    "reset_quiet": "swreset, extracted ring",
    "reset_release": "swreset, extracted ring",
    "sweep_counts": "sweepcount, extracted ring",
    "sweep_count_exact": "sweepcount, extracted ring",
    "reach_targets": "tuning, extracted ring",
    "reach_margin": "tuning, extracted ring",
    "supply_pushing": "tuning, extracted ring",
    "divider_rate": "tuning, schematic divider at 1.2 times the extracted ring's fastest",
    "cold_start_windows": "coldstart, extracted ring's references from a 20 ns supply ramp",
    "ring_start_current": "coldstart, extracted ring's references from a settled bias",
}


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "0" if high == 0 else f"at most {high:g}"


def figure(values, row):
    """The corner's figure: the worst against the limit, or the span where the row has both limits."""
    if not values:
        return ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{min(values):.4g} to {max(values):.4g}" if len(values) > 1 else f"{values[0]:.4g}"
    worst = min(values) if low is not None else max(values)
    met = (low is None or worst >= low) and (high is None or worst <= high)
    return f"{worst:.4g}" if met else f"**{worst:.4g}**"


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
    except (OSError, KeyError, ValueError, IndexError) as error:
        raise SystemExit(f"can't read {path}: {error}")
    return values


def table(rows, values):
    lines = ["| Row | Limit | tt | ss_hot | ff_cold | Bench, form |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        cells = [figure(values.get((name, corner), []), row) for corner in CORNERS]
        if not any(cells):
            cells = ["not measured", "", ""]
        lines.append(f"| {name}{unit} | {limit_text(row)} | {' | '.join(cells)} | {FORM.get(name, '')} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    config = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "signoff" / "clockgen.toml"
    values = read_values(run / "spec" / "values.csv")
    locked = tomllib.loads((config.parent / "clockgen.limits.toml").read_text()).get("spec", [])
    own = tomllib.loads(config.read_text()).get("spec", [])
    print("Rows of the specification:\n")
    print(table(locked, values))
    print("\nRows of the project's own:\n")
    print(table(own, values))


if __name__ == "__main__":
    main()
