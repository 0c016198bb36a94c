import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clockgen import decks, measure, spice, switching  # noqa: E402

TARGET = 800e6
VTUNE = 0.85
SWEEP_BANDS = (4, 5, 6, 7)
# The ring starts fast and slows down for over 100 ns while its tuning current settles, so the decks go on from
# a ring that has run that long: the band sweep, then the chosen band alone, whose period is taken just before the
# decks start from its end state.
SWEEP_START = decks.RING_ENABLE + 80e-9
BAND_SET = 1e-9
SETTLE = 30e-9
SETTLE_WINDOW = 16e-9
RESET_END = 1e-9
LEAD = 14e-9  # the tile clock opens about 9 ns after the release
# The release and the opening of the output are the same in every deck, so they run once in a deck of their own,
# which ends a few ring cycles before the first switch and writes every node for the case decks to start from.
OPENED = LEAD - 4e-9
# Where the count is known, a request is placed half a period or more after the last fall of the selected clock
# that must not capture it and before the last that may, and the next request may follow once its wrap has
# passed. A switch's window is then judged on past the next request until its new phases are whole, a tile period
# and the figure below in ring periods after its wrap. A switch judged against a longer period than the last one
# waits for those phases, so that none of them is judged against the longer period. After the long reset's clear
# or a band change the count is not known, and a switch waits out the latency to the latest wrap.
LATENCY = 8  # ring cycles from a control edge to the wrap that applies it, with margin
# en and sw_rst_b close the output within 6.4 ring cycles and open it within 6.8 (last runs at every corner), so
# their switches wait a cycle less than a select or ratio step.
GATE_LATENCY = 7
STEP_WHOLE = 1.75  # the stretched low of a select step ends 1.75 periods after its wrap
OPEN_WHOLE = 1.5
CLOSE_WHOLE = 1.0  # no tile period, the last high phase ends at the wrap
# A case's k-th switch lands k/8 of a ring period on. Consecutive eighths keep their order when the ring drifts
# from the planned period, up to 1.7% of a period per switch.
OFFSET = 1 / 8
# The long reset is held past the delayed clear, which is measured on the switch box alone at the same corner.
CLEAR_FALL = 41e-9  # the delay node recharges fully first, which gives the longest delay
CLEAR_STOP = CLEAR_FALL + 120e-9
CLEAR_MARGIN = 5e-9
# Step limit of every deck that runs the ring, so that the period planned from the ring deck holds in the case
# decks. The accuracy of the phases at this limit is in the note "Switch bench: CPU time of the lean switch
# box".
STEP = 40e-12
STAND_INS = ("xload_p0.", "xload_p90.", "xload_p180.", "xload_p270.")  # the sweep's loads where the switch box sits
CONTROLS = ("sel0", "sel1", "div0", "div1", "en", "sw_rst_b", "band0", "band1", "band2")
GRAY = ((0, 0), (1, 0), (1, 1), (0, 1))  # (sel0, sel1) for p0, p90, p180, p270
RATIO_CODE = {1: (0, 0), 2: (1, 0), 4: (1, 1)}  # (div0, div1)

# Switches each case must make, and whether its edges must land in every eighth of the ring period. Band edges
# reach the ring directly and are not retimed, so their landing is printed only.
CASES = {
    "sel_div1": (8, True),
    "sel_div2": (2, False),
    "sel_div4": (2, False),
    "ratio": (8, True),
    "enable": (8, True),
    "reset": (8, True),
    "band": (2, False),
    "jump": (2, False),
}


@dataclass
class Switch:
    case: str
    time: float
    old: tuple  # (ratio, open) before the switch
    new: tuple
    retune: bool
    load: float = None  # the wrap planned to apply it, where the count is known
    until: float = None  # end of its window, past the next switch where its new phases come later
    sel: tuple = None  # (old, new) phase select


