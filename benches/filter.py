import math

import numpy as np

from clockgen import loop, measure, spice

CODES = range(8)


def filter_deck(where, band, vlock):
    """Transimpedance from the pump output to vtune, with the stopped ring as the vtune load. ngspice's pole-zero
    analysis gave hundreds of spurious roots with the ring's devices in the circuit, so the roots are fitted."""
    bits = " ".join("vdd" if high else "0" for high in loop.bits3(band))
    return (spice.preamble(where, "loop filter with its vtune load")
            + "vdd vdd 0 {vdd}\n"
            + f"vbias vcp_dc 0 dc {vlock:.4f}\nrbias vcp_dc vcp 1g\n"
            + "iin 0 vcp dc 0 ac 1\n"
            + "xlf vcp vc1 vtune 0 lf\n"
            + "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
            + "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
            + "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
            + f"xring vdd 0 vtune {bits} 0 ib_ring r0 r45 r90 r135 r180 r225 r270 r315 ring\n"
            + spice.control("ac dec 40 10k 2g", "filter.txt", "real(v(vtune)) imag(v(vtune))"))


def margin(frequency, transimpedance, icp, kvco):
    """Unity-gain frequency and phase margin of the open loop, sampling delay of half a reference period included."""
    s = 2j * math.pi * frequency
    gain = icp * transimpedance * kvco / (s * loop.N) * np.exp(-s * loop.PERIOD / 2)
    magnitude = np.abs(gain)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] + 1 >= magnitude.size:
        raise measure.MeasureError("the open loop never crosses unity gain inside the sweep")
    k = above[-1]
    weight = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    fc = math.exp(math.log(frequency[k]) + weight * (math.log(frequency[k + 1]) - math.log(frequency[k])))
    phase = np.unwrap(np.angle(gain))
    angle = phase[k] + weight * (phase[k + 1] - phase[k])
    return fc, 180 + math.degrees(angle)


def filter_figures(where, band, vlock, kvco):
    """Zero, poles and the margin of every pump code from the filter's AC run at the lock point, in print order.
    The code table only holds codes whose bandwidth lies in 2 to 5 MHz, so those are the ones judged."""
    frequency, columns = spice.simulate(where, filter_deck(where, band, vlock), "filter", ["re", "im"])
    transimpedance = columns["re"] + 1j * columns["im"]
    zero, pole2, pole3 = measure.filter_roots(frequency, transimpedance)
    figures = {"zero_mhz": zero / 1e6, "pole2_mhz": pole2 / 1e6, "pole3_mhz": pole3 / 1e6}
    serving = []
    for code in CODES:
        fc, phase_margin = margin(frequency, transimpedance, (code + 1) * 12e-6, kvco)
        figures[f"fc_code{code}_mhz"] = fc / 1e6
        figures[f"margin_code{code}_deg"] = phase_margin
        if 2e6 <= fc <= 5e6:
            serving.append(phase_margin)
    if not serving:
        raise measure.MeasureError("no pump code puts the bandwidth inside 2 to 5 MHz at this Kvco")
    figures["serving_codes"] = len(serving)
    figures["margin_deg"] = min(serving)
    return figures
