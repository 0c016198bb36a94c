import math

import numpy as np

from clockgen import decks, measure, spice

FREF = decks.FREF
PERIOD = 1 / FREF
N = 16
FORMS = {
    "behavioural": "behavioural pfd, pump, oscillator and divider around the transistor filter",
    "pfd": "transistor pfd and filter, behavioural pump, oscillator and divider",
    "pump": "transistor bias, pump and filter, behavioural pfd, oscillator and divider",
    "split": "behavioural oscillator and divider fitted at this corner, around the transistor bias, pfd, pump and filter",
    "full": "every block on transistors",
}
TRANSISTOR_BLOCKS = {"behavioural": (), "pfd": ("pfd",), "pump": ("cp",), "split": ("pfd", "cp")}

BEHAVIOURAL_PFD = """
* BEHAVIOURAL PFD
.model loop_adc adc_bridge(in_low={lo:g} in_high={hi:g} rise_delay=1p fall_delay=1p)
.model loop_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={half:g} t_rise=30p t_fall=30p)
.model loop_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=20p fall_delay=20p)
.model loop_and d_and(rise_delay=190p fall_delay=20p)
.model loop_or d_or(rise_delay=20p fall_delay=20p)
.model loop_inv d_inverter(rise_delay=1p fall_delay=1p)
.model loop_one d_pullup
abref [ref] [ref_d] loop_adc
abfb [fb] [fb_d] loop_adc
abhold [hold] [hold_d] loop_adc
aone one loop_one
aup one ref_d null clear up_d null loop_ff
adn one fb_d null clear dn_d null loop_ff
aboth [up_d dn_d] both loop_and
aclear [both hold_d] clear loop_or
aupb up_d upb_d loop_inv
adnb dn_d dnb_d loop_inv
adac [up_d upb_d dn_d dnb_d] [up up_b dn dn_b] loop_dac
"""

BEHAVIOURAL_PUMP = """
* BEHAVIOURAL PUMP
.model loop_switch sw(vt={half:g} vh=0.05 ron=1k roff=1e12)
bpump 0 vcp i={icp:g}*(v(up)-v(dn))/{vdd:g}
vpre pre 0 0.85
shold1 vcp pre hold 0 loop_switch
shold2 vc1 pre hold 0 loop_switch
cpump_load_up up 0 5f
cpump_load_dn dn 0 5f
"""

BEHAVIOURAL_OSC = """
* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The phase integrator holds only the excess phase, so its value stays small and reltol keeps it exact.
* It is held at zero while hold resets the divider, so the first fb edge after the release is where offset puts it.
bphase 0 excess i={{(1-v(hold)/{vdd:g})*({a0:.6e}+{a1:.6e}*min(max(v(vtune),0),{vdd:g})+{a2:.6e}*pow(min(max(v(vtune),0),{vdd:g}),2)-{f0:.6e})*1e-9}}
cphase excess 0 1e-9
bdiv fb_raw 0 v={{{half:g}*(1+tanh(40*sin(2*pi*({fref:.6e}*time+v(excess)/{n}-{offset:.6f}))))}}
xfb_drive fb_raw fb vdd 0 bench_drive
.ic v(excess)=0
"""


R1, C1, C2 = 20e3, 12e-12, 0.35e-12
TARGET_FC = 3.2e6


def bandwidth(code, kvco, n=N):
    """Open-loop unity-gain frequency of the plan's loop equation."""
    return (code + 1) * 12e-6 * R1 * kvco / (2 * math.pi * n) * C1 / (C1 + C2)


def pump_code(kvco, n=N):
    """The pump code whose bandwidth lies nearest the middle of 2 to 5 MHz, as the code table stores it."""
    return min(range(8), key=lambda code: abs(math.log(bandwidth(code, kvco, n) / TARGET_FC)))


def bits3(code):
    """LSB first."""
    return [bool(code >> bit & 1) for bit in range(3)]


def fit_oscillator(where, band):
    """f(vtune) of one band at this corner from five points of the loaded ring, and the divider's delay."""
    volts = [0.45, 0.65, 0.85, 1.05, 1.25]
    frequencies, time, wave = decks.Sweep([(band, v) for v in volts]).run(where, f"fit_band{band}")
    coefficients = np.polyfit(volts, frequencies, 2)
    kvco = np.polyval(np.polyder(coefficients), volts[2])
    return coefficients[::-1], kvco, dict(zip(volts, frequencies))


