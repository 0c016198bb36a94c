from dataclasses import dataclass

import numpy as np

from clockgen import measure, spice

BENCH_PARTS = spice.ROOT / "benches" / "bench_parts.spice"
FREF = 50e6

# The ring's start pulls the rail down and kicks td and ib_ring through the wide mirror. The extracted ring runs
# fast until the bias line recovers, within 0.01% only about 150 ns after en, so a sweep's first window opens then.
# Nothing moves before en, so en comes as soon as the operating point is set.
RING_ENABLE = 1e-9
RING_SETTLE = 150e-9


# The bias block with the pump's two inputs as pfet diodes
BIAS = ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
        "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
        "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n")


def level_source(name, node, points, vdd, edge=100e-12, series=1000):
    """A logic input through a real source impedance: (time, high) steps between 0 and vdd."""
    pwl, level = [], None
    for time, high in points:
        value = f"{vdd:g}" if high else "0"
        if level is None:
            pwl.append(f"0 {value}")
        elif value != level:
            pwl += [f"{time:.4e} {level}", f"{time + edge:.4e} {value}"]
        level = value
    return f"v{name} {name}_src 0 pwl({' '.join(pwl)})\nr{name} {name}_src {node} {series}\n"


def clock_source(name, node, period, delay=0.0, edge=100e-12):
    """A square clock from a pulse source, through 100 ohm and two inverters."""
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.4e} {edge:.3e} {edge:.3e} {period / 2 - edge:.4e} {period:.4e})\n"
            f"r{name} {name}_src {name}_in 100\n"
            f"x{name}_drive {name}_in {node} vdd 0 bench_drive\n")


def pulse_train(name, node, rises, width, vdd, edge=100e-12):
    """Pulses of one width at the given rising times, through 100 ohm and two inverters."""
    pwl = ["0 0"]
    for rise in rises:
        pwl += [f"{rise:.5e} 0", f"{rise + edge:.5e} {vdd:g}", f"{rise + width:.5e} {vdd:g}", f"{rise + width + edge:.5e} 0"]
    return (f"v{name} {name}_src 0 pwl({' '.join(pwl)})\n"
            f"r{name} {name}_src {name}_in 100\n"
            f"x{name}_drive {name}_in {node} vdd 0 bench_drive\n")


def running_start(vdd, prefix="o"):
    """ring_en high in the operating point, with the ring's nodes held at one instant of a cycle (o135 about to
    fall, then o0 to rise). Near its balanced point the ring can wait a few ns before it starts, and the operating
    point can fail to converge. The high nodes sit at half the supply, below the rail at every corner."""
    high = f"{0.5 * vdd:.3f}"
    levels = {"0": "0", "45": "0", "90": "0", "135": high, "180": high, "225": high, "270": high, "315": "0"}
    return (level_source("ring_en", "ring_en", [(0, True)], vdd) +
            ".ic " + " ".join(f"v({prefix}{node})={level}" for node, level in levels.items()) + "\n")


def oscillator_chain(vtune, band, prefix="o", loads="stages"):
    """Ring and phase buffer with their loads: the standard input stages that begin swbox and div ("stages"),
    or the divider at N = 8, the switch box at /1 and the tile buffer into 100 fF ("blocks")."""
    b0, b1, b2 = band
    text = (f"x{prefix}ring vdd 0 {vtune} {b0} {b1} {b2} ring_en ib_ring "
            f"{prefix}0 {prefix}45 {prefix}90 {prefix}135 {prefix}180 {prefix}225 {prefix}270 {prefix}315 ring\n"
            f"x{prefix}phbuf vdd 0 {prefix}0 {prefix}45 {prefix}90 {prefix}135 {prefix}180 {prefix}225 {prefix}270 {prefix}315 "
            f"p0 p90 p180 p270 pdiv phbuf\n"
            + BIAS)
    if loads == "stages":
        return text + "".join(f"xload_{phase} {phase} vdd 0 bench_stage\n" for phase in ("p0", "p90", "p180", "p270", "pdiv"))
    return text + (f"x{prefix}div vdd 0 pdiv 0 0 0 0 vdd fb div\n"
                   f"x{prefix}swbox vdd 0 p0 p90 p180 p270 0 0 0 0 vdd vdd tck swbox\n"
                   f"x{prefix}tbuf vdd 0 tck tclk tbuf\n"
                   "cload tclk 0 100f\n"
                   "cfb fb 0 10f\n")


