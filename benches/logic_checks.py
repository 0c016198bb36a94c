from dataclasses import dataclass

REF_PERIOD = 20e-9
FREF = 50e6
RATIO = {0b00: 1, 0b01: 2, 0b11: 4}
GRAY_NEXT = {0b00: 0b01, 0b01: 0b11, 0b11: 0b10, 0b10: 0b00}
ADDR_CTRL_N = 0x00
ADDR_CTRL_CLK = 0x01
ADDR_STATUS = 0x02
ADDR_TABLE0 = 0x04
ADDR_IRQ = 0x10
STATE_FAIL = 13
SAME_TIME = 1e-12
STOP_GAP = 40e-9          # two ref cycles
LATE_RESET = 60e-9        # three ref cycles
# Ref edges reach the digital side up to 1 ps early, on its 1 ps time step, so one ref cycle between two
# controller edges can read 19.999 ns.
EDGE_TOLERANCE = 10e-12


class CheckError(RuntimeError):
    pass


@dataclass
class Check:
    name: str
    ok: bool
    detail: str


class Signal:
    """One controller output as a list of (time, value) changes; the value holds until the next change, and
    None stands for an unknown value."""

    def __init__(self, name, changes):
        if not changes:
            raise CheckError(f"output {name} has no value in the trace")
        times = [time for time, _ in changes]
        if any(later < earlier for earlier, later in zip(times, times[1:])):
            raise CheckError(f"output {name} has changes out of time order")
        self.name = name
        self.changes = [(float(time), None if value is None else int(value)) for time, value in changes]

    def at(self, time):
        """The value in force at time, after every change made at that instant."""
        value = None
        for when, new in self.changes:
            if when > time + SAME_TIME:
                break
            value = new
        return value

    def before(self, time):
        """The value in force just before time."""
        value = None
        for when, new in self.changes:
            if when >= time - SAME_TIME:
                break
            value = new
        return value

    def steps(self, start=0.0):
        """(time, old, new) for every change of value from start on."""
        found = []
        for (_, old), (when, new) in zip(self.changes, self.changes[1:]):
            if new != old and when >= start:
                found.append((when, old, new))
        return found

    def rises(self, start=0.0):
        return [when for when, old, new in self.steps(start) if not old and new]

    def falls(self, start=0.0):
        return [when for when, old, new in self.steps(start) if old and not new]


def signals(trace):
    return {name: Signal(name, changes) for name, changes in trace.outputs.items()}


def writes(stimulus):
    """(time, addr, data) of every register write in a stimulus of (time, input, value) entries."""
    state = {"wr": 0, "addr": 0, "wdata": 0}
    found = []
    for time, name, value in sorted(stimulus, key=lambda entry: entry[0]):
        state[name] = int(value)
        if name == "wr" and value:
            found.append((time, state["addr"], state["wdata"]))
        elif name in ("addr", "wdata") and state["wr"]:
            found[-1] = (found[-1][0], state["addr"], state["wdata"])
    return found


def resets(stimulus):
    """(fall, rise) of every low pulse of rst_b, the one from time zero included."""
    level = 1
    pulses = []
    for time, name, value in sorted(stimulus, key=lambda entry: entry[0]):
        if name != "rst_b":
            continue
        if level and not value:
            pulses.append([time, None])
        elif level == 0 and value and pulses:
            pulses[-1][1] = time
        level = int(value)
    return [(fall, rise) for fall, rise in pulses]


def in_reset(time, pulses):
    """Within a reset pulse or the three ref cycles after it, in which the late reset of the ring enable and
    the switch-box codes can still act."""
    return any(fall - SAME_TIME <= time <= (rise if rise is not None else float("inf")) + LATE_RESET
               for fall, rise in pulses)


def ratio_code(data):
    code = data & 0b11
    return 0b11 if code == 0b10 else code


# RULES CHECKED IN EVERY SCENARIO

def control_steps(out, start=0.0, stimulus=()):
    """S3: outside reset, sel and div change one bit at a time, div never takes 10, sel steps one quarter
    forward, and two sel steps are at least one tile-clock period apart."""
    problems = []
    pulses = resets(stimulus)
    changes = sorted([(when, "sel", old, new) for when, old, new in out["sel"].steps(start)
                      if not in_reset(when, pulses)]
                     + [(when, "div", old, new) for when, old, new in out["div"].steps(start)
                        if not in_reset(when, pulses)])
    index = 0
    while index < len(changes):
        group = [changes[index]]
        while index + len(group) < len(changes) and changes[index + len(group)][0] - group[0][0] <= SAME_TIME:
            group.append(changes[index + len(group)])
        if any(old is None or new is None for _, _, old, new in group):
            problems.append(f"unknown sel or div at {group[0][0] * 1e6:.3f} us")
            index += len(group)
            continue
        bits = sum(bin(old ^ new).count("1") for _, _, old, new in group)
        if bits > 1:
            problems.append(f"{bits} control bits changed together at {group[0][0] * 1e6:.3f} us")
        index += len(group)
    for when, old, new in out["div"].steps(start):
        if new == 0b10 and not in_reset(when, pulses):
            problems.append(f"div took 10 at {when * 1e6:.3f} us")
    last = None
    for when, old, new in out["sel"].steps(start):
        if old is None or new is None or in_reset(when, pulses):
            continue
        if new != GRAY_NEXT[old]:
            problems.append(f"sel stepped {old:02b} to {new:02b} at {when * 1e6:.3f} us")
        n_code = out["n"].at(when)
        tile_period = RATIO.get(out["div"].at(when), 4) / ((8 + n_code) * FREF)
        if last is not None and when - last < tile_period:
            problems.append(f"sel steps {(when - last) * 1e9:.1f} ns apart at {when * 1e6:.3f} us")
        last = when
    return Check("one control bit at a time (S3)", not problems, "; ".join(problems[:3]) or
                 f"{len(changes)} control changes")


