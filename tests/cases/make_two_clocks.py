"""Writes two_clocks.txt: ref and fb at 50 MHz in ngspice's wrdata layout, fb 300 ps late, 200 ps edges."""
from pathlib import Path

import numpy as np

time = np.arange(0, 100e-9, 50e-12)


def clock(delay):
    phase = ((time - delay) * 50e6) % 1.0
    edge = 200e-12 * 50e6
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - 0.5) / edge, 0, 1)
    return 1.8 * (rising - falling)


table = np.column_stack([time, clock(5e-9), clock(5.3e-9)])
np.savetxt(Path(__file__).with_name("two_clocks.txt"), table, fmt="%.6e")
