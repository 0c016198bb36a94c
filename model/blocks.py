import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from clockgen import decks, loop, measure, pump, spice

PERIOD = decks.FREF ** -1
BANDS = range(8)
CODES = range(8)
WORKERS = 3

# Control voltages of the oscillator table that the ten-cycle bench's model reads. The last point is the supply
# itself, where the V-to-I saturates.
TABLE_VOLTS = (0.3, 0.45, 0.65, 0.85, 1.05, 1.25)
# The model's own table spans the control window, and the model holds it flat outside. Neither its relock runs nor
# the open loop of any pair it judges leave the window (note "Model and loop benches: table inside the control
# window and a tighter solver tolerance").
WINDOW_VOLTS = (0.45, 0.65, 0.85, 1.05, 1.25)
# The table deck sets vtune once for each level and runs every band there, in serpentine order, so that most
# settings follow a band change alone. After a vtune step of 0.15 to 0.2 V the ring's period overshoots by 3 to
# 11%, undershoots by up to 0.6% near 10 ns and comes within 0.2% only after 25 ns (tt, bands 3 and 4, 40 ns
# after each change). A band change that turns bit 0 off (5 to 4, 3 to 2) keeps the old frequency for about
# 3 ns and is settled about 4.2 ns after the change, the others within 2 ns.
LEVEL_SETTLE = 25e-9
BAND_SETTLE = 5e-9
# Each window holds whole periods of the four phases from their first rising edge in it, at least one and a
# quarter periods of the slowest frequency the band can reach, and never less than 5.6 ns. Windows of one period
# and 4 ns read band 7 at ss_hot 0.02% lower at 0.65 and 0.85 V, because each band then came sooner after its
# level step, and that moved the controller's count of band 7 at vpre from 89 to 88 in the relock runs, so no band
# served N = 16 (note "Model and loop benches: table inside the control window and a tighter solver tolerance").
WINDOW_PERIODS = 1.25
SHORTEST_WINDOW = 5.6e-9

# PFD BENCH
# Three comparisons in lock for the edge delays, then the pfdlate bench's lags and leads from its largest error
# that must leave late clear to its smallest that must set it, so that the model's late threshold lies on the grid
# that bench judges. A grid that started at 0.6 ns read 300 ps at ff_cold, where 0.6 ns already sets late.
# The solver's step follows the truncation error at a tolerance of 1, up to 200 ps between the edges. At tt that
# read the edge delay, minimum pulse and late delay within 0.1 ps of a run at a 5 ps step, where a fixed 20 ps step
# read them 2 to 4 ps long, and it took 36% of that run's time.
PFD_MAX_STEP = "200p"
PFD_TRTOL = 1
PFD_SIZES = [size for size in decks.PFD_SWEEP
             if decks.LATE_CLEAR_MAX <= size <= decks.LATE_SET_MIN * (1 + 1e-9)]
PFD_ERRORS = [0.0, 0.0, 0.0] + [error for size in PFD_SIZES for error in (size, -size)] + [0.0]
PFD_STEP = decks.PFD_SWEEP[1] - decks.PFD_SWEEP[0]
PFD_FIRST = decks.PFD_FIRST

FILTER_TOP = 300e6

# Six clock cycles in reset, as the divider bench gives, then the release 0.55 ns after a clock edge. The first
# and second fb edges came 716.996 ps after their clock edges at tt, so the deck stops after the first.
DIV_CLOCK = 1.25e-9
DIV_RELEASE = 1e-9 + 6 * DIV_CLOCK + 0.55e-9
DIV_STOP = DIV_RELEASE + 18.5 * DIV_CLOCK


