import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from contextlib import ExitStack, contextmanager
from dataclasses import dataclass
from pathlib import Path

from clockgen import measure

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"(?im)^(?:error|.*\berror:|.*singular matrix|.*timestep too small|.*could not find a valid modelname).*$")


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner():
    """The corner of this run, from the variables that signoff sets for a command bench."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff (signoff sim signoff/clockgen.toml BENCH)") from None


def preamble(where, title, method="trap", klu=True):
    """Title, models, the cells under test and the top level. KLU is about 1.7 times faster on the loaded ring,
    but ngspice's pole-zero and noise analyses refuse it."""
    options = f".option method={method}" + (" klu" if klu else "")
    return "\n".join([f"* {title}", f'.include "{where.header}"', f'.include "{where.netlist}"',
                      f'.include "{ROOT / "spice" / "clockgen.spice"}"', options, ""])


def control(analysis, table, probes, after=""):
    """The batch control block: one analysis, then the probes written to table beside one time column."""
    return f".control\n{analysis}\nset wr_singlescale\nwrdata {table} {probes}\n{after}.endc\n.end\n"


# STATE HAND-OVER
# A quiet stretch can run with a coarse step in a deck of its own, and the next deck starts from every node
# voltage at its end, held by .ic through the operating point.

def snapshot(start, stop, table):
    """Control lines, after a transient, that write every vector at start and at stop to table."""
    return (f"let lin-tstart = {start:.9e}\nlet lin-tstop = {stop:.9e}\nlet lin-tstep = {stop - start:.9e}\n"
            f"linearize\nset wr_vecnames\nwrdata {table} all\n")


