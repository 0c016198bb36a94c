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
EN_RISE = 190e-9
STOP = 240e-9
BAND = 5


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


def deck(where, level, name, found):
    """Ring stopped, every switch box flop started at level, reset pulse, ring started, then en."""
    vdd = where.vdd
    high = vdd if level else 0.0
    text = spice.preamble(where, f"switch box reset with its flops started {name}") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += "vtune tune_src 0 0.85\nrtune tune_src vtune 10k\n"
    for bit, on in enumerate(b == "1" for b in f"{BAND:03b}"[::-1]):
        text += decks.level_source(f"band{bit}", f"band{bit}", [(0, on)], vdd)
    text += decks.level_source("ring_en", "ring_en", [(0, False), (RING_START, True)], vdd)
    text += decks.level_source("sw_rst_b", "sw_rst_b", [(0, False), (RESET_END, True)], vdd)
    text += decks.level_source("en", "en", [(0, False), (EN_RISE, True)], vdd)
    text += decks.level_source("low", "low", [(0, False)], vdd)
    text += ("xring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring\n"
             "xphbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf\n"
             "xload_pdiv pdiv vdd 0 bench_stage\n"
             "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
             "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
             "xswbox vdd 0 p0 p90 p180 p270 low low low low en sw_rst_b tck swbox\n"
             "xtbuf vdd 0 tck tclk tbuf\ncload tclk 0 100f\n")
    ics = []
    for flop, q, qb, mb in found:
        ics += [f"v(xswbox.{flop}.m1)={high:g}", f"v(xswbox.{mb})={vdd - high:g}",
                f"v(xswbox.{q})={high:g}", f"v(xswbox.{qb})={vdd - high:g}"]
    # The delay node starts charged, as if sw_rst_b had just fallen, so the delayed clear is exercised.
    ics.append(f"v(xswbox.dly)={vdd:g}")
    text += "".join(f".ic {ic}\n" for ic in ics)
    return text + spice.control(f"tran 5p {STOP:.4e} 0 20p", f"{name}.txt",
                                f"v(tclk) v(p0) v(en) v(xswbox.{found[0][1]}) v(xswbox.rst_bd)")


def main():
    where = spice.corner()
    found = flops()
    if not found:
        raise measure.MeasureError("no swbox_dff instance found in the switch box")
    runs = {"high": True, "low": False}
    columns = ["tclk", "p0", "en", "flop", "cleared_b"]

    def one(name):
        return spice.simulate(where, deck(where, runs[name], name, found), name, columns)

    with ThreadPoolExecutor(2) as pool:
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