def safe_state(out, stimulus):
    """R9 and S4: every change of n, band or pump outside reset comes with hold set, and with the tile clock
    either held low or running at twice the larger of the ratio in force and the requested one."""
    problems = []
    pulses = resets(stimulus)
    written = writes(stimulus)
    changes = sorted({when for name in ("n", "band", "pump") for when, _, _ in out[name].steps()})
    for when in changes:
        if in_reset(when, pulses):
            continue
        if out["hold"].at(when) != 1:
            problems.append(f"code changed without hold at {when * 1e6:.3f} us")
        if out["en"].at(when) != 1:
            continue
        requests = [(time, addr, data) for time, addr, data in written
                    if addr in (ADDR_CTRL_N, ADDR_CTRL_CLK) and time < when]
        clock_writes = [data for time, addr, data in requests if addr == ADDR_CTRL_CLK]
        requested = ratio_code(clock_writes[-1]) if clock_writes else 0b00
        present = out["div"].at(requests[-1][0]) if requests and out["en"].at(requests[-1][0]) == 1 else 0b00
        larger = max(RATIO[requested], RATIO.get(present, 4))
        running = RATIO.get(out["div"].at(when), 0)
        if larger == 4 or running < 2 * larger:
            problems.append(f"code changed at {when * 1e6:.3f} us with the tile clock at /{running}, "
                            f"safe state {'held low' if larger == 4 else f'/{2 * larger}'}")
    return Check("safe state before any code change (R9, S4)", not problems,
                 "; ".join(problems[:3]) or f"{len(changes)} code changes")


def opened_after_lock(out, stimulus=()):
    """S2: outside reset, en opens, and div moves to a smaller ratio, only while lock is declared."""
    pulses = resets(stimulus)
    problems = [f"en opened without lock at {when * 1e6:.3f} us" for when in out["en"].rises()
                if out["locked"].at(when) != 1]
    problems += [f"div lowered without lock at {when * 1e6:.3f} us" for when, old, new in out["div"].steps()
                 if RATIO.get(new, 4) < RATIO.get(old, 4) and out["locked"].at(when) != 1
                 and not in_reset(when, pulses)]
    return Check("tile clock reopened only after lock (S2)", not problems, "; ".join(problems[:3]) or
                 f"{len(out['en'].rises())} openings")


def stopped_before_switch_reset(out, trace, stimulus):
    """S2: outside reset, sw_rst_b falls only with en low and the tile clock stopped low."""
    problems = []
    pulses = resets(stimulus)
    for when in out["sw_rst_b"].falls():
        if in_reset(when, pulses):
            continue
        if out["en"].at(when) != 0:
            problems.append(f"sw_rst_b fell with en high at {when * 1e6:.3f} us")
            continue
        rises = [edge for edge in trace.tile_rises if edge <= when]
        falls = [edge for edge in trace.tile_falls if edge <= when]
        if rises and (not falls or falls[-1] < rises[-1]):
            problems.append(f"sw_rst_b fell with the tile clock high at {when * 1e6:.3f} us")
        elif rises and when - rises[-1] < STOP_GAP:
            problems.append(f"sw_rst_b fell {(when - rises[-1]) * 1e9:.1f} ns after a tile-clock edge")
    return Check("tile clock stopped low before sw_rst_b (S2)", not problems, "; ".join(problems[:3]) or
                 f"{len(out['sw_rst_b'].falls())} switch-box resets")


def ratio_under_divider_reset(out, stimulus):
    """Q2: n changes only with div_rst_b low. Outside a reset pulse, div_rst_b has been low for a ref cycle
    before the change and stays low for a ref cycle after it, because the divider takes n only in reset."""
    problems = []
    pulses = resets(stimulus)
    changes = out["n"].steps()
    for when, old, new in changes:
        level = out["div_rst_b"].at(when)
        if level == 1 or (level is None and old is not None):
            problems.append(f"n changed {old} to {new} with div_rst_b {'high' if level else 'unknown'} at "
                            f"{when * 1e6:.3f} us")
            continue
        if level is None:
            continue
        held = [fall for fall in out["div_rst_b"].falls() if fall <= when + SAME_TIME]
        reset_pulse = any(fall - SAME_TIME <= when <= (rise if rise is not None else float("inf"))
                          for fall, rise in pulses)
        if not reset_pulse and held and when - held[-1] < REF_PERIOD - EDGE_TOLERANCE:
            problems.append(f"n changed {(when - held[-1]) * 1e9:.3f} ns after div_rst_b fell at "
                            f"{when * 1e6:.3f} us")
        # a rise undone at the same instant, as when a reset meets the releasing ref edge, releases nothing
        released = [rise for rise in out["div_rst_b"].rises(when - SAME_TIME) if out["div_rst_b"].at(rise) == 1]
        if released and released[0] - when < REF_PERIOD - EDGE_TOLERANCE:
            problems.append(f"divider released {(released[0] - when) * 1e9:.3f} ns after n changed at "
                            f"{when * 1e6:.3f} us")
    return Check("n changed only under divider reset (Q2)", not problems, "; ".join(problems[:3]) or
                 f"{len(changes)} changes of n")


