import os
import re
import subprocess
import sys
from contextlib import ExitStack
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, loop, measure, quadrature, spice  # noqa: E402

PHASES = ("p0", "p90", "p180", "p270")
RING_PAIRS = (("o0", "o180"), ("o90", "o270"), ("o180", "o0"), ("o270", "o90"))  # the ring nodes behind each phase
TARGET = loop.N * loop.FREF
SEARCH_TOLERANCE = 0.004  # the search lands within 0.4% of 800 MHz
TOLERANCE = 0.01          # the measured run must lie within 1%
FIRST_BAND = 6
GAIN_GUESS = 0.6          # d ln f / d vtune (1/V) for the first step; the secant replaces it
START = 1e-9              # the ring must give its first p0 edge by then
# The ring starts a little off its running state after the operating point, so the period shrinks by about 2%
# over the first 5 ns and then holds within 0.2%. Each window opens after that.
BAND_SETTLE, BAND_WINDOW = 3e-9, 8e-9        # three edges down to 375 MHz
SEARCH_SETTLE, SEARCH_WINDOW = 5e-9, 4e-9    # three periods at 750 MHz, enough for 0.1%
FINAL_SETTLE, FINAL_WINDOW = 6e-9, 6.5e-9    # four whole cycles of the four phases at 800 MHz
# The ring's edges take every step at the solver's cap, so the cap sets how well an edge is placed. At 20 ps a
# cycle's quarter errors scattered by 1.4 ps and the two loads' means by 1.7 ps, because each deck lays its own
# grid across the edges. At 10 ps they lay within 0.07 ps of a run at 2 ps (extracted ring, tt).
SEARCH_STEP = 20e-12
FINAL_STEP = 10e-12
CORRECTIONS = 4
SECANT_SPAN = 0.01        # volts between two runs for a slope
# Simulated time that orders a session's wait for its slot: about eight runs of a search and the final run
SESSION_TIME = 90e-9


class Session:
    """One ngspice process held open in pipe mode, so that every run of a search sees the same mismatch sample
    and the netlist is read once."""

    def __init__(self, where, deck, name):
        self.where, self.name = where, name
        self.runs = []
        path = where.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(where.folder / f"{name}.log", "w")
        self.share = ExitStack()
        self.share.enter_context(spice.machine_share(deck, spice.deck_cost(deck, where.folder, SESSION_TIME)))
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=where.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, text):
        """Send one command and wait for ngspice to finish it; an error line fails the bench."""
        self.process.stdin.write(f"{text}\necho @@done\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == "@@done":
                break
            lines.append(line)
        else:
            raise spice.SimulationError(f"ngspice ended during '{text}'; see {self.name}.log")
        self.log.flush()
        output = "".join(lines)
        errors = [line for line in spice.ERROR.findall(output) if "warning" not in line.lower()]
        if errors:
            raise spice.SimulationError(f"'{text}' failed: {errors[:2]}; see {self.name}.log")
        return output

    def run(self, band, vtune, settle, window, step=SEARCH_STEP):
        """A transient from the operating point at one band and vtune, with time steps of at most `step`; the
        frequency and the phases' rising edges in the window after settle. Each run's waves inside the window are
        kept in runs."""
        for bit, high in enumerate(loop.bits3(band)):
            self.command(f"alter vband{bit} dc={self.where.vdd if high else 0:g}")
        self.command(f"alter vtune dc={vtune:.5f}")
        stop = settle + window
        self.command(f"tran 5p {stop:.4e} 0 {step * 1e12:g}p")
        table = self.where.folder / f"{self.name}.txt"
        nodes = [*PHASES, *dict.fromkeys(node for pair in RING_PAIRS for node in pair)]
        self.command(f"set wr_singlescale\nwrdata {table} {' '.join(f'v({node})' for node in nodes)}")
        time, wave = measure.read_table(table, nodes)
        if time[-1] < stop * 0.999:
            raise spice.SimulationError(f"the transient ended at {time[-1]:.4e} s, short of {stop:.4e} s")
        first = measure.crossings(time, wave["p0"], self.where.vdd / 2)
        if first.size == 0 or first[0] > START:
            raise measure.MeasureError(f"the ring did not start within {START * 1e9:g} ns of the operating point")
        inside = time >= settle
        edges = [measure.crossings(time[inside], wave[phase][inside], self.where.vdd / 2) for phase in PHASES]
        frequency = measure.frequency(edges[0], settle, stop)
        self.runs.append((band, vtune, frequency, time[inside], {node: wave[node][inside] for node in nodes}))
        return frequency, edges

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
        self.share.close()


def deck(where, vtune, band, loads):
    """The ring and phase buffer, enabled from the start, with band and vtune from sources that a search alters
    between runs. The phases are loaded with the input stages of the divider and the switch box, their load cells
    ("stages"), or with the whole divider, switch box and tile buffer as in the loop ("blocks")."""
    text = spice.preamble(where, "quadrature at 800 MHz") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += f"vtune tune_src 0 dc {vtune:.4f}\nrtune tune_src vtune 10k\n"
    for bit, high in enumerate(loop.bits3(band)):
        text += f"vband{bit} band{bit}_src 0 dc {where.vdd if high else 0:g}\nrband{bit} band{bit}_src band{bit} 1k\n"
    # The ring is enabled in the operating point, so each run starts with the rail close to its running voltage and
    # the frequency within 2% of its settled value. From a held start the rail takes about 40 ns.
    text += decks.running_start(where.vdd)
    # Both decks place the ring, the phase buffer and the bias first and in the same order, so one seed draws the
    # same mismatch for them in both, and the loads after them draw their own.
    text += decks.oscillator_chain("vtune", ("band0", "band1", "band2"), loads=loads)
    return text + ".end\n"


def mismatch_note(where):
    header = where.header.read_text()
    switch = re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header)
    seed = os.environ.get("SIGNOFF_SEED", "none")
    if switch and float(switch.group(1)) == 1:
        return f"mismatch on, sample seed {seed}"
    return f"mismatch off (seed {seed})"


