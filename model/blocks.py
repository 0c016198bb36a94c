import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import pfdlate
from clockgen import decks, loop, measure, pump, spice

PERIOD = decks.FREF ** -1
BANDS = range(8)
CODES = range(8)
WORKERS = 3

# Control voltages of the oscillator table. The last point is the supply itself, where the V-to-I saturates.
TABLE_VOLTS = (0.3, 0.45, 0.65, 0.85, 1.05, 1.25)
# After each step of vtune the ring rings at a few 0.1% for about 10 ns, so each window opens 10 ns after the
# step and holds two periods of the slowest frequency its band can reach.
TABLE_SETTLE = 10e-9
TABLE_PERIODS = 2

# PFD BENCH
# Three comparisons in lock for the edge delays, then the pfdlate bench's lags and leads from its largest error
# that must leave late clear to its smallest that must set it, so that the model's late threshold lies on the grid
# that bench judges. A grid that started at 0.6 ns read 300 ps at ff_cold, where 0.6 ns already sets late. The
# step stays at 20 ps, because 50 ps lengthened the minimum pulse by 18 ps there.
PFD_SIZES = [size for size in pfdlate.SWEEP if pfdlate.CLEAR_MAX <= size <= pfdlate.SET_MIN * (1 + 1e-9)]
PFD_ERRORS = [0.0, 0.0, 0.0] + [error for size in PFD_SIZES for error in (size, -size)] + [0.0]
PFD_STEP = pfdlate.SWEEP[1] - pfdlate.SWEEP[0]
PFD_FIRST = pfdlate.FIRST

FILTER_TOP = 300e6

DIV_CLOCK = 1.25e-9
DIV_RELEASE = 20.3e-9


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


def oscillator_sweeps(where):
    """The loaded-ring sweep split into three decks of whole bands."""
    volts = table_volts(where)
    groups = [(0, 1, 2), (3, 4, 5), (6, 7)]
    sweeps = []
    for index, group in enumerate(groups):
        settings = [(band, v) for band in group for v in volts]
        windows = tuple(decks.band_window(band) * TABLE_PERIODS / decks.PERIODS for band, _ in settings)
        sweeps.append((f"table{index}", decks.BandSweep(settings, settle=TABLE_SETTLE, windows=windows), group))
    return sweeps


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
    return decks.pfd_errors_deck(where, "PFD delays, minimum pulse and late threshold", PFD_ERRORS, PFD_FIRST, "20p",
                                 "pfd.txt", "v(ref) v(fb) v(up) v(dn) v(late)")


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
    up_rises = measure.crossings(time, wave["up"], half)
    dn_rises = measure.crossings(time, wave["dn"], half)

    # edge delays and the minimum pulse, from the comparisons in lock after the first
    up_falls = measure.crossings(time, wave["up"], half, "fall")
    delays, widths = [], []
    for index, error in enumerate(PFD_ERRORS):
        if error != 0 or index == 0:
            continue
        edge = rises[index]
        for rising in (up_rises, dn_rises):
            near = rising[(rising > edge - 0.5e-9) & (rising < edge + 2e-9)]
            if near.size == 0:
                raise measure.MeasureError(f"no up or dn pulse at comparison {index}")
            delays.append(near[0] - edge)
        start = up_rises[(up_rises > edge - 0.5e-9) & (up_rises < edge + 2e-9)][0]
        widths.append(up_falls[up_falls > start][0] - start)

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
    return {"edge_delay": float(np.mean(delays)), "min_pulse": float(np.median(widths)),
            "late_lag": float(lag_threshold), "late_lead": float(lead_threshold),
            "late_delay": float(np.mean(late_delays))}


# DIVIDER

def divider_deck(where):
    """The divider at N = 16 from an 800 MHz clock with real edges, released from reset."""
    text = spice.preamble(where, "divider delay") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += decks.clock_source("clk", "clk", DIV_CLOCK, delay=1e-9, edge=50e-12)
    text += decks.level_source("rst_b", "rst_b", [(0, False), (DIV_RELEASE, True)], where.vdd)
    text += "xdiv vdd 0 clk 0 0 0 vdd rst_b fb div\ncfb fb 0 10f\n"
    stop = DIV_RELEASE + 2.2 * 16 * DIV_CLOCK
    return text + spice.control(f"tran 5p {stop:.4e} 0 20p", "divider.txt", "v(clk) v(fb)")


