import numpy as np

from clockgen import decks, measure, spice

UNIT = 12e-6
VOLTS = tuple(round(0.2 + 0.1 * step, 2) for step in range(15))
WINDOW = (0.45, 1.25)
SWEEP_STEP = 0.01


def nominal(code):
    """Pump current of a code as the controller counts it, (code + 1) x 12 uA."""
    if not 0 <= code <= 7:
        raise measure.MeasureError(f"pump code {code} lies outside 0 to 7")
    return (code + 1) * UNIT


def code_levels(code):
    """The pump0 to pump2 nets for a code, LSB first; the shared code0 to code2 nets when code is None."""
    if code is None:
        return [f"code{bit}" for bit in range(3)]
    return ["hi" if code >> bit & 1 else "lo" for bit in range(3)]


def pump_stage(name, code, up, up_b, dn, dn_b, vcp, hold="lo"):
    """One cp with its own bias and filter, the ring's V-to-I gate on vtune."""
    pump0, pump1, pump2 = code_levels(code)
    return (f"xbias_{name} vdd 0 ib_cp_{name} ib_amp_{name} ib_ring_{name} bias\n"
            f"xring_{name} ib_ring_{name} ib_ring_{name} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            f"xcp_{name} vdd 0 {up} {up_b} {dn} {dn_b} {pump0} {pump1} {pump2} {hold} ib_cp_{name} ib_amp_{name} "
            f"{vcp} vc1_{name} cp\n"
            f"xlf_{name} {vcp} vc1_{name} vtune_{name} 0 lf\n"
            f"cvtune_{name} vtune_{name} 0 30f\n")


def currents_deck(where, codes, low, high, step):
    """One cp steered up and one steered down, vcp forced through a 0 V probe, swept once for each code."""
    text = spice.preamble(where, "pump currents over vcp") + "vdd vdd 0 {vdd}\n"
    text += decks.level_source("hi", "hi", [(0, True)], where.vdd)
    text += decks.level_source("lo", "lo", [(0, False)], where.vdd)

    # Static code bits are changed between sweeps with alter, so the deck is parsed once for all codes.
    for bit in range(3):
        text += f"vcode{bit} code{bit}_src 0 dc 0\nrcode{bit} code{bit}_src code{bit} 1000\n"
    text += f"vsweep vsweep 0 {low:g}\n"
    for direction, (up, up_b, dn, dn_b) in (("up", ("hi", "lo", "lo", "hi")), ("down", ("lo", "hi", "hi", "lo"))):
        text += pump_stage(direction, None, up, up_b, dn, dn_b, f"vcp_{direction}")
        text += f"vm_{direction} vcp_{direction} vsweep 0\n"

    text += ".control\nset wr_singlescale\n"
    for code in codes:
        for bit in range(3):
            text += f"alter vcode{bit} dc = {where.vdd if code >> bit & 1 else 0:g}\n"
        text += f"dc vsweep {low:g} {high:g} {step:g}\nwrdata pump_currents_{code}.txt i(vm_up) i(vm_down)\n"
    return text + ".endc\n.end\n"


def sweep_step(volts):
    """The sweep step: the spacing of the voltages asked for when they lie on one grid, 10 mV otherwise."""
    volts = np.unique(np.round(np.asarray(volts, dtype=float), 6))
    if volts.size > 1:
        spacing = np.diff(volts)
        if np.allclose(spacing, spacing[0], atol=1e-6) and spacing[0] >= SWEEP_STEP - 1e-9:
            return float(spacing[0])
    return SWEEP_STEP


def currents(where, codes=range(8), volts=VOLTS):
    """Up and down currents of the real cp at this corner: current into vcp with up steered on, and out of vcp
    with dn steered on, the other switch off, for each code at each vcp."""
    codes = [int(code) for code in codes]
    volts = np.asarray(volts, dtype=float)
    if not codes or volts.size == 0 or not np.all(np.isfinite(volts)):
        raise measure.MeasureError("the pump table needs at least one code and one finite voltage")
    for code in codes:
        nominal(code)
    step = sweep_step(volts)
    low, high = float(volts.min()), float(volts.max())
    if high - low < step:
        high = low + step
    spice.run(currents_deck(where, codes, low, high, step), where.folder / "pump_currents.sp")

    table = {"volts": [float(v) for v in volts], "up": {}, "down": {}}
    for code in codes:
        sweep, wave = measure.read_table(where.folder / f"pump_currents_{code}.txt", ["up", "down"])
        if sweep.size < 2 or sweep[0] > low + 1e-6 or sweep[-1] < volts.max() - 1e-6:
            raise measure.MeasureError(f"the vcp sweep of code {code} did not cover the voltages asked for")
        table["up"][code] = [float(i) for i in np.interp(volts, sweep, wave["up"])]
        table["down"][code] = [float(i) for i in np.interp(volts, sweep, -wave["down"])]
    return table


def window_errors(table, window=WINDOW):
    """Largest error of the up and down currents against the nominal, and of up against down, in percent, over
    the voltages of the table that lie inside the window."""
    volts = np.asarray(table["volts"], dtype=float)
    inside = (volts >= window[0] - 1e-9) & (volts <= window[1] + 1e-9)
    if not inside.any():
        raise measure.MeasureError("no voltage of the pump table lies inside the window")
    if set(table["up"]) != set(table["down"]):
        raise measure.MeasureError("the up and down tables hold different codes")
    error, mismatch = 0.0, 0.0
    for code in table["up"]:
        up = np.asarray(table["up"][code], dtype=float)
        down = np.asarray(table["down"][code], dtype=float)
        if up.shape != volts.shape or down.shape != volts.shape or not np.all(np.isfinite(up) & np.isfinite(down)):
            raise measure.MeasureError(f"code {code} has no finite current at every voltage")
        target = nominal(code)
        error = max(error, float(np.max(np.abs(np.concatenate([up[inside], down[inside]]) - target))) / target * 100)
        mean = (up[inside] + down[inside]) / 2
        if np.any(mean <= 0):
            raise measure.MeasureError(f"code {code} pumps no current inside the window")
        mismatch = max(mismatch, float(np.max(np.abs(up[inside] - down[inside]) / mean)) * 100)
    return {"error_pct": error, "mismatch_pct": mismatch}


def compliance(volts, current, share=0.9):
    """Lowest and highest vcp between which the current stays above share of its largest value; the span that
    holds the peak when the current dips more than once."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or volts.size < 2 or not np.all(np.isfinite(current)):
        raise measure.MeasureError("compliance needs matching, finite voltage and current arrays")
    if not np.all(np.diff(volts) > 0):
        raise measure.MeasureError("compliance needs voltages in rising order")
    peak = int(np.argmax(current))
    if current[peak] <= 0:
        raise measure.MeasureError("the pump delivers no current at any voltage")
    good = current >= share * current[peak]
    first = peak
    while first > 0 and good[first - 1]:
        first -= 1
    last = peak
    while last < volts.size - 1 and good[last + 1]:
        last += 1
    return float(volts[first]), float(volts[last])