@dataclass
class Plan:
    """The control levels of one deck, built in time order, and the switches of every case in it. Times count
    from the end of the opening deck, and counts holds how many switches of each case the deck has made, which
    sets the landing position of the next one. wrap is a fall of the selected clock at which the count wrapped,
    while the count is known."""
    name: str
    band: int
    period: float
    wrap: float = None
    stretch: float = 0.0  # extra low of the selected clock in the cycle after wrap
    ratio: int = 1
    sel: int = 0
    enabled: bool = True
    released: bool = True
    time: float = LEAD - OPENED
    wait: float = 0.0
    load: float = None
    whole: float = None
    basis: int = None  # the faster tile period of the last switch, in ring periods
    held: float = None  # the long reset's request
    levels: dict = field(default_factory=dict)
    switches: list = field(default_factory=list)
    counts: dict = field(default_factory=dict)

    def __post_init__(self):
        self.first = self.time
        self.levels = {name: [(0.0, False)] for name in CONTROLS}
        self.levels["en"] = [(0.0, True)]
        self.levels["sw_rst_b"] = [(0.0, True)]
        for bit in range(3):
            self.levels[f"band{bit}"] = [(0.0, bool(self.band >> bit & 1))]

    def state(self):
        return self.ratio, self.enabled and self.released

    def switch(self, case, changes, cycles, align=True, update=None, whole=None, basis=None,
               capture=switching.LOAD_CAPTURE):
        """Move to this case's next landing position, apply the changes, and keep the output still for `cycles`
        ring periods. Where the count is known, the landing is the first in a window before a wrap that follows
        the last switch's new phases, and the output is still for `whole` periods after its own wrap. basis is
        the switch's faster tile period in ring periods."""
        landing = None
        if align:
            count = self.counts.get(case, 0)
            self.counts[case] = count + 1
            landing = count * OFFSET
        load = None
        if landing is not None and self.wrap is not None:
            earliest = self.time + self.wait
            settled = earliest
            if self.load is not None:
                earliest = max(earliest, self.load + 0.1 * self.period if basis <= self.basis else self.whole)
                settled = self.whole
            self.time, load = switching.wrap_request(earliest, settled, self.wrap, self.period, self.first, landing,
                                                     capture, self.stretch)
            self.wrap, self.stretch = load, 0.0
        else:
            self.time = max(self.time + self.wait, self.whole if self.whole is not None else -np.inf)
            if landing is not None:
                elapsed = (self.time - self.first) / self.period
                self.time += ((landing - elapsed) % 1.0) * self.period
        old, sel = self.state(), self.sel
        for control, high in changes:
            self.levels[control].append((self.time, bool(high)))
        if update:
            update()
        self.load, self.basis = load, basis
        self.whole = None if load is None else load + whole * self.period
        self.switches.append(Switch(case, self.time, old, self.state(), not align, load, self.whole, (sel, self.sel)))
        self.wait = 0.0 if load is not None else cycles * self.period

    def step(self, case):
        old = GRAY[self.sel]
        new = GRAY[(self.sel + 1) % 4]
        bit = 0 if old[0] != new[0] else 1
        self.switch(case, [(f"sel{bit}", new[bit])], LATENCY + self.ratio,
                    update=lambda: setattr(self, "sel", (self.sel + 1) % 4), whole=STEP_WHOLE + self.ratio,
                    basis=self.ratio, capture=switching.SELECT_CAPTURE)
        # the selected clock's low after the fall in count 1 grows by a quarter period, and so do the later wraps
        if self.wrap is not None:
            self.stretch = self.period / 4

    def divide(self, ratio):
        old, new = RATIO_CODE[self.ratio], RATIO_CODE[ratio]
        changed = [bit for bit in range(2) if old[bit] != new[bit]]
        if len(changed) != 1:
            raise ValueError(f"/{self.ratio} to /{ratio} is not a one-bit step")
        cycles = LATENCY + max(self.ratio, ratio)
        self.switch("ratio", [(f"div{changed[0]}", new[changed[0]])], cycles, update=lambda: setattr(self, "ratio", ratio),
                    whole=OPEN_WHOLE + ratio, basis=min(self.ratio, ratio))

    def gated_whole(self, opening):
        return OPEN_WHOLE + self.ratio if opening else CLOSE_WHOLE

    def enable(self, high):
        self.switch("enable", [("en", high)], GATE_LATENCY + self.ratio, update=lambda: setattr(self, "enabled", high),
                    whole=self.gated_whole(high and self.released), basis=self.ratio)

    def reset(self, low, hold=None):
        cycles = hold / self.period if hold else GATE_LATENCY + self.ratio
        self.switch("reset", [("sw_rst_b", not low)], cycles, update=lambda: setattr(self, "released", not low),
                    whole=self.gated_whole(not low and self.enabled), basis=self.ratio)
        if hold:
            # the delayed clear acts during the hold and clears the count, so the release waits out the hold
            self.wait, self.wrap, self.held = hold, None, self.time

    def retune(self, case, band, slowdown):
        """Change the band at once, as the controller does, and wait one tile period of the slower ring and two
        ring cycles, or long enough for two periods of the slower ring after the three cycles that the new period
        is measured from."""
        changes = [(f"band{bit}", band >> bit & 1) for bit in range(3) if (band >> bit & 1) != (self.band >> bit & 1)]
        self.band = band
        self.switch(case, changes, max(self.ratio * slowdown + 2, 3 + 2 * slowdown), align=False)
        self.wrap = None

    def stop(self):
        return max(self.time + self.wait, self.whole if self.whole is not None else -np.inf)


