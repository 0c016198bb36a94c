"""Plot of the settling run: control voltage and phase error against time. Writes a PNG."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import loop, measure  # noqa: E402


def main(run, output):
    run = Path(run)
    time, wave = measure.read_table(run / "settle.txt", ["ref", "fb", "vtune", "vcp"])
    half = max(wave["ref"]) / 2
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    form = next((line.split(":", 1)[1].strip() for line in (run / "command.log").read_text().splitlines()
                 if line.startswith("# form:")), "form not recorded")
    release = float((run / "release.txt").read_text()) if (run / "release.txt").exists() else 0.0
    paired, errors = measure.phase_errors(ref_edges[ref_edges > release], fb_edges, loop.PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot(time * 1e6, wave["vtune"], lw=0.8)
    top.set_ylabel("vtune (V)")
    top.set_title(f"Settling run at N = 16, {run.name} ({form.split(',')[0]} form, schematic)", fontsize=10)
    bottom.plot(paired * 1e6, errors * 1e9, ".-", ms=3, lw=0.8)
    bottom.axhline(1, color="gray", lw=0.5, ls="--")
    bottom.axhline(-1, color="gray", lw=0.5, ls="--")
    bottom.set_ylabel("phase error fb - ref (ns)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:3])