def choose_band(where, target):
    """The band whose frequency at 0.85 V lies nearest the target by ratio, as calibration chooses."""
    frequencies, _, _ = decks.Sweep([(band, 0.85) for band in range(8)]).run(where, "bands")
    band = int(np.argmin(np.abs(np.log(frequencies / target))))
    return band, frequencies


def top_level(vdd, band, code, div_release, ring_start=1e-9):
    """The clock generator at N = 16 and /1, its codes fixed, tile clock into 100 fF; ref and hold come from the deck."""
    names = ["n0", "n1", "n2", "n3", "band0", "band1", "band2", "pump0", "pump1", "pump2"]
    levels = [False, False, False, True] + bits3(band) + bits3(code)
    text = "".join(decks.level_source(name, f"b{name}", [(0, high)], vdd) for name, high in zip(names, levels))
    text += decks.level_source("ring_en", "ring_en", [(0, False), (ring_start, True)], vdd)
    text += decks.level_source("div_rst_b", "div_rst_b", [(0, False), (div_release, True)], vdd)
    return text + ("xdut vdd 0 ref div_rst_b bn0 bn1 bn2 bn3 bband0 bband1 bband2 bpump0 bpump1 bpump2 hold ring_en "
                   "0 0 0 0 vdd vdd fb late tclk clockgen\ncload tclk 0 100f\n")


def settling_deck(where, form, band, code, fit, start_error, release, stop):
    """One settling run at N = 16 from the preset filter and codes, hold released at `release`."""
    vdd = where.vdd
    text = spice.preamble(where, f"settling run, {form} form") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("ref", "ref", PERIOD, delay=PERIOD / 4)
    text += decks.level_source("hold", "hold", [(0, True), (release, False)], vdd, series=100)
    first_ref = PERIOD / 4 + math.ceil((release - PERIOD / 4) / PERIOD) * PERIOD
    if form == "full":
        fvco = np.polyval(fit[::-1], 0.85)
        # The divider's first edge comes N ring cycles after its release, so the release sets the starting error.
        text += top_level(vdd, band, code, first_ref + start_error - N / fvco)
        probes = "v(ref) v(fb) v(xdut.vtune) v(xdut.vcp)"
    else:
        text += "xlf vcp vc1 vtune 0 lf\n"
        values = dict(lo=0.45 * vdd, hi=0.55 * vdd, vdd=vdd, half=vdd / 2, icp=(code + 1) * 12e-6)
        transistors = TRANSISTOR_BLOCKS[form]
        text += ("xpfd vdd 0 ref fb hold up up_b dn dn_b late pfd\n" if "pfd" in transistors
                 else BEHAVIOURAL_PFD.format(**values))
        if "cp" in transistors:
            for bit, high in enumerate(bits3(code)):
                text += decks.level_source(f"pump{bit}", f"pump{bit}", [(0, high)], vdd)
            text += ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
                     "xcp vdd 0 up up_b dn dn_b pump0 pump1 pump2 hold ib_cp ib_amp vcp vc1 cp\n")
            # The stopped ring stands in as the real load on vtune.
            text += (f"xring_load vdd 0 vtune {' '.join('vdd' if b else '0' for b in bits3(band))} 0 ib_ring "
                     "r0 r45 r90 r135 r180 r225 r270 r315 ring\n")
        else:
            text += BEHAVIOURAL_PUMP.format(**values) + "cvtune_gate vtune 0 30f\n"
        # Offset so that the first fb edge after the release lags the first ref edge by start_error.
        offset = (first_ref + start_error) * FREF % 1.0
        text += BEHAVIOURAL_OSC.format(a0=fit[0], a1=fit[1], a2=fit[2], vdd=vdd, f0=N * FREF, half=vdd / 2, fref=FREF,
                                       n=N, offset=offset)
        text += "cfb fb 0 10f\n"
        probes = "v(ref) v(fb) v(vtune) v(vcp)"
    text += spice.control(f"tran 10p {stop:.4e} 0 100p", "settle.txt", probes)
    return text


