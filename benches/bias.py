import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import measure, spice  # noqa: E402

OUTPUTS = ("ib_cp", "ib_amp", "ib_ring")
RAMP = 100e-9
STOP = 2e-6


def deck(where):
    """Bias from a supply ramp, each output into the diode PMOS that its consumer holds."""
    # Gear, because trapezoidal steps ring on the current through the 0 V probes.
    text = spice.preamble(where, "bias start-up", method="gear")
    text += f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {where.vdd:g})\n"
    text += "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
    for name in OUTPUTS:
        text += (f"vm_{name} {name}_diode {name} 0\n"
                 f"xd_{name} {name}_diode {name}_diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    probes = " ".join(f"i(vm_{name})" for name in OUTPUTS)
    return text + spice.control(f"tran 1n {STOP:.3e} 0 2n", "bias.txt", f"{probes} i(vdd)")


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, deck(where), "bias", [*OUTPUTS, "supply"])
    worst = 0.0
    for name in OUTPUTS:
        current = wave[name]
        final = np.mean(current[time > STOP - 200e-9])
        settled = measure.settle_time(time, current - final, 0.02 * abs(final))
        if settled is None:
            raise measure.MeasureError(f"{name} never settles within 2%")
        worst = max(worst, settled - RAMP)
        spice.figure(f"{name}_ua", final * 1e6)
    spice.figure("settle_us", max(worst, 0.0) * 1e6)
    spice.figure("power_uw", -np.mean(wave["supply"][time > STOP - 200e-9]) * where.vdd * 1e6)


if __name__ == "__main__":
    main()