def run_name(where):
    """The run that made a set of parameters: bench, corner and commit."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    bench = "loop" if "loop" in sys.argv else "model"
    fit_only = " --at table_only=1" if float(os.environ.get("SIGNOFF_TABLE_ONLY", "0")) else ""
    fit_only += " --at params_only=1" if float(os.environ.get("SIGNOFF_PARAMS_ONLY", "0")) else ""
    fit_only += " --at preset_only=1" if float(os.environ.get("SIGNOFF_PRESET_ONLY", "0")) else ""
    return (f"signoff sim signoff/clockgen.toml {bench} --corner {where.name} --at temp={where.temp:g} "
            f"--at vdd={where.vdd:g}{fit_only}, commit {commit}")


def models_lines(where):
    """The corner's header, with the kit's root left as $PDK_ROOT so that the parameters travel."""
    root = os.environ.get("PDK_ROOT", "")
    lines = where.header.read_text().splitlines()
    return [line.replace(root, "$PDK_ROOT") if root else line for line in lines]


# OSCILLATOR TABLE

def table_volts(where):
    return [*TABLE_VOLTS, where.vdd]


def table_window(band):
    return max(SHORTEST_WINDOW, decks.band_window(band, WINDOW_PERIODS))


class TableSweep(decks.BandSweep):
    """The loaded ring through settings that each have a settle time and a window of their own, from a running
    start. roles names each setting: a point of the table at volts, or a count at vpre."""

    def __init__(self, settings, settles, roles, volts=WINDOW_VOLTS):
        super().__init__(settings, windows=tuple(table_window(band) for band, _ in settings),
                         start=decks.RUNNING_READ, probes=decks.PHASES, running=True)
        self.settles, self.roles, self.volts = tuple(settles), tuple(roles), [float(level) for level in volts]
        if not len(self.settles) == len(self.roles) == len(settings):
            raise measure.MeasureError("every setting of the table deck needs a settle time and a role")

    def times(self, index):
        begin = self.start + sum(self.settles[:index]) + sum(self.windows[:index])
        return begin, begin + self.settles[index], begin + self.settles[index] + self.windows[index]

    def deck(self, where, name):
        text = super().deck(where, name)
        kept = "save " + " ".join(f"v({probe})" for probe in self.probes) + " i(vdd)\n"
        return text.replace(".control\ntran ", ".control\n" + kept + "tran ", 1)

    def run(self, where, name="table"):
        time, wave = spice.simulate(where, self.deck(where, name), name, [*self.probes, "ivdd"])
        edges = [measure.crossings(time, wave[phase], where.vdd / 2) for phase in self.probes]
        frequencies = [measure.whole_periods(edges, *self.times(index)[1:]) for index in range(len(self.settings))]
        return np.array(frequencies), time, wave


def table_sweep(where, bands, vpre=None):
    """Every band of bands at every voltage of the model's table, and at vpre when it is given, one vtune level at
    a time from the lowest. The first level is set from the start, so its first setting needs no settle time.
    The first band after a level step reads up to 0.3% off (band 7 at 1.25 V, tt), so the bands run down at the
    first level, which puts every level of the table's earlier decks that started at 0.3 V in its old order."""
    levels = [(volts, "table") for volts in WINDOW_VOLTS]
    if vpre is not None:
        levels.append((vpre, "vpre"))
    levels.sort(key=lambda level: level[0])
    bands = sorted(dict.fromkeys(bands))
    settings, settles, roles = [], [], []
    for number, (volts, role) in enumerate(levels):
        for position, band in enumerate(bands[::-1] if number % 2 == 0 else bands):
            settings.append((band, volts))
            roles.append(role)
            settles.append(0.0 if not settings[:-1] else LEVEL_SETTLE if position == 0 else BAND_SETTLE)
    return TableSweep(settings, settles, roles)


def oscillator_table(where, sweep, frequencies):
    """{"volts", "table"} of the model and each band's frequency at vpre where the sweep holds it."""
    volts = sweep.volts
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (len(sweep.settings),):
        raise measure.MeasureError(f"{frequencies.size} frequencies for {len(sweep.settings)} settings of the table")
    bands = sorted({band for band, _ in sweep.settings})
    table = {band: [None] * len(volts) for band in bands}
    at_vpre = {}
    for (band, level), role, value in zip(sweep.settings, sweep.roles, frequencies):
        if role == "vpre":
            at_vpre[band] = float(value)
            continue
        point = int(np.argmin(np.abs(np.asarray(volts) - level)))
        if not math.isclose(volts[point], level) or table[band][point] is not None:
            raise measure.MeasureError(f"band {band} at {level} V is not one new point of the table")
        table[band][point] = float(value)
    for band, row in table.items():
        if None in row:
            raise measure.MeasureError(f"band {band} lacks a point of the table")
        if np.any(np.diff(row) <= 0):
            raise measure.MeasureError(f"band {band} does not speed up with vtune: {np.asarray(row) / 1e6}")
    return {"volts": volts, "table": [table[band] for band in bands]}, [at_vpre[band] for band in sorted(at_vpre)]


# PUMP CURVES AND PRESET LEVEL