def settle(where, form, band, code, fit, start_error=3.6e-9, release=90e-9 + 12e-9, cycles=150):
    """Run the settling deck and measure the phase error at the PFD's inputs."""
    stop = release + cycles * PERIOD
    text = settling_deck(where, form, band, code, fit, start_error, release, stop)
    time, wave = spice.simulate(where, text, "settle", ["ref", "fb", "vtune", "vcp"])
    (where.folder / "release.txt").write_text(f"{release:.6e}\n")
    half = where.vdd / 2
    ref_edges = measure.crossings(time, wave["ref"], half)
    fb_edges = measure.crossings(time, wave["fb"], half)
    ref_edges = ref_edges[ref_edges > release]
    paired, errors = measure.phase_errors(ref_edges, fb_edges, PERIOD)
    return time, wave, paired, errors


def lock_voltage(fit, target):
    """The control voltage at which the fitted band runs at target, inside the window."""
    roots = np.roots(np.r_[fit[::-1][:-1], fit[0] - target])
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0.3 <= root.real <= 1.5]
    if not inside:
        raise measure.MeasureError(f"the chosen band can't reach {target / 1e6:.0f} MHz inside the window")
    return min(inside, key=lambda volts: abs(volts - 0.85))


def refine_lock_voltage(where, band, vlock, target, step=0.02):
    """A second, longer-settled measurement on either side of the fitted voltage, interpolated to the target.
    The quadratic fit alone was 1 to 2% off near the top of the window at ss_hot."""
    sweep = decks.Sweep([(band, vlock - step), (band, vlock + step)], settle=20e-9)
    frequencies, _, _ = sweep.run(where, "refine")
    slope = (frequencies[1] - frequencies[0]) / (2 * step)
    if slope <= 0:
        raise measure.MeasureError("the ring does not speed up with vtune near the lock voltage")
    return vlock - step + (target - frequencies[0]) / slope, slope


def cycles_deck(where, band, code, vlock, start_error, cycles):
    """The whole transistor loop started in lock at N = 16, fb placed about start_error after ref. The first ref
    edge comes 60 ns after the ring is enabled, because the ring runs up to 4% fast for its first 40 ns."""
    vdd = where.vdd
    first_ref = 60e-9
    text = spice.preamble(where, "ten cycles in lock") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("ref", "ref", PERIOD, delay=first_ref - 50e-12)
    # hold is high only for the operating point, which clears the PFD, and falls in the first 100 ps so that
    # the preset filter is not pulled towards vpre.
    text += decks.level_source("hold", "hold", [(0, True), (1e-12, False)], vdd, series=100)
    text += top_level(vdd, band, code, first_ref + start_error - N / (N * FREF), ring_start=0.5e-9)
    text += f".ic v(xdut.vc1)={vlock:.4f} v(xdut.vcp)={vlock:.4f} v(xdut.vtune)={vlock:.4f}\n"
    stop = first_ref + (cycles + 0.5) * PERIOD
    text += spice.control(f"tran 5p {stop:.4e} 0 20p", "cycles.txt",
                          "v(ref) v(fb) v(xdut.pdiv) v(xdut.vtune) i(vdd) v(tclk)")
    return text, first_ref, stop


def settling_bench(where, form="split"):
    """Band choice, fit and the settling run of the loop bench, its figures printed."""
    band, frequencies = choose_band(where, N * FREF)
    fit, kvco, points = fit_oscillator(where, band)
    print(f"# form: {form}, {FORMS[form]}")
    print(f"# band {band} chosen, f(0.85 V) by band: " + ", ".join(f"{f / 1e6:.0f}" for f in frequencies) + " MHz")
    spice.figure("band", band)
    spice.figure("kvco_mhz_per_v", kvco / 1e6)
    code = pump_code(kvco)
    spice.figure("pump_code", code)

    start_error, release = 3.6e-9, 90e-9 + 12e-9
    time, wave, paired, errors = settle(where, form, band, code, fit, start_error, release)
    figures = measure.lock_figures(paired, errors)
    settled = measure.settle_time(paired, errors, 100e-12)
    spice.figure("start_error_ps", figures["start"] * 1e12)
    spice.figure("lock_error_ps", figures["lock"] * 1e12)
    spice.figure("static_error_ps", figures["static"] * 1e12)
    if settled is not None:
        spice.figure("settle_us", (settled - paired[0]) * 1e6)
    if settled is None or settled > paired[-20]:
        print("# the run ended before the phase error stayed within 100 ps for 20 cycles")
    return {"band": band, "code": code, "fit": fit, "kvco": kvco, "start_error": start_error, "release": release,
            "paired": paired, "errors": errors, "time": time, "wave": wave}