def plans(band, period, long_reset, wrap):
    """The case decks, which run side by side. Every control moves one bit at a time, as the controller does, and
    a band change is made only under the safe ratio. Each deck holds several sequences, each started at /1 with
    the output open, so that only two decks pay the switch box's set-up. wrap is a wrap of the count before the
    decks start."""
    divide = Plan("divide", band, period, wrap)
    for _ in range(8):
        divide.step("sel_div1")
    for _ in range(2):
        for step in (2, 4, 2, 1):
            divide.divide(step)
    divide.divide(2)
    for _ in range(2):
        divide.step("sel_div2")
    divide.divide(4)
    for _ in range(2):
        divide.step("sel_div4")
    # the ring jumps by two bands (about 44%) while /4 is in force, as in a relock from N = 11 to 16
    divide.retune("jump", max(band - 2, 0), 1.6)
    divide.retune("jump", band, 1.6)

    # the long reset clears the count, so it comes after the short ones
    reset = Plan("reset", band, period, wrap)
    for _ in range(4):
        reset.enable(False)
        reset.enable(True)
    for _ in range(3):
        reset.reset(True)
        reset.reset(False)
    reset.reset(True, hold=long_reset)
    reset.reset(False)
    # N = 16 to 8 and back to 16 (four bands, about 2.1 times), with /2 in force as the safe ratio of /1
    reset.divide(2)
    reset.retune("band", max(band - 4, 0), 2.4)
    reset.retune("band", band, 2.4)
    return [reset, divide]


CORE = ("xoring vdd 0 vtune band0 band1 band2 ring_en ib_ring o0 o45 o90 o135 o180 o225 o270 o315 ring\n"
        "xophbuf vdd 0 o0 o45 o90 o135 o180 o225 o270 o315 p0 p90 p180 p270 pdiv phbuf\n"
        "xbias vdd 0 ib_cp ib_amp ib_ring bias\n"
        "xcpdiode_p1 ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
        "xcpdiode_p2 ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1\n"
        "xload_pdiv pdiv vdd 0 bench_stage\n")
OUTPUT = ("xswbox vdd 0 p0 p90 p180 p270 sel0 sel1 div0 div1 en sw_rst_b tck swbox\n"
          "xtbuf vdd 0 tck tclk tbuf\ncload tclk 0 100f\n")
OUTPUT_NODES = ("xswbox.", "xtbuf.", "tck", "tclk")
APPLIED = ("a1", "a2", "a4", "g0", "g1")  # the ratio and enable in force, and the phase select


def applied_state(state, sel):
    ratio, opened = state
    return (opened and ratio == 1, opened and ratio == 2, opened and ratio == 4, *GRAY[sel])