def pump_curves(where):
    """Up and down currents of every code from 0 V to vdd, from the pump's own DC deck."""
    volts = np.round(np.arange(0.0, where.vdd + 1e-9, 0.05), 3)
    table = pump.currents(where, codes=CODES, volts=volts)
    # The model takes the currents as measured, so a pump far from its nominal currents shows up in the loop's
    # figures rather than stopping the fit.
    middle = int(np.argmin(np.abs(volts - 0.85)))
    for code in CODES:
        expected = (code + 1) * 12e-6
        for side in ("up", "down"):
            value = table[side][code][middle]
            if not 0.5 * expected < value < 1.5 * expected:
                print(f"# pump code {code} {side} gives {value * 1e6:.1f} uA at 0.85 V against "
                      f"{expected * 1e6:.0f} uA nominal")
    return table


def preset_deck(where):
    """One pump in hold on its own filter: vcp settles at vpre."""
    text = spice.preamble(where, "preset level")
    text += "vdd vdd 0 {vdd}\nrhigh high vdd 1k\nrlow low 0 1k\n"
    text += ("xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
             "xd_ring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xcp vdd 0 low high low high high low low high ib_cp ib_amp vcp vc1 cp\n"
             "xlf vcp vc1 vtune 0 lf\ncvtune vtune 0 30f\n")
    return text + spice.control("tran 1n 20n", "preset.txt", "v(vcp)")


def measure_preset(where):
    """The preset level alone, for the drift ends."""
    spice.run(preset_deck(where), where.folder / "preset.sp")
    return {"run": run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
            "vpre": read_preset(where)}


def read_preset(where):
    _, wave = measure.read_table(where.folder / "preset.txt", ["vcp"])
    vpre = float(wave["vcp"][-1])
    if not 0.45 < vpre < 1.25:
        raise measure.MeasureError(f"vpre {vpre:.3f} V lies outside the control window")
    return vpre


# PFD

def pfd_deck(where):
    return decks.pfd_errors_deck(where, "PFD delays, minimum pulse and late threshold", PFD_ERRORS, PFD_FIRST,
                                 PFD_MAX_STEP, "pfd.txt", "v(ref) v(fb) v(up) v(dn) v(late)", PFD_TRTOL)


def late_threshold(errors, flags, resolution):
    """Error between the largest that left late low and the smallest that set it, for errors of one sign. The two
    must lie at most resolution apart, so that a threshold below the sweep is not read as a midpoint."""
    errors = np.asarray(errors, dtype=float)
    flags = np.asarray(flags, dtype=bool)
    order = np.argsort(errors)
    errors, flags = errors[order], flags[order]
    if not flags.any() or flags.all():
        raise measure.MeasureError("the late threshold lies outside the errors tried")
    first = np.nonzero(flags)[0][0]
    if not flags[first:].all():
        raise measure.MeasureError("late is not monotonic in the phase error")
    if errors[first] - errors[first - 1] > resolution * 1.01:
        raise measure.MeasureError(f"late sets from {errors[first] * 1e12:.0f} ps and is clear at "
                                   f"{errors[first - 1] * 1e12:.0f} ps, a gap wider than the sweep's step")
    return 0.5 * (errors[first - 1] + errors[first])


def read_pfd(where):
    time, wave = measure.read_table(where.folder / "pfd.txt", ["ref", "fb", "up", "dn", "late"])
    half = where.vdd / 2
    rises = measure.crossings(time, wave["ref"], half)
    falls = measure.crossings(time, wave["ref"], half, "fall")
    if rises.size != len(PFD_ERRORS):
        raise measure.MeasureError(f"{rises.size} ref edges seen in the PFD bench, {len(PFD_ERRORS)} sent")

    # edge delays and the minimum pulse, from the comparisons in lock after the first
    locked = [rises[index] for index, error in enumerate(PFD_ERRORS) if error == 0 and index > 0]
    edges = edge_figures(time, wave, half, locked)

    # late as the controller reads it at the next rising edge of ref
    flags = [np.interp(rises[index + 1] - 50e-12, time, wave["late"]) > half for index in range(len(PFD_ERRORS) - 1)]
    lags = [(e, f) for e, f in zip(PFD_ERRORS, flags) if e > 0 or e == 0]
    leads = [(-e, f) for e, f in zip(PFD_ERRORS, flags) if e < 0 or e == 0]
    lag_threshold = late_threshold(*zip(*lags), PFD_STEP)
    lead_threshold = late_threshold(*zip(*leads), PFD_STEP)

    changes = np.sort(np.r_[measure.crossings(time, wave["late"], half),
                            measure.crossings(time, wave["late"], half, "fall")])
    late_delays = [change - falls[falls < change][-1] for change in changes if np.any(falls < change)]
    if not late_delays:
        raise measure.MeasureError("late never changed in the PFD bench")
    return dict(edges, late_lag=float(lag_threshold), late_lead=float(lead_threshold),
                late_delay=float(np.mean(late_delays)))