def tune(session, band, volts, settle, window, tolerance, limit, step=SEARCH_STEP):
    """Runs of one band from `volts` until the ring runs within tolerance of the target; returns the last volts,
    frequency and edges. Steps use the secant through this session's last two runs, or the guessed gain where they
    lie too close to give a slope."""
    points = []
    for _ in range(limit):
        frequency, edges = session.run(band, volts, settle, window, step)
        points.append((volts, frequency))
        print(f"# {session.name}: band {band}, {volts:.4f} V, {frequency / 1e6:.2f} MHz")
        if abs(frequency / TARGET - 1) <= tolerance:
            return volts, frequency, edges
        if len(points) > 1 and abs(points[-1][0] - points[-2][0]) >= SECANT_SPAN:
            volts = quadrature.secant(points, TARGET, loop.WINDOW)
        else:
            volts = min(max(volts + np.log(TARGET / frequency) / GAIN_GUESS, loop.WINDOW[0]), loop.WINDOW[1])
    raise measure.MeasureError(f"vtune search ended at {frequency / 1e6:.1f} MHz in band {band} after {limit} runs")


def run_at_target(where):
    """Band chosen at vpre, vtune searched, then the phases measured within 1% of 800 MHz, all in one session
    with the load cells on the phases: (session, band, volts, frequency, edges). The session is closed."""
    vpre = loop.preset_voltage(where)
    print(f"# vpre {vpre:.4f} V")
    session = Session(where, deck(where, vpre, FIRST_BAND, "stages"), "quad")
    try:
        # BAND AT VPRE
        band = FIRST_BAND
        at_vpre = {}
        while band is not None:
            at_vpre[band] = session.run(band, vpre, BAND_SETTLE, BAND_WINDOW)[0]
            band = quadrature.next_band(at_vpre, TARGET)
        print("# at vpre: " + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in sorted(at_vpre.items())))
        band, serves = quadrature.chosen_band(at_vpre, loop.N)
        if serves:
            print(f"# band {band} as calibration stores it for N = {loop.N}")
        else:
            # The operating-point start reads a few percent slow, so a band can fall just outside calibration's
            # acceptance here and inside it after the sweep's longer run.
            print(f"# band {band}, nearest by count, lies outside calibration's acceptance for N = {loop.N} "
                  "in this reading")

        # VTUNE, THEN THE MEASUREMENT
        volts = min(max(vpre + np.log(TARGET / at_vpre[band]) / GAIN_GUESS, loop.WINDOW[0]), loop.WINDOW[1])
        volts, _, _ = tune(session, band, volts, SEARCH_SETTLE, SEARCH_WINDOW, SEARCH_TOLERANCE, CORRECTIONS + 1)
        volts, frequency, edges = tune(session, band, volts, FINAL_SETTLE, FINAL_WINDOW, TOLERANCE, 2, FINAL_STEP)
    finally:
        session.close()
    return session, band, volts, frequency, edges


def main():
    where = spice.corner()
    print(f"# {mismatch_note(where)}")
    _, band, volts, frequency, edges = run_at_target(where)

    spacings = quadrature.quarter_spacings(edges)
    errors = quadrature.quarter_errors(spacings)
    worst, (cycle, quarter) = quadrature.worst_error(errors)
    print(f"# {len(spacings)} cycles; worst {worst * 1e12:+.2f} ps in cycle {cycle}, {PHASES[quarter]} to "
          f"{PHASES[(quarter + 1) % 4]}")
    spice.figure("band", band)
    spice.figure("vtune_v", volts)
    spice.figure("frequency_mhz", frequency / 1e6)
    for index, phase in enumerate(PHASES):
        spice.figure(f"spacing_{phase}_ps", np.mean(spacings[:, index]) * 1e12)
    spice.figure("quad_error_ps", abs(worst) * 1e12)


if __name__ == "__main__":
    main()