def opening_deck(where, band, state, cleared):
    """The settled ring with the switch box added, released at RESET_END, up to OPENED, writing every node at its
    end. The ring's instance names are the sweep's, so that its nodes carry over. The switch box and tile buffer
    start from the cleared state of the delayed-clear deck, whose controls are the same at its start."""
    vdd = where.vdd
    text = spice.preamble(where, "switch bench, switch box release") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += f"vtune tune_src 0 {VTUNE}\nrtune tune_src vtune 10k\n"
    text += decks.level_source("ring_en", "ring_en", [(0, True)], vdd)
    levels = {name: [(0.0, False)] for name in CONTROLS}
    levels["en"] = [(0.0, True)]
    levels["sw_rst_b"] = [(0.0, False), (RESET_END, True)]
    for bit in range(3):
        levels[f"band{bit}"] = [(0.0, bool(band >> bit & 1))]
    for name in CONTROLS:
        text += decks.level_source(name, name, levels[name], vdd)
    # The switch box's nodes that follow the phases start at the clear deck's levels and settle within picoseconds,
    # while the flops are still cleared and tck is held low.
    text += CORE + OUTPUT + spice.initial_conditions({**cleared, **state})
    return text + spice.control(f"tran 5p {OPENED:.4e} 0 {STEP:.3e}", "switch_opening.txt",
                                "v(tclk) v(p0) v(xswbox.rst_bd) v(xswbox.c) v(xswbox.zero) v(xswbox.q0) v(xswbox.q1)",
                                spice.snapshot(0.0, 1e-12, "switch_opening_start.txt")
                                + end_state(OPENED, "switch_opening_state.txt"))


def opening(where, band, state, cleared, period):
    """Every node at OPENED, the switch box's included, and the last wrap of the count before it, counted from
    OPENED."""
    time, wave = spice.simulate(where, opening_deck(where, band, state, cleared), "switch_opening",
                                ["tclk", "p0", "cleared_b", "clock", "zero", "q0", "q1"])
    spice.check_hand_over(state, spice.read_snapshot(where.folder / "switch_opening_start.txt", row=0))
    # The selected clock starts about 3 ns after the release, so the deck may end before its first wrap. The wrap
    # is then taken back from the count, and any wrap flag seen must agree with it.
    half = where.vdd / 2
    falls, counts = switching.counts_at_falls(time, wave["clock"], [wave["q0"], wave["q1"]], half)
    wrap = switching.last_wrap(falls, counts, period)
    flagged = switching.wraps(time, wave["clock"], wave["zero"], half)
    flagged = flagged[flagged > falls[-3] - period / 2]
    if np.any(np.abs((flagged - wrap + period) % (4 * period) - period) > 0.1 * period):
        raise measure.MeasureError("the wrap flag and the count disagree in the opening deck")
    return spice.read_snapshot(where.folder / "switch_opening_state.txt"), wrap - OPENED


def deck(where, plan, state):
    """One plan on the ring, phase buffer, switch box and tile buffer, from the opening deck's end state. The
    divider plays no part in a switch, so pdiv carries only the divider's input stage, as in the switch box reset
    bench."""
    vdd = where.vdd
    text = spice.preamble(where, f"switch bench, {plan.name} deck") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += f"vtune tune_src 0 {VTUNE}\nrtune tune_src vtune 10k\n"
    text += decks.level_source("ring_en", "ring_en", [(0, True)], vdd)
    for name in CONTROLS:
        text += decks.level_source(name, name, plan.levels[name], vdd)
    text += CORE + OUTPUT + spice.initial_conditions(state)
    return text + spice.control(f"tran 5p {plan.stop():.4e} 0 {STEP:.3e}", f"switch_{plan.name}.txt",
                                "v(tclk) v(p0) v(xswbox.rst_bd) " + " ".join(f"v(xswbox.{node})" for node in APPLIED),
                                spice.snapshot(0.0, 1e-12, f"switch_{plan.name}_start.txt"))


