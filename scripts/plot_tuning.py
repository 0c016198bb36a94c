"""Tuning curves of every band from the tuning bench's table. Writes a PNG."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, output, title):
    data = np.loadtxt(table, delimiter=",", skiprows=1, ndmin=2)
    volts = [0.45, 0.85, 1.25]
    figure, axis = plt.subplots(figsize=(6, 4.5))
    for row in data:
        axis.plot(volts, row[1:] / 1e6, "o-", ms=3, label=f"band {int(row[0])}")
    axis.axhspan(400, 800, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
