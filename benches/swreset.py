import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, measure, spice  # noqa: E402

# The clear follows sw_rst_b by up to 81 ns (ss_hot), so the pulse is held past it.
RESET_END = 120e-9
RING_START = 130e-9
# A flop left set would reach the output within the enable path's 6.5 cycles of the selected clock, and the ring
# makes at least the ten cycles that the bench asks for before en (15 at ss_hot).
EN_RISE = RING_START + 30e-9
STOP = EN_RISE + 50e-9
BAND = 5

# Nothing oscillates before the ring starts, so the reset runs in a deck of its own with a coarse step, and the
# second deck starts from its end state. The reset deck integrates by gear, because trap at a 500 ps step rang tclk
# by 15 mV after the clear.
SPLIT = RING_START - 1e-9
QUIET_STEP = 500e-12
# The run decks only count tile-clock edges and look for any rise before en, so they take the switch bench's
# coarser step limit.
RUN_STEP = 40e-12
PROBES = ["tclk", "p0", "en", "flop", "cleared_b"]


def flops():
    """Each switch box flop's internal master node and its q, qb and mb nets, read from the netlist."""
    text = (spice.ROOT / "spice" / "swbox.spice").read_text()
    ports = re.search(r"(?im)^\.subckt\s+swbox_dff\s+(.*)$", text)[1].split()
    body = text[text.index(".subckt swbox "):text.index(".ends", text.index(".subckt swbox "))]
    found = []
    for line in re.findall(r"(?im)^(x\w+\s.*\sswbox_dff)\s*(?:[;$].*)?$", body):
        words = line.split()
        nets = dict(zip(ports, words[1:-1]))
        found.append((words[0], nets["q"], nets["qb"], nets["mb"]))
    return found


def deck(where, level, name, found, state=None):
    """Ring stopped, every switch box flop started at level, reset pulse, ring started, then en. Without state the
    deck runs the reset up to SPLIT; with state it runs on from SPLIT, its times counted from there."""
    vdd = where.vdd
    high = vdd if level else 0.0
    part = "reset" if state is None else "run"
    text = spice.preamble(where, f"switch box reset with its flops started {name}, {part}", "gear" if state is None else "trap")
    text += f'.include "{decks.BENCH_PARTS}"\n' + "vdd vdd 0 {vdd}\n"
    text += "vtune tune_src 0 0.85\nrtune tune_src vtune 10k\n"
    for bit, on in enumerate(b == "1" for b in f"{BAND:03b}"[::-1]):
        text += decks.level_source(f"band{bit}", f"band{bit}", [(0, on)], vdd)
    shift = 0.0 if state is None else SPLIT
    events = {"ring_en": [(0, False), (RING_START, True)], "sw_rst_b": [(0, False), (RESET_END, True)],
              "en": [(0, False), (EN_RISE, True)]}
    for source, points in events.items():
        held = [on for at, on in points if at <= shift][-1]
        text += decks.level_source(source, source, [(0, held)] + [(at - shift, on) for at, on in points if at > shift],
                                   vdd)
    text += decks.level_source("low", "low", [(0, False)], vdd)
    text += ("xring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring\n"
             "xphbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf\n"
             "xload_pdiv pdiv vdd 0 bench_stage\n"
             "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
             "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xswbox vdd 0 p0 p90 p180 p270 low low low low en sw_rst_b tck swbox\n"
             "xtbuf vdd 0 tck tclk tbuf\ncload tclk 0 100f\n")
    probes = f"v(tclk) v(p0) v(en) v(xswbox.{found[0][1]}) v(xswbox.rst_bd)"
    if state is not None:
        text += spice.initial_conditions(state)
        return text + spice.control(f"tran 5p {STOP - SPLIT:.4e} 0 {RUN_STEP:.3e}", f"{name}_run.txt", probes,
                                    spice.snapshot(0.0, 1e-12, f"{name}_start.txt"))
    ics = []
    for flop, q, qb, mb in found:
        ics += [f"v(xswbox.{flop}.m1)={high:g}", f"v(xswbox.{mb})={vdd - high:g}",
                f"v(xswbox.{q})={high:g}", f"v(xswbox.{qb})={vdd - high:g}"]
    # The delay node starts charged, as if sw_rst_b had just fallen, so the delayed clear is exercised.
    ics.append(f"v(xswbox.dly)={vdd:g}")
    text += "".join(f".ic {ic}\n" for ic in ics)
    return text + spice.control(f"tran 5p {SPLIT:.4e} 0 {QUIET_STEP:.3e}", f"{name}_reset.txt", probes,
                                spice.snapshot(SPLIT - 1e-12, SPLIT, f"{name}_state.txt"))


def main():
    where = spice.corner()
    found = flops()
    if not found:
        raise measure.MeasureError("no swbox_dff instance found in the switch box")
    runs = {"high": True, "low": False}

    def one(name):
        time, wave = spice.simulate(where, deck(where, runs[name], name, found), f"{name}_reset", PROBES)
        state = spice.read_snapshot(where.folder / f"{name}_state.txt")
        later, rest = spice.simulate(where, deck(where, runs[name], name, found, state), f"{name}_run", PROBES)
        spice.check_hand_over(state, spice.read_snapshot(where.folder / f"{name}_start.txt", row=0))
        keep = later > 0
        return np.r_[time, later[keep] + SPLIT], {probe: np.r_[wave[probe], rest[probe][keep]] for probe in PROBES}

    with ThreadPoolExecutor(spice.workers(2)) as pool:
        tables = dict(zip(runs, pool.map(one, runs)))

    half = where.vdd / 2
    quiet, running = 0, []
    for name in runs:
        time, wave = tables[name]
        # the first flop's q at the first time point shows the state the run started from
        spice.figure(f"flop_start_{name}_v", float(wave["flop"][0]))
        clear = measure.crossings(time, wave["cleared_b"], half, "fall")
        if clear.size == 0 or clear[0] > RESET_END:
            raise measure.MeasureError(f"the delayed clear never acted before the release in the {name} run")
        spice.figure(f"clear_delay_{name}_ns", float(clear[0]) * 1e9)
        stopped = (time > clear[0] + 2e-9) & (time < RESET_END)
        spice.figure(f"tclk_stopped_ring_{name}_mv", float(np.max(wave["tclk"][stopped])) * 1e3)
        ring = measure.crossings(time, wave["p0"], half)
        if np.count_nonzero(ring < EN_RISE) < 10:
            raise measure.MeasureError(f"the ring did not run before en in the {name} run")
        settled = time > RESET_END + 2e-9
        early = settled & (time < EN_RISE)
        quiet += int(np.max(wave["tclk"][early]) > 0.1 * where.vdd)
        rises = measure.crossings(time, wave["tclk"], half)
        running.append(np.count_nonzero(rises > EN_RISE))
        spice.figure(f"tclk_peak_before_en_{name}_mv", float(np.max(wave["tclk"][early])) * 1e3)
    spice.figure("runs_with_output_before_en", quiet)
    spice.figure("tclk_edges_after_en", min(running))


if __name__ == "__main__":
    main()