def clear_deck(where):
    """The switch box alone with its phases held low: cleared, released, then sw_rst_b low until the delayed
    clear acts. Every node at its start is written for the opening deck."""
    vdd = where.vdd
    text = spice.preamble(where, "switch bench, delayed clear") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    for name in ("p0", "p90", "p180", "p270", "sel0", "sel1", "div0", "div1"):
        text += decks.level_source(name, name, [(0, False)], vdd)
    text += decks.level_source("en", "en", [(0, True)], vdd)
    text += decks.level_source("sw_rst_b", "sw_rst_b", [(0, False), (RESET_END, True), (CLEAR_FALL, False)], vdd)
    # nothing moves but the delay node's slow ramp, so a coarse step will do
    return text + OUTPUT + spice.control(f"tran 5p {CLEAR_STOP:.4e} 0 500p", "switch_clear.txt", "v(xswbox.rst_bd)",
                                         spice.snapshot(0.0, 1e-12, "switch_clear_start.txt"))


def clear_delay(where):
    """The delayed clear's delay, and the switch box's and tile buffer's nodes at the deck's start."""
    time, wave = spice.simulate(where, clear_deck(where), "switch_clear", ["cleared_b"])
    falls = measure.crossings(time, wave["cleared_b"], where.vdd / 2, "fall")
    falls = falls[falls > CLEAR_FALL]
    if falls.size != 1:
        raise measure.MeasureError(f"the delayed clear acted {falls.size} times in {CLEAR_STOP * 1e9:.0f} ns, not once")
    start = spice.read_snapshot(where.folder / "switch_clear_start.txt", row=0)
    cleared = {node: volts for node, volts in start.items() if node.startswith(OUTPUT_NODES)}
    if not any(node.startswith("xswbox.") for node in cleared):
        raise measure.MeasureError("the delayed-clear deck's start state holds no switch box node")
    return float(falls[0] - CLEAR_FALL), cleared


def end_state(stop, table):
    """Control lines that write every vector at stop. linearize refuses a step that rounds to more than its span,
    so the step is a little short of it."""
    return (f"setplot tran1\nlet lin-tstart = {stop - 1e-12:.9e}\nlet lin-tstop = {stop:.9e}\n"
            f"let lin-tstep = 0.999e-12\nlinearize\nset wr_vecnames\nwrdata {table} all\n")


@dataclass
class HandOverSweep(decks.Sweep):
    """The band sweep at the case decks' step limit, which also writes every node at its end."""

    def deck(self, where, name):
        stop = self.times(len(self.settings) - 1)[2]
        text = super().deck(where, name).replace(".endc", end_state(stop, f"{name}_state.txt") + ".endc")
        limit = f"{stop:.4e} 0 20p\n"
        if text.count(limit) != 1:
            raise measure.MeasureError("the band sweep's deck has no transient line with a 20 ps step limit")
        return text.replace(limit, f"{stop:.4e} 0 {STEP:.3e}\n")


def choose_band(where):
    """The slowest swept band at or above the target at VTUNE, or the fastest one, and the ring's state at the
    sweep's end."""
    sweep = HandOverSweep([(band, VTUNE) for band in SWEEP_BANDS], settle=4e-9, window=10e-9, start=SWEEP_START)
    frequencies, _, _ = sweep.run(where, "bands")
    for band, frequency in zip(SWEEP_BANDS, frequencies):
        print(f"# band {band}: {frequency / 1e6:.1f} MHz at {VTUNE} V")
    fast = [index for index, frequency in enumerate(frequencies) if frequency >= TARGET]
    index = fast[0] if fast else int(np.argmax(frequencies))
    return SWEEP_BANDS[index], float(frequencies[index]), spice.read_snapshot(where.folder / "bands_state.txt")