@dataclass
class Sweep:
    """A run of the loaded ring through (band, vtune) settings, one window each."""
    settings: list
    settle: float = 6e-9
    window: float = 14e-9
    start: float = RING_ENABLE + RING_SETTLE
    probes: tuple = ("p0",)
    loads: str = "stages"
    running: bool = False  # the ring runs from the operating point on, not from en

    def times(self, index):
        begin = self.start + index * (self.settle + self.window)
        return begin, begin + self.settle, begin + self.settle + self.window

    def deck(self, where, name):
        end = self.times(len(self.settings) - 1)[2]
        vtune = [f"0 {self.settings[0][1]}"]
        bits = {bit: [] for bit in range(3)}
        for index, (band, volts) in enumerate(self.settings):
            begin = self.times(index)[0]
            if index:
                vtune += [f"{begin:.4e} {self.settings[index - 1][1]}", f"{begin + 100e-12:.4e} {volts}"]
            for bit in range(3):
                bits[bit].append((begin, bool(band >> bit & 1)))
        text = spice.preamble(where, f"oscillator sweep {name}") + f'.include "{BENCH_PARTS}"\n'
        text += "vdd vdd 0 {vdd}\n"
        text += f"vtune tune_src 0 pwl({' '.join(vtune)})\nrtune tune_src vtune 10k\n"
        for bit in range(3):
            text += level_source(f"band{bit}", f"band{bit}", bits[bit], where.vdd)
        if self.running:
            text += running_start(where.vdd)
        else:
            text += level_source("ring_en", "ring_en", [(0, False), (RING_ENABLE, True)], where.vdd)
        text += oscillator_chain("vtune", ("band0", "band1", "band2"), loads=self.loads)
        probes = " ".join(f"v({probe})" for probe in self.probes)
        text += spice.control(f"tran 5p {end:.4e} 0 20p", f"{name}.txt", f"{probes} i(vdd)")
        return text

    def run(self, where, name="sweep"):
        spice.run(self.deck(where, name), where.folder / f"{name}.sp")
        return self.read(where, name)

    def read(self, where, name="sweep"):
        """Frequencies of every setting from the table that the deck wrote, with the table itself."""
        time, wave = measure.read_table(where.folder / f"{name}.txt", [*self.probes, "ivdd"])
        edges = measure.crossings(time, wave["p0"], where.vdd / 2)
        frequencies = []
        for index in range(len(self.settings)):
            _, start, stop = self.times(index)
            frequencies.append(measure.frequency(edges, start, stop))
        return np.array(frequencies), time, wave


# WINDOWS BY BAND
# Each window holds four periods of the slowest frequency its band can reach. The floor is 100 MHz for band 0
# and 1.2 times higher for each band above it. At ss and -40 C, with 50 fF on each node standing in for the drawn
# wiring, every band ran at least 1.3 times its floor at 0.45 V (band 0 at 144 MHz).
SLOWEST_BAND0 = 100e6
BAND_STEP = 1.2
PERIODS = 4


def band_window(band, periods=PERIODS):
    return periods / (SLOWEST_BAND0 * BAND_STEP ** band)


# WINDOWS OF WHOLE PERIODS
# The loop bench's band deck takes whole periods of the four phases from their first rising edge in each window,
# so a window of one period at the band's floor, and never under 4 ns, gives every phase at least one period. At
# tt such windows read the model's table deck within 0.032% of its windows of 1.25 periods and 5.6 ns.
PHASES = ("p0", "p90", "p180", "p270")
WINDOW_PERIODS = 1.0
SHORTEST_WINDOW = 4e-9
# These decks start with the ring running. Band 0 at 0.45 V came within 0.044% (ss_hot), 0.013% (tt) and 0.003%
# (ff_cold) of its settled frequency 100 ns after such a start, as close as 150 ns after en from a held ring.
RUNNING_READ = 100e-9


def period_window(band):
    return max(SHORTEST_WINDOW, band_window(band, WINDOW_PERIODS))


