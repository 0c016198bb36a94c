import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, spice  # noqa: E402

HOLD = 80e-9
STARTS = {"low": 0.3, "high": 1.5}


def deck(where):
    """Two pumps with their filters, C1 started at either end, under 80 ns of hold from t = 0."""
    text = spice.preamble(where, "filter preset under hold") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.level_source("hold", "hold", [(0, True), (HOLD, False)], where.vdd, series=100)
    text += decks.level_source("low", "low", [(0, False)], where.vdd)
    ics = []
    for name, volts in STARTS.items():
        text += (f"xbias_{name} vdd 0 ib_cp_{name} ib_amp_{name} ib_ring_{name} bias\n"
                 f"xd_{name} ib_ring_{name} ib_ring_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
                 f"xcp_{name} vdd 0 low vdd low vdd vdd vdd vdd hold ib_cp_{name} ib_amp_{name} vcp_{name} vc1_{name} cp\n"
                 f"xlf_{name} vcp_{name} vc1_{name} vtune_{name} 0 lf\n"
                 f"cvtune_{name} vtune_{name} 0 30f\n")
        ics += [f"v(vc1_{name})={volts}", f"v(vcp_{name})={volts}", f"v(vtune_{name})={volts}"]
    text += ".ic " + " ".join(ics) + "\n"
    return text + spice.control(f"tran 0.1n {HOLD:.3e} 0 0.5n", "preset.txt",
                                "v(vc1_low) v(vc1_high) v(vcp_low) v(vcp_high)")


def main():
    where = spice.corner()
    time, wave = spice.simulate(where, deck(where), "preset", ["vc1_low", "vc1_high", "vcp_low", "vcp_high"])
    end = {name: values[-1] for name, values in wave.items()}
    spice.figure("vc1_from_low_v", end["vc1_low"])
    spice.figure("vc1_from_high_v", end["vc1_high"])
    spice.figure("preset_spread_mv", abs(end["vc1_high"] - end["vc1_low"]) * 1e3)
    spice.figure("vcp_spread_mv", abs(end["vcp_high"] - end["vcp_low"]) * 1e3)


if __name__ == "__main__":
    main()