def settle(where, band, state):
    """The loaded ring from the sweep's end, moved to the chosen band: its period over the last SETTLE_WINDOW, and
    its end state without the loads that the switch box replaces."""
    vdd = where.vdd
    text = spice.preamble(where, "switch bench, ring at the chosen band") + f'.include "{decks.BENCH_PARTS}"\n'
    text += "vdd vdd 0 {vdd}\n"
    text += f"vtune tune_src 0 {VTUNE}\nrtune tune_src vtune 10k\n"
    text += decks.level_source("ring_en", "ring_en", [(0, True)], vdd)
    for bit in range(3):
        text += decks.level_source(f"band{bit}", f"band{bit}", [(0, bool(SWEEP_BANDS[-1] >> bit & 1)),
                                                                 (BAND_SET, bool(band >> bit & 1))], vdd)
    text += decks.oscillator_chain("vtune", ("band0", "band1", "band2")) + spice.initial_conditions(state)
    text += spice.control(f"tran 5p {SETTLE:.4e} 0 {STEP:.3e}", "settle.txt", "v(p0)",
                          spice.snapshot(0.0, 1e-12, "settle_start.txt") + end_state(SETTLE, "settle_state.txt"))
    time, wave = spice.simulate(where, text, "settle", ["p0"])
    spice.check_hand_over(state, spice.read_snapshot(where.folder / "settle_start.txt", row=0))
    rises = measure.crossings(time, wave["p0"], vdd / 2, "rise")
    period = 1 / measure.frequency(rises, SETTLE - SETTLE_WINDOW, SETTLE)
    end = spice.read_snapshot(where.folder / "settle_state.txt")
    end = {node: volts for node, volts in end.items() if not node.startswith(STAND_INS)}
    if not any(node.startswith("xoring.") for node in end):
        raise measure.MeasureError("the settled ring's end state holds no ring node")
    return period, end