def read_divider(where):
    time, wave = measure.read_table(where.folder / "divider.txt", ["clk", "fb"])
    half = where.vdd / 2
    clocks = measure.crossings(time, wave["clk"], half)
    fb = measure.crossings(time, wave["fb"], half)
    fb = fb[fb > DIV_RELEASE]
    if fb.size < 2:
        raise measure.MeasureError("the divider gave fewer than two fb edges after its release")
    first = np.count_nonzero((clocks > DIV_RELEASE) & (clocks < fb[0]))
    if first != 16:
        raise measure.MeasureError(f"the first fb edge came {first} clocks after the release, not 16")
    delays = [edge - clocks[clocks < edge][-1] for edge in fb]
    return {"delay": float(np.mean(delays)), "first_count": int(first)}


# FILTER

def filter_deck(where, bias):
    """Transimpedance of lf into every band's stopped ring as the vtune load, each at the preset level."""
    text = spice.preamble(where, "loop filter with its vtune load, every band", klu=False)
    text += "vdd vdd 0 {vdd}\n"
    text += "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
    text += "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    text += "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
    probes = []
    for band in BANDS:
        bits = " ".join("vdd" if high else "0" for high in loop.bits3(band))
        text += (f"vbias{band} vcp_dc{band} 0 dc {bias:.4f}\nrbias{band} vcp_dc{band} vcp{band} 1g\n"
                 f"iin{band} 0 vcp{band} dc 0 ac 1\n"
                 f"xlf{band} vcp{band} vc1_{band} vtune{band} 0 lf\n"
                 f"xring{band} vdd 0 vtune{band} {bits} 0 ib_ring r0_{band} r45_{band} r90_{band} r135_{band} "
                 f"r180_{band} r225_{band} r270_{band} r315_{band} ring\n")
        probes.append(f"real(v(vtune{band})) imag(v(vtune{band}))")
    return text + spice.control(f"ac dec 40 10k {FILTER_TOP:.0e}", "filter.txt", " ".join(probes))


def read_filter(where):
    names = [f"{part}{band}" for band in BANDS for part in ("re", "im")]
    frequency, wave = measure.read_table(where.folder / "filter.txt", names)
    return frequency, {band: wave[f"re{band}"] + 1j * wave[f"im{band}"] for band in BANDS}


# ALL BLOCKS

def measure_table(where):
    """The oscillator table alone, for the drift ends."""
    with ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        futures = {name: pool.submit(sweep.run, where, name) for name, sweep, _ in oscillator_sweeps(where)}
        results = {name: future.result()[0] for name, future in futures.items()}
    return {"run": run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
            "oscillator": oscillator_table(where, results)}


def table_fits(where, bands, volts):
    """Quadratic f(vtune) through the table's points at volts for each of bands, lowest power first. Only the
    table decks that hold these bands run, and they are the model bench's own, so a build runs each once."""
    grid = np.asarray(table_volts(where))
    points = [int(np.argmin(np.abs(grid - volts_point))) for volts_point in volts]
    if not np.allclose(grid[points], volts):
        raise measure.MeasureError(f"the oscillator table has no point at some of {volts} V")
    fits = {}
    for name, sweep, group in oscillator_sweeps(where):
        wanted = [band for band in dict.fromkeys(bands) if band in group]
        if not wanted:
            continue
        rows = np.asarray(sweep.run(where, name)[0]).reshape(len(group), -1)
        for band in wanted:
            fits[band] = np.polyfit(volts, rows[group.index(band)][points], 2)[::-1]
    return fits


def oscillator_table(where, results):
    volts = table_volts(where)
    table = {}
    for name, _, group in oscillator_sweeps(where):
        frequencies = np.asarray(results[name]).reshape(len(group), len(volts))
        for band, row in zip(group, frequencies):
            if np.any(np.diff(row) <= 0):
                raise measure.MeasureError(f"band {band} does not speed up with vtune: {row / 1e6}")
            table[band] = row.tolist()
    return {"volts": volts, "table": [table[band] for band in BANDS]}