def ring_stopped_after_en(out):
    """R6: ring_en falls only when en has been low for two ref cycles."""
    problems = [f"ring stopped at {when * 1e6:.3f} us with en low for less than two cycles"
                for when in out["ring_en"].falls()
                if out["en"].at(when) != 0 or out["en"].at(when - STOP_GAP + SAME_TIME) != 0]
    return Check("en low two cycles before the ring stops (R6)", not problems, "; ".join(problems[:3]) or
                 f"{len(out['ring_en'].falls())} ring stops")


def known_outputs(out, stimulus=()):
    """Every output has a known value from the first instant the trace reports on, when both resets are low."""
    start = min(signal.changes[0][0] for signal in out.values())
    problems = [f"{name} unknown at {when * 1e6:.3f} us" for name, signal in out.items()
                for when, value in signal.changes if value is None and when > start + SAME_TIME]
    problems += [f"{name} unknown at {start * 1e6:.3f} us" for name, signal in out.items()
                 if signal.at(start) is None]
    return Check("every output known from power-up", not problems, "; ".join(problems[:3]) or "all known")


def rules(trace, stimulus):
    out = signals(trace)
    return [known_outputs(out, stimulus), control_steps(out, stimulus=stimulus), safe_state(out, stimulus),
            ratio_under_divider_reset(out, stimulus), opened_after_lock(out, stimulus),
            stopped_before_switch_reset(out, trace, stimulus), ring_stopped_after_en(out)]


# SCENARIO CHECKS

def read_values(trace, addr, start=0.0):
    return [(time, data) for time, where, data in trace.reads if where == addr and time >= start]


def lock_within(out, start, limit, what):
    """Lock declared within limit of start."""
    rises = [when for when in out["locked"].rises(start) if when >= start]
    if out["locked"].at(start) == 1 and not rises:
        return Check(what, False, f"locked already set at {start * 1e6:.3f} us")
    if not rises:
        return Check(what, False, f"no lock within the run ({limit * 1e6:.1f} us allowed)")
    took = rises[0] - start
    return Check(what, took <= limit, f"locked {took * 1e6:.2f} us after {start * 1e6:.3f} us "
                                      f"(limit {limit * 1e6:.1f} us)")


def never_locked(out, start, what):
    rises = out["locked"].rises(start)
    return Check(what, not rises and out["locked"].at(start) != 1,
                 f"lock declared at {rises[0] * 1e6:.3f} us" if rises else "no lock declared")


def tile_frequency(trace, start, stop, expected, what, tolerance=0.01):
    """Tile-clock rising edges between start and stop give the expected frequency within tolerance."""
    edges = [edge for edge in trace.tile_rises if start <= edge <= stop]
    if len(edges) < 3:
        return Check(what, False, f"{len(edges)} tile-clock edges in {(stop - start) * 1e9:.0f} ns")
    measured = (len(edges) - 1) / (edges[-1] - edges[0])
    return Check(what, abs(measured / expected - 1) <= tolerance,
                 f"{measured / 1e6:.2f} MHz, expected {expected / 1e6:.2f} MHz")


def tile_held_low(trace, start, stop, what):
    edges = [edge for edge in trace.tile_rises if start <= edge <= stop]
    return Check(what, not edges, f"{len(edges)} tile-clock edges from {start * 1e6:.2f} to {stop * 1e6:.2f} us")


def irq_bits(trace, start, bits, what):
    """A read of IRQ after start shows every one of bits."""
    seen = 0
    for _, data in read_values(trace, ADDR_IRQ, start):
        seen |= data
    return Check(what, seen & bits == bits, f"IRQ reads gave {seen:04b}, expected {bits:04b} set")


def ends_failed(trace, out, start, what):
    """cal_fail set, irq high, no lock, and a late STATUS read in the failure state, so nothing hangs."""
    status = read_values(trace, ADDR_STATUS, start)
    final = status[-1][1] if status else None
    ok = (out["cal_fail"].changes[-1][1] == 1 and out["irq"].changes[-1][1] == 1
          and out["locked"].changes[-1][1] == 0 and final is not None and final >> 3 == STATE_FAIL
          and final & 0b10)
    return Check(what, ok, f"cal_fail {out['cal_fail'].changes[-1][1]}, irq {out['irq'].changes[-1][1]}, "
                           f"STATUS {'none' if final is None else f'{final:02x}'}")