def read_snapshot(path, row=-1):
    """Node voltages in one row of a snapshot table. Branch currents, device nodes (with #) and the time columns
    are left out."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"can't read {path}: {error}") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not lines or not rows:
        raise SimulationError(f"{path} holds no snapshot")
    names = lines[0].split()
    if any(len(values) != len(names) for values in rows):
        raise SimulationError(f"{path} has rows that don't match its {len(names)} names")
    try:
        values = [float(value) for value in rows[row]]
    except ValueError:
        raise SimulationError(f"{path} has a value that is not a number") from None
    state = {name: value for name, value in zip(names, values) if name != "time" and "#" not in name}
    if not state:
        raise SimulationError(f"{path} holds no node voltage")
    return state


def initial_conditions(state):
    """.ic lines that hold every node of state through the operating point."""
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in sorted(state.items()))


def check_hand_over(before, after, tolerance=5e-3):
    """The node voltages that a deck started from against those the previous deck ended with."""
    missing = sorted(set(before) - set(after))
    if missing:
        raise SimulationError(f"{len(missing)} nodes did not carry over, {', '.join(missing[:3])} among them")
    node = max(before, key=lambda name: abs(after[name] - before[name]))
    if abs(after[node] - before[node]) > tolerance:
        raise SimulationError(f"{node} started at {after[node]:.4f} V against {before[node]:.4f} V at the hand-over")


def run(deck, path, timeout_minutes=40):
    """Write and run one deck in batch mode in its own folder; any error line fails the run."""
    path = Path(path)
    path.write_text(deck)
    return run_here(path, timeout_minutes)


# MACHINE SHARE
# Every bench of a build runs its decks side by side, and a deck holding the divider, the switch box or the whole
# clock generator keeps 1 to 2 GB of device data, so all the benches of a sign-off run together could fill the
# machine's memory. Each deck takes one of a few slots kept in build/slots before ngspice starts, and a heavy deck
# first one of fewer heavy slots.
# CLOCKGEN_SLOTS names one folder for several checkouts that share the machine.
SLOTS = Path(os.environ.get("CLOCKGEN_SLOTS", ROOT / "build" / "slots"))
HEAVY = re.compile(r"(?im)^x\S*\s.*\s(?:swbox|div|clockgen)\s*$")
POLL = 0.5  # seconds between looks while a deck waits


def slot_counts():
    """Decks at once, and heavy decks at once: two more than the cores, and one for each 2.5 GB of memory."""
    cores = os.cpu_count() or 1
    try:
        memory = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    except (ValueError, OSError):
        memory = 8
    return cores + 2, max(1, min(cores + 2, int(memory / 2.5)))


def take_slot(kind, count, behind=0):
    """One free slot of kind, held until its file is closed, or None unless more than `behind` are free."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    free = []
    for index in range(count):
        handle = open(SLOTS / f"{kind}{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        free.append(handle)
        if len(free) > behind:
            break
    for handle in free[1:]:
        handle.close()
    if len(free) > behind:
        return free[0]
    if free:
        free[0].close()
    return None


# DECK COST
# Waiting decks queue by their expected cost, simulated time times transistors, so that the longest decks start first
# and the short ones fill in behind them.
INCLUDE = re.compile(r'(?im)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?')
TRANSISTOR = re.compile(r"(?i)^sky130_fd_pr__[np]fet")
TRAN = re.compile(r"(?im)^\s*tran\s+\S+\s+(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise SimulationError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def netlist_lines(text, folder, depth=0):
    """The deck's lines with every project file it includes in place; the kit's own files stay out."""
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        included = Path(found.group(1))
        if not included.is_absolute() and folder is not None:
            included = Path(folder) / included
        if depth < 4 and not str(included).startswith(kit) and included.is_file():
            lines += netlist_lines(included.read_text(errors="replace"), included.parent, depth + 1)
    return lines


def device_count(text, folder=None):
    """Transistors of the deck once every subcircuit of the project is expanded. Resistors and capacitors cost
    little beside them and are left out."""
    bodies, top, open_subcircuits, commands = {}, [], [], False
    for line in netlist_lines(text, folder):
        words = line.split()
        if not words or words[0][0] in "*+$;":
            continue
        head = words[0].lower()
        if head in (".control", ".endc"):
            commands = head == ".control"
        elif commands:
            continue
        elif head == ".subckt" and len(words) > 1:
            open_subcircuits.append((words[1].lower(), []))
        elif head == ".ends" and open_subcircuits:
            name, body = open_subcircuits.pop()
            bodies[name] = body
        elif not head.startswith(".") and head[0] not in "0123456789":
            (open_subcircuits[-1][1] if open_subcircuits else top).append(words)

    sizes = {}

    def size(name, depth=0):
        if name not in bodies or depth > 20:
            return int(bool(TRANSISTOR.search(name)))
        if name not in sizes:
            sizes[name] = count(bodies[name], depth + 1)
        return sizes[name]

    def count(body, depth):
        total = 0
        for words in body:
            if words[0][0].lower() == "x":
                names = [word for word in words[1:] if "=" not in word]
                total += size(names[-1].lower(), depth) if names else 1
            elif words[0][0].lower() == "m":
                total += 1
        return total

    return count(top, 0)


def deck_cost(deck, folder=None, stop=None):
    """Expected cost of a deck: its transient's length (or stop) in ns times its transistors."""
    if stop is None:
        found = TRAN.findall(deck)
        stop = max((spice_number(value) for value in found), default=1e-9)
    return stop * 1e9 * device_count(deck, folder)


# QUEUE
# A waiting deck holds a ticket file locked in SLOTS/queue, named by its kind, cost and arrival. It takes a slot
# only when fewer waiting decks rank above it than slots are free. A ticket that no process holds locked was left
# by a bench that died, and is removed by the first deck that meets it.

def rank(name):
    kind, cost, arrival, *_ = name.split("_")
    return kind, -float(cost), int(arrival), name


@contextmanager
def queue_turn():
    """The queue held still while one deck reads it and tries for a slot, so that a ticket can't arrive between
    the count of the decks ahead and the try."""
    queue = SLOTS / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    with open(SLOTS / "queue.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield


@contextmanager
def ticket(kind, cost):
    queue = SLOTS / "queue"
    queue.mkdir(parents=True, exist_ok=True)
    name = f"{kind}_{cost:.6e}_{time.time_ns()}_{os.getpid()}_{threading.get_ident()}"
    # The ticket is locked before it is given its name, so a named ticket that can be locked is a dead one
    scratch = queue / f".{name}"
    handle = open(scratch, "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        with queue_turn():
            scratch.rename(queue / name)
        yield name
    finally:
        (queue / name).unlink(missing_ok=True)
        scratch.unlink(missing_ok=True)
        handle.close()


def alive(path):
    """Whether a process still holds the ticket; a dead one is removed."""
    try:
        handle = open(path)
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        path.unlink(missing_ok=True)
        return False


def waiting_ahead(mine, most):
    """Live tickets that rank above mine in its own queue, counted up to most."""
    kind, *key = rank(mine)
    ahead = 0
    for path in (SLOTS / "queue").iterdir():
        if path.name.startswith(".") or path.name == mine:
            continue
        try:
            other_kind, *other = rank(path.name)
        except ValueError:
            continue
        if other_kind == kind and other < key and alive(path):
            ahead += 1
            if ahead >= most:
                break
    return ahead


@contextmanager
def slot_in_turn(kind, count, cost):
    """One slot of kind, taken in the queue's order and held until the block ends."""
    with ticket(kind, cost) as mine:
        while True:
            with queue_turn():
                handle = take_slot(kind, count, waiting_ahead(mine, count))
            if handle is not None:
                break
            time.sleep(POLL)
    try:
        yield
    finally:
        handle.close()


@contextmanager
def machine_share(deck, cost=None, folder=None):
    """Wait for a heavy slot when the deck holds a heavy block, then for a slot. cost orders the waiting decks,
    from the deck's own transient when it is not given."""
    if cost is None:
        cost = deck_cost(deck, folder)
    decks, heavy = slot_counts()
    kinds = ([("heavy", heavy)] if HEAVY.search(deck) else []) + [("deck", decks)]
    with ExitStack() as held:
        for kind, count in kinds:
            held.enter_context(slot_in_turn(kind, count, cost))
        yield


def ngspice(path, log, timeout_minutes):
    """Run one deck in batch mode with its output in log. Returns the exit code and the CPU seconds (user and
    system) that the run took, which the log's last line also gives."""
    killed = threading.Event()

    def kill():
        killed.set()
        process.kill()

    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout_minutes * 60, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        out.write(f"\ndeck CPU time {seconds:.1f} s\n")
    if killed.is_set():
        raise SimulationError(f"{path.name} ran past {timeout_minutes} minutes")
    return process.returncode, seconds


def run_here(path, timeout_minutes):
    log = path.with_suffix(".log")
    with machine_share(path.read_text(), folder=path.parent):
        returncode, _ = ngspice(path, log, timeout_minutes)
    text = log.read_text(errors="replace")
    errors = [line for line in ERROR.findall(text) if "warning" not in line.lower()]
    if returncode != 0 or errors:
        raise SimulationError(f"{path.name} failed (exit {returncode}): {errors[:2]}; see {log}")
    if "No. of Data Rows" not in text:
        raise SimulationError(f"{path.name} ran no analysis; see {log}")
    return text


def simulate(where, deck, name, columns):
    """Run deck as NAME.sp in the run folder and read the table NAME.txt that its control block wrote."""
    run(deck, where.folder / f"{name}.sp")
    return measure.read_table(where.folder / f"{name}.txt", columns)


def workers(most):
    """Decks a bench may run at once: `most`, or fewer where CLOCKGEN_DECKS caps it on a shared machine."""
    cap = os.environ.get("CLOCKGEN_DECKS")
    if cap is None:
        return most
    if not cap.isdigit() or int(cap) < 1:
        raise SimulationError(f"CLOCKGEN_DECKS is {cap!r}, not a whole number of decks")
    return min(most, int(cap))


def figure(name, value, digits=4):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