def main():
    where = spice.corner()
    with ThreadPoolExecutor(spice.workers(2)) as pool:
        sweep = pool.submit(choose_band, where)
        clear = pool.submit(clear_delay, where)
        band, frequency, state = sweep.result()
        delay, cleared = clear.result()
    spice.figure("ring_mhz", frequency / 1e6)
    period, state = settle(where, band, state)
    print(f"# ring at band {band}, {VTUNE} V, {period * 1e12:.1f} ps once settled; delayed clear {delay * 1e9:.1f} ns "
          "on the switch box alone")
    state, wrap = opening(where, band, state, cleared, period)
    decks_planned = plans(band, period, delay + CLEAR_MARGIN, wrap)

    def one(plan):
        name = f"switch_{plan.name}"
        table = spice.simulate(where, deck(where, plan, state), name, ["tclk", "p0", "cleared_b", *APPLIED])
        spice.check_hand_over(state, spice.read_snapshot(where.folder / f"{name}_start.txt", row=0))
        return table

    # longest first, so that capped workers finish together
    order = sorted(decks_planned, key=lambda plan: plan.stop(), reverse=True)
    with ThreadPoolExecutor(spice.workers(len(order))) as pool:
        done = dict(zip((plan.name for plan in order), pool.map(one, order)))
    tables = [done[plan.name] for plan in decks_planned]

    half = where.vdd / 2
    shares = {case: [] for case in CASES}
    ring_shares = {case: [] for case in CASES}
    landings = {case: [] for case in CASES}
    for plan, (time, wave) in zip(decks_planned, tables):
        rises = measure.crossings(time, wave["tclk"], half, "rise")
        falls = measure.crossings(time, wave["tclk"], half, "fall")
        ring_rises = measure.crossings(time, wave["p0"], half, "rise")
        ring_falls = measure.crossings(time, wave["p0"], half, "fall")
        times = [switch.time for switch in plan.switches]
        ends = times[1:] + [time[-1]]
        ring_period = switching.steady_period(ring_rises, 0, times[0], count=8)
        if ring_period is None:
            raise measure.MeasureError(f"the ring did not run before the first switch of the {plan.name} deck")
        print(f"# {plan.name} deck: ring period {plan.period * 1e12:.1f} ps planned, {ring_period * 1e12:.1f} ps "
              f"before the first switch, {np.median(np.diff(ring_rises[-9:])) * 1e12:.1f} ps at the end")

        # tile periods from the ring's own period on each side and the ratio in force
        old_ring, new_ring = [], []
        for switch, until in zip(plan.switches, ends):
            before = switching.steady_period(ring_rises, switch.time - 8 * plan.period, switch.time)
            after = switching.steady_period(ring_rises, switch.time + 3 * plan.period, until) if switch.retune else before
            if before is None or after is None:
                raise measure.MeasureError(f"the ring did not run around the switch at {switch.time:.4g} s")
            old_ring.append(before)
            new_ring.append(after)
        old = [ring * switch.old[0] if switch.old[1] else None for switch, ring in zip(plan.switches, old_ring)]
        new = [ring * switch.new[0] if switch.new[1] else None for switch, ring in zip(plan.switches, new_ring)]
        windows = [switch.until if switch.until is not None and switch.until > until else None
                   for switch, until in zip(plan.switches, ends)]
        results = switching.switch_shares(rises, falls, times, time[-1], old, new, windows)
        fractions, _ = switching.landing_positions(ring_rises, times)
        for switch, result, fraction in zip(plan.switches, results, fractions):
            shares[switch.case].append(result[0])
            landings[switch.case].append(fraction)
            wrapped = "" if switch.load is None else f", wrap {(switch.load - switch.time) / plan.period:.2f} periods on"
            print(f"# {plan.name} {switch.time * 1e9:7.2f} ns {switch.case:8s} /{switch.old[0]} to /{switch.new[0]} "
                  f"at {fraction:.3f} of the ring period{wrapped}: {result[1] * 1e12:.0f} ps, {result[0] * 100:.1f}%")

        # Each switch placed before a known wrap must show its new state there. A count later it would merge with
        # the next one.
        planned = [switch for switch in plan.switches if switch.load is not None]
        late = switching.applied(time, [wave[node] for node in APPLIED], [switch.load for switch in planned],
                                 [applied_state(switch.old, switch.sel[0]) for switch in planned],
                                 [applied_state(switch.new, switch.sel[1]) for switch in planned], plan.period, half)
        if late:
            missed = ", ".join(f"{planned[index].case} at {planned[index].time * 1e9:.2f} ns" for index in late[:3])
            raise measure.MeasureError(f"{len(late)} switches of the {plan.name} deck were not applied at their wrap: {missed}")
        print(f"# {plan.name} deck: {len(planned)} switches applied at their planned wraps")

        # the ring's own phases around a band change show any extra edge
        retuned = [index for index, switch in enumerate(plan.switches) if switch.retune]
        if retuned:
            ring_results = switching.switch_shares(ring_rises, ring_falls, [times[i] for i in retuned], time[-1],
                                                   [old_ring[i] for i in retuned], [new_ring[i] for i in retuned])
            for index, result in zip(retuned, ring_results):
                ring_shares[plan.switches[index].case].append(result[0])

        if plan.name == "reset":
            cleared = measure.crossings(time, wave["cleared_b"], half, "fall")
            if cleared.size != 1:
                raise measure.MeasureError(f"the delayed clear acted {cleared.size} times in the reset deck, not once")
            spice.figure("reset_clear_ns", (cleared[0] - plan.held) * 1e9)

    worst = 1.0
    missing = []
    for case, (wanted, retimed) in CASES.items():
        made = len(shares[case])
        occupied = switching.occupied(landings[case])
        print(f"# {case}: {made} switches at {occupied} distinct eighths of the ring period")
        spice.figure(f"{case}_switches", made)
        spice.figure(f"{case}_positions", occupied)
        if made < wanted or (retimed and occupied < 8):
            missing.append(case)
        if made:
            spice.figure(f"{case}_min_phase_pct", min(shares[case]) * 100)
            worst = min(worst, min(shares[case]))
        if ring_shares[case]:
            spice.figure(f"{case}_ring_min_phase_pct", min(ring_shares[case]) * 100)
    spice.figure("min_phase_pct", worst * 100)
    if missing:
        raise measure.MeasureError(f"too few switches or landing positions in {', '.join(missing)}")


if __name__ == "__main__":
    main()