# DIVIDER

def divider_deck(where):
    """The divider at N = 16 from an 800 MHz clock with real edges, released from reset."""
    text = spice.preamble(where, "divider delay") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("clk", "clk", DIV_CLOCK, delay=1e-9, edge=50e-12)
    text += decks.level_source("rst_b", "rst_b", [(0, False), (DIV_RELEASE, True)], where.vdd)
    text += "xdiv vdd 0 clk 0 0 0 vdd rst_b fb div\ncfb fb 0 10f\n"
    return text + spice.control(f"tran 5p {DIV_STOP:.4e} 0 20p", "divider.txt", "v(clk) v(fb)")


def read_divider(where):
    time, wave = measure.read_table(where.folder / "divider.txt", ["clk", "fb"])
    half = where.vdd / 2
    clocks = measure.crossings(time, wave["clk"], half)
    fb = measure.crossings(time, wave["fb"], half)
    fb = fb[fb > DIV_RELEASE]
    if fb.size == 0:
        raise measure.MeasureError("the divider gave no fb edge after its release")
    first = np.count_nonzero((clocks > DIV_RELEASE) & (clocks < fb[0]))
    if first != 16:
        raise measure.MeasureError(f"the first fb edge came {first} clocks after the release, not 16")
    delays = [edge - clocks[clocks < edge][-1] for edge in fb]
    return {"delay": float(np.mean(delays)), "first_count": int(first)}


# FILTER
# The stopped ring loads vtune through its V-to-I gate alone, and the responses into the eight bands' rings agreed
# within 0.006% at every corner and drift end (parameter files of commit d8e7abc), so one ring is the load.
LOAD_BAND = 0


def filter_deck(where, bias):
    """Transimpedance of lf into a stopped ring as the vtune load, at the preset level."""
    text = spice.preamble(where, "loop filter with its vtune load", klu=False)
    text += "vdd vdd 0 {vdd}\n"
    text += "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
    text += "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    text += "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    bits = " ".join("vdd" if high else "0" for high in loop.bits3(LOAD_BAND))
    text += (f"vbias vcp_dc 0 dc {bias:.4f}\nrbias vcp_dc vcp 1g\niin 0 vcp dc 0 ac 1\n"
             "xlf vcp vc1 vtune 0 lf\n"
             f"xring vdd 0 vtune {bits} 0 ib_ring r0 r45 r90 r135 r180 r225 r270 r315 ring\n")
    return text + spice.control(f"ac dec 40 10k {FILTER_TOP:.0e}", "filter.txt", "real(v(vtune)) imag(v(vtune))")


def read_filter(where):
    frequency, wave = measure.read_table(where.folder / "filter.txt", ["re", "im"])
    if frequency.size < 8 or not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(wave["re"] + wave["im"])):
        raise measure.MeasureError("the filter response is not a rising sweep of finite values")
    return frequency, wave["re"] + 1j * wave["im"]


# ALL BLOCKS

def measure_table(where):
    """The oscillator table alone, for the drift ends."""
    sweep = table_sweep(where, BANDS)
    oscillator, _ = oscillator_table(where, sweep, sweep.run(where, "table")[0])
    return {"run": run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
            "oscillator": oscillator}


def measure_blocks(where):
    """Run the block benches at this corner, at most WORKERS decks at once, and return the model parameters."""
    jobs = {"pfd": lambda: spice.run(pfd_deck(where), where.folder / "pfd.sp"),
            "pump": lambda: pump_curves(where),
            "divider": lambda: spice.run(divider_deck(where), where.folder / "divider.sp")}
    with ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        # The table and the filter are measured at vpre, so they are queued after the preset deck and never wait
        # for a worker that the preset deck still needs. The table deck is the longest, so it goes first.
        futures = {"preset": pool.submit(spice.run, preset_deck(where), where.folder / "preset.sp")}
        futures["table"] = pool.submit(table_at_vpre, where, futures["preset"])
        futures.update({name: pool.submit(job) for name, job in jobs.items()})
        futures["filter"] = pool.submit(filter_at_vpre, where, futures["preset"])
        results = {name: future.result() for name, future in futures.items()}

    params = {"run": run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
              "models": models_lines(where), "pump": results["pump"], "vpre": read_preset(where), "pfd": read_pfd(where),
              "divider": read_divider(where), "filter": results["filter"]}
    params["oscillator"], params["ring_at_vpre"] = results["table"]
    return params