@dataclass
class BandSweep(Sweep):
    """The ring sweep with a window of its own for each setting."""
    windows: tuple = ()

    def times(self, index):
        begin = self.start + sum(self.settle + width for width in self.windows[:index])
        return begin, begin + self.settle, begin + self.settle + self.windows[index]


# LEVEL SWEEPS
# A level sweep sets vtune once for each level and runs its bands there in serpentine order, so that most settings
# follow a band change alone. Runs of the loaded ring with 20 to 110 ns on each setting showed why (extracted ring,
# commits 6658399 and b305c33). A band change at a fixed vtune was settled within 0.1% after 2 to 5 ns at tt, 5 to
# 4 at 1.25 V being the slowest. A vtune step kicks the ring's bias line, and the ring then creeps back to its
# settled frequency: 0.3 to 0.5% low 30 ns after a step of 0.4 V up at tt and within 0.1% after 55 ns, and 0.53%
# low 30 ns after a step of 0.3 V up to vpre at ss_hot, 0.26% at 45 ns. The running start leaves the same creep,
# 0.7% at 30 ns and 0.25% at 45 ns on band 0 at tt, and more on the fast bands. After a step of 0.014 V the ring was
# within 0.15% from 5 ns on.
FIRST_SETTLE = 45e-9
LEVEL_SETTLE = 30e-9
SMALL_STEP = 0.1
SMALL_SETTLE = 15e-9
BAND_SETTLE = 5e-9
# Each window holds whole periods of the four phases from their first rising edge in it, at least one and a
# quarter periods of the slowest frequency the setting can reach. With no reading to go by, the floor is that of
# the extracted ring, 150 MHz for band 0 and 1.2 times higher a band, and the window is at least 5.6 ns, as the
# model's table decks take them. The floor sets the windows of bands 0 to 2, where the ring ran 1.40 to 1.50 times
# above it at ss_hot and 0.45 V, and bands 3 to 7 take 5.6 ns, at least 1.9 periods there.
LEVEL_PHASES = ("p0", "p90", "p180", "p270")
LEVEL_WINDOW_PERIODS = 1.25
SHORTEST_WINDOW = 5.6e-9
EXTRACTED_BAND0 = 150e6


def level_window(band, floor=None):
    """The window of a setting in band, from its floor where a reading gives one."""
    if floor is not None:
        return LEVEL_WINDOW_PERIODS / floor
    return max(SHORTEST_WINDOW, LEVEL_WINDOW_PERIODS / (EXTRACTED_BAND0 * BAND_STEP ** band))


@dataclass
class LevelSweep(BandSweep):
    """The ring sweep with a settle time and a window of its own for each setting, read on the four phases."""
    settles: tuple = ()

    def times(self, index):
        begin = self.start + sum(self.settles[:index]) + sum(self.windows[:index])
        return begin, begin + self.settles[index], begin + self.settles[index] + self.windows[index]

    def read(self, where, name="sweep"):
        time, wave = measure.read_table(where.folder / f"{name}.txt", [*self.probes, "ivdd"])
        edges = [measure.crossings(time, wave[phase], where.vdd / 2) for phase in self.probes]
        frequencies = [measure.whole_periods(edges, *self.times(index)[1:]) for index in range(len(self.settings))]
        return np.array(frequencies), time, wave


def level_sweep(levels, first_settle=FIRST_SETTLE, floors=None):
    """A running ring through [(vtune, bands)] in the order given, the bands of each level in serpentine order from
    the lowest. floors gives the slowest frequency of a (band, vtune) setting where it is known."""
    settings, settles = [], []
    for number, (volts, bands) in enumerate(levels):
        order = sorted(set(bands), reverse=number % 2 == 1)
        for band in order:
            if not settings:
                settle = first_settle
            elif settings[-1][1] == volts:
                settle = BAND_SETTLE
            elif abs(settings[-1][1] - volts) <= SMALL_STEP:
                settle = SMALL_SETTLE
            else:
                settle = LEVEL_SETTLE
            settings.append((band, volts))
            settles.append(settle)
    if not settings:
        raise measure.MeasureError("a level sweep needs one setting or more")
    floors = floors or {}
    windows = tuple(level_window(band, floors.get((band, volts))) for band, volts in settings)
    return LevelSweep(settings, windows=windows, settles=tuple(settles), start=0.0, probes=LEVEL_PHASES, running=True)


