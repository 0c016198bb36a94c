import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import coldstart, decks, icarus, loop, measure, spice  # noqa: E402

ROOT = spice.ROOT
TESTBENCH = ROOT / "benches" / "coldstart_tb.sv"
RAMP = 20e-9
RAIL = 1.0
# 80 steps on the ramp. The cold run's recovery needs a step as fine, because band 1's window current at tt was
# 0.7% from that of a 0.1 ns step at 1 ns and 0.02% at 0.25 ns.
MAX_STEP = 0.25e-9
END_MARGIN = 20e-9
# The reference run's settled current is read this long before ring_en's edge
SETTLED_LEAD = 10e-9
RUNS = ("cold", "reference")
PROBES = ("rail", "ibf", "nbf")


def deck(where, cell, vpre, ring_en, stop, run):
    """The ring's references from vdd's ramp with every node at 0 V ("cold"), or from the operating point
    ("reference"), with the rail held at RAIL and ring_en rising at ring_en."""
    cold = run == "cold"
    text = spice.preamble(where, f"ring references, {run} start", method="gear") + cell
    if cold:
        text += f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {where.vdd:g})\n"
    else:
        text += "vdd vdd 0 {vdd}\n"
    text += f"vtune tune_src 0 dc {vpre:.6f}\nrtune tune_src vtune 10k\n"
    text += decks.level_source("ring_en", "ring_en", [(0, False), (ring_en, True)], where.vdd)
    text += decks.BIAS
    text += "xref vdd 0 vtune ib_ring ring_en rail ring_references\n"
    text += f"vrail rail 0 {RAIL:g}\n"
    analysis = f"tran 1n {stop:.4e} 0 {MAX_STEP:.3e}" + (" uic" if cold else "")
    probes = "i(vrail) v(xref.ibf) v(xref.nbf)"
    return text + spice.control(analysis, f"{run}.txt", probes)


def main():
    where = spice.corner()
    ring_en, windows = coldstart.controller_events(icarus.run_testbench(TESTBENCH, where.folder))
    vpre = loop.preset_voltage(where)
    cell = coldstart.references_cell(where.netlist)
    stop = windows[-1][1] + END_MARGIN
    with ThreadPoolExecutor(spice.workers(len(RUNS))) as pool:
        futures = {run: pool.submit(spice.simulate, where, deck(where, cell, vpre, ring_en, stop, run), run, PROBES)
                   for run in RUNS}
        waves = {run: future.result() for run, future in futures.items()}
    cold, reference = ((waves[run][0], waves[run][1]["rail"]) for run in RUNS)

    cold_means = coldstart.window_means(*cold, windows)
    reference_means = coldstart.window_means(*reference, windows)
    print(f"# vpre {vpre:.4f} V")
    for run in RUNS:
        time, wave = waves[run]
        filters = ", ".join(f"{node} {coldstart.value_at(time, wave[node], ring_en):.4f} V" for node in PROBES[1:])
        print(f"# {run} run at ring_en: {filters}")
    for band, (cold_mean, reference_mean) in enumerate(zip(cold_means, reference_means)):
        print(f"# band {band} window: {cold_mean * 1e6:.3f} uA cold, {reference_mean * 1e6:.3f} uA reference")
    recovered = coldstart.recovery_time(cold, reference)
    if recovered is None:
        print("# the cold-start current was below 90% of the reference's at the end of the run")
    else:
        spice.figure("current_90pct_us", recovered * 1e6)
    spice.figure("window_current_error_pct", coldstart.ratio_error_pct(cold_means, reference_means))
    spice.figure("enable_current_pct", coldstart.enable_current_pct(cold, reference, ring_en))
    spice.figure("start_kick_pct", coldstart.settled_error_pct(reference, windows, ring_en - SETTLED_LEAD))
    spice.figure("ring_enable_us", ring_en * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, icarus.IcarusError) as error:
        print(f"coldstart bench failed: {error}", file=sys.stderr)
        sys.exit(1)