def table_at_vpre(where, preset):
    """The table of every band, with each band's frequency at vpre from the same deck."""
    preset.result()
    sweep = table_sweep(where, BANDS, read_preset(where))
    oscillator, at_vpre = oscillator_table(where, sweep, sweep.run(where, "table")[0])
    if len(oscillator["table"]) != len(BANDS) or len(at_vpre) != len(BANDS):
        raise measure.MeasureError("the table deck does not hold every band at every voltage and at vpre")
    return oscillator, at_vpre


def filter_at_vpre(where, preset):
    preset.result()
    spice.run(filter_deck(where, read_preset(where)), where.folder / "filter.sp")
    frequency, transimpedance = read_filter(where)
    keep = frequency <= FILTER_TOP
    return {"frequency": frequency[keep].tolist(), "re": transimpedance[keep].real.tolist(),
            "im": transimpedance[keep].imag.tolist()}


# LOOP BENCH
# The loop bench's comparison needs the table rows of the bands it runs, the pump at the code in use and the PFD's
# edge delay and minimum pulse. Each is measured here as the model bench measures it, in a shorter deck.
PFD_LOCKED = 4


def band_rows(where, bands, name="rows"):
    """Rows of the oscillator table for the given bands alone, from the model bench's own table deck:
    {band: [Hz at each of WINDOW_VOLTS]}."""
    sweep = table_sweep(where, bands)
    frequencies = sweep.run(where, name)[0]
    table, _ = oscillator_table(where, sweep, frequencies)
    return dict(zip(sorted(dict.fromkeys(bands)), table["table"]))


def table_rows(where, bands):
    """The rows of band_rows with the table's volts, as the settling run takes them."""
    return band_rows(where, bands), list(WINDOW_VOLTS)


def pump_at(where, code):
    """Up and down currents of one code from 0 V to vdd, on the grid of pump_curves."""
    volts = np.round(np.arange(0.0, where.vdd + 1e-9, 0.05), 3)
    return pump.currents(where, codes=[code], volts=volts)


def pfd_lock_deck(where):
    return decks.pfd_errors_deck(where, "PFD edge delay and minimum pulse", [0.0] * PFD_LOCKED, PFD_FIRST,
                                 PFD_MAX_STEP, "pfd_lock.txt", "v(ref) v(fb) v(up) v(dn)", PFD_TRTOL)


def read_pfd_lock(where):
    """Edge delay and minimum pulse from the comparisons in lock after the first."""
    time, wave = measure.read_table(where.folder / "pfd_lock.txt", ["ref", "fb", "up", "dn"])
    return pfd_lock_figures(time, wave, where.vdd / 2)


def pfd_lock_figures(time, wave, half):
    rises = measure.crossings(time, wave["ref"], half)
    if rises.size != PFD_LOCKED:
        raise measure.MeasureError(f"{rises.size} ref edges seen in the PFD deck, {PFD_LOCKED} sent")
    return edge_figures(time, wave, half, rises[1:])


def edge_figures(time, wave, half, edges):
    """Mean delay from each ref edge in lock to the up and dn rises, and the median up pulse there, the minimum
    pulse."""
    up_rises = measure.crossings(time, wave["up"], half)
    dn_rises = measure.crossings(time, wave["dn"], half)
    up_falls = measure.crossings(time, wave["up"], half, "fall")
    delays, widths = [], []
    for edge in edges:
        for rising in (up_rises, dn_rises):
            near = rising[(rising > edge - 0.5e-9) & (rising < edge + 2e-9)]
            if near.size == 0:
                raise measure.MeasureError(f"no up or dn pulse at the ref edge at {edge * 1e9:.2f} ns")
            delays.append(near[0] - edge)
        start = up_rises[(up_rises > edge - 0.5e-9) & (up_rises < edge + 2e-9)][0]
        ends = up_falls[up_falls > start]
        if ends.size == 0:
            raise measure.MeasureError(f"the up pulse at {start * 1e9:.2f} ns never ends")
        widths.append(ends[0] - start)
    return {"edge_delay": float(np.mean(delays)), "min_pulse": float(np.median(widths))}