# RING SWEEP
# Each band is read at the window ends, at 0.85 V and at vpre, one level at a time, band 0 at 0.45 V first. A reading
# that follows a vtune step up can be up to 0.5% low, so the levels come in an order where that error is on the safe
# side or falls where no row reads: 0.85 V follows the step from 0.45 V, vpre, which the calibration counts use,
# follows 0.85 V after a step of 0.1 V or less, and 1.25 V starts with band 7, whose top a low reading only
# understates. Band 7 at vdd comes last for the fastest rate, and it waits until the ring is within 0.1%,
# because the divider's test rate follows from it.
RING_VOLTS = (0.45, 0.85, "vpre", 1.25)
FASTEST_SETTLE = 55e-9


def ring_levels(vpre, vdd):
    levels = [(vpre if volts == "vpre" else volts, range(8)) for volts in RING_VOLTS]
    return levels + [(vdd, [7])]


def ring_sweep(where, vpre):
    """{"low", "vpre", "centre", "high"} frequencies of each band, and "fastest"."""
    sweep = level_sweep(ring_levels(vpre, where.vdd))
    sweep.settles = sweep.settles[:-1] + (FASTEST_SETTLE,)
    frequencies, _, _ = sweep.run(where, "ring_sweep")
    found = {setting: frequency for setting, frequency in zip(sweep.settings, frequencies)}
    names = ("low", "centre", "vpre", "high")
    bands = [{name: found[(band, vpre if volts == "vpre" else volts)] for name, volts in zip(names, RING_VOLTS)}
             for band in range(8)]
    return {"bands": bands, "fastest": float(found[(7, where.vdd)])}


def pfd_errors_deck(where, title, errors, first, max_step, table, probes, trtol=None):
    """The PFD with ref and fb from pulse trains, fb placed errors[k] after the k-th ref edge, and the pump's
    steering inputs as its load. trtol, when given, sets the solver's truncation error tolerance."""
    period = FREF ** -1
    ref = [first + k * period for k in range(len(errors))]
    fb = [time + error for time, error in zip(ref, errors)]
    text = spice.preamble(where, title) + f'.include "{BENCH_PARTS}"\n'
    text += f".option trtol={trtol:g}\n" if trtol is not None else ""
    text += "vdd vdd 0 {vdd}\n"
    text += pulse_train("ref", "ref", ref, period / 2, where.vdd)
    text += pulse_train("fb", "fb", fb, period / 2, where.vdd)
    text += level_source("clr", "clr", [(0, True), (10e-9, False)], where.vdd, series=100)
    text += "xpfd vdd 0 ref fb clr up up_b dn dn_b late pfd\n"
    text += "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
    text += "xd_ring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    text += "xcp vdd 0 up up_b dn dn_b vdd vdd 0 clr ib_cp ib_amp vcp vc1 cp\n"
    text += "xlf vcp vc1 vtune 0 lf\ncvtune vtune 0 30f\nclate late 0 5f\n"
    stop = first + (len(errors) + 0.2) * period
    return text + spice.control(f"tran 5p {stop:.4e} 0 {max_step}", table, probes)


# PFD LATE DECK
# fb less ref for each comparison. Errors of a locked loop come first, then the sweep with lags and leads
# taking turns, then a long lag and lead, and a last clean comparison so the one before it gets sampled.
PFD_FIRST = 20e-9
PFD_LOCKED = [0.0, 50e-12, -50e-12, 0.2e-9, -0.2e-9]
PFD_SWEEP = [round(0.5e-9 + step * 50e-12, 15) for step in range(15)]
PFD_ERRORS = PFD_LOCKED + [error for size in PFD_SWEEP for error in (size, -size)] + [1.5e-9, -1.5e-9, 0.0]

# late must stay clear up to LATE_CLEAR_MAX and be set from LATE_SET_MIN on, both signs
LATE_CLEAR_MAX = 0.5e-9
LATE_SET_MIN = 1e-9


def late_deck(where):
    return pfd_errors_deck(where, "PFD late flag", PFD_ERRORS, PFD_FIRST, "50p", "late.txt",
                           "v(ref) v(late) v(up) v(dn)")