def measure_blocks(where, oscillator=True, beside=None):
    """Run the block benches at this corner, at most WORKERS decks at once, and return the model parameters.
    Without the oscillator sweep, the table is left out; beside is one more job that shares the workers."""
    # The longest decks are queued first, so that the workers finish together.
    jobs = {}
    if beside is not None:
        jobs["beside"] = beside
    if oscillator:
        for name, sweep, _ in oscillator_sweeps(where):
            jobs[name] = (lambda sweep=sweep, name=name: sweep.run(where, name)[0])
    jobs.update({"pfd": lambda: spice.run(pfd_deck(where), where.folder / "pfd.sp"),
                 "pump": lambda: pump_curves(where),
                 "preset": lambda: spice.run(preset_deck(where), where.folder / "preset.sp"),
                 "divider": lambda: spice.run(divider_deck(where), where.folder / "divider.sp")})
    with ThreadPoolExecutor(spice.workers(WORKERS)) as pool:
        futures = {}
        for name, job in jobs.items():
            futures[name] = pool.submit(job)
            if name == "preset":
                # The filter is measured at vpre. It is queued after the preset deck, so it never waits for a
                # worker that the preset deck still needs.
                futures["filter"] = pool.submit(filter_at_vpre, where, futures["preset"])
        results = {name: future.result() for name, future in futures.items()}

    params = {"run": run_name(where), "corner": where.name, "vdd": where.vdd, "temp": where.temp,
              "models": models_lines(where), "pump": results["pump"], "vpre": read_preset(where), "pfd": read_pfd(where),
              "divider": read_divider(where), "filter": results["filter"]}
    if beside is not None:
        params["beside"] = results["beside"]
    if oscillator:
        params["oscillator"] = oscillator_table(where, results)
    return params


def filter_at_vpre(where, preset):
    preset.result()
    spice.run(filter_deck(where, read_preset(where)), where.folder / "filter.sp")
    frequency, transimpedance = read_filter(where)
    keep = frequency <= FILTER_TOP
    return {"frequency": frequency[keep].tolist(),
            "re": {str(band): transimpedance[band][keep].real.tolist() for band in BANDS},
            "im": {str(band): transimpedance[band][keep].imag.tolist() for band in BANDS}}


# LOOP BENCH
# The loop bench's comparison needs the table rows of the bands it runs, the pump at the code in use and the PFD's
# edge delay and minimum pulse. Each is measured here as the model bench measures it, in a shorter deck.
PFD_LOCKED = 4


def band_rows(where, bands, name="rows"):
    """Rows of the oscillator table for the given bands alone, in one deck with the windows of oscillator_sweeps:
    {band: [Hz at each of table_volts]}."""
    volts = table_volts(where)
    bands = list(dict.fromkeys(bands))
    settings = [(band, v) for band in bands for v in volts]
    windows = tuple(decks.band_window(band) * TABLE_PERIODS / decks.PERIODS for band, _ in settings)
    frequencies = decks.BandSweep(settings, settle=TABLE_SETTLE, windows=windows).run(where, name)[0]
    rows = np.asarray(frequencies).reshape(len(bands), len(volts))
    for band, row in zip(bands, rows):
        if np.any(np.diff(row) <= 0):
            raise measure.MeasureError(f"band {band} does not speed up with vtune: {row / 1e6}")
    return {band: row.tolist() for band, row in zip(bands, rows)}


def pump_at(where, code):
    """Up and down currents of one code from 0 V to vdd, on the grid of pump_curves."""
    volts = np.round(np.arange(0.0, where.vdd + 1e-9, 0.05), 3)
    return pump.currents(where, codes=[code], volts=volts)


def pfd_lock_deck(where):
    return decks.pfd_errors_deck(where, "PFD edge delay and minimum pulse", [0.0] * PFD_LOCKED, PFD_FIRST, "20p",
                                 "pfd_lock.txt", "v(ref) v(fb) v(up) v(dn)")


def read_pfd_lock(where):
    """Edge delay and minimum pulse from the comparisons in lock after the first."""
    time, wave = measure.read_table(where.folder / "pfd_lock.txt", ["ref", "fb", "up", "dn"])
    return pfd_lock_figures(time, wave, where.vdd / 2)


def pfd_lock_figures(time, wave, half):
    rises = measure.crossings(time, wave["ref"], half)
    if rises.size != PFD_LOCKED:
        raise measure.MeasureError(f"{rises.size} ref edges seen in the PFD deck, {PFD_LOCKED} sent")
    up_rises = measure.crossings(time, wave["up"], half)
    dn_rises = measure.crossings(time, wave["dn"], half)
    up_falls = measure.crossings(time, wave["up"], half, "fall")
    delays, widths = [], []
    for edge in rises[1:]:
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
