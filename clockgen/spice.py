import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from contextlib import contextmanager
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


# SHARED DECKS
# Benches of one corner repeat some decks word for word (the band sweep, the block measurements of the loop model).
# A deck is keyed by its text and the contents of the files it includes, and runs once in build/decks; every other
# bench that asks for it waits for that run and takes a copy of its outputs. ngspice is deterministic, so the copy
# is what its own run would have written.
SHARED = ROOT / "build" / "decks"
INCLUDE = re.compile(r'(?im)^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?')
UNSHARED = re.compile(r"(?im)^\s*(?:wrdata|write|wrs2p|print.*>)\s+/|d_cosim|input_file|^\s*osdi|^\s*pre_osdi")


def deck_key(deck):
    """Digest of the deck's text with each project file it includes replaced by the digest of its contents."""
    digest = hashlib.sha256()
    init = os.environ.get("SPICE_USERINIT_DIR")
    if init and Path(init, ".spiceinit").is_file():
        digest.update(Path(init, ".spiceinit").read_bytes())
    digest.update(text_digest(deck).encode())
    return digest.hexdigest()[:32]


def file_digest(path, depth=0):
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"can't read the included file {path}: {error}") from None
    # signoff names the bench in the first comment of its cells file, so comments stay out of the key
    return text_digest(text, path.parent, depth, comments=False)


def text_digest(text, folder=None, depth=0, comments=True):
    digest = hashlib.sha256()
    for line in text.splitlines():
        if not comments and line.startswith("*"):
            continue
        found = INCLUDE.match(line)
        if found and depth < 4 and not found.group(1).startswith(os.environ.get("PDK_ROOT", "/opt/pdk")):
            included = Path(found.group(1))
            if folder is not None and not included.is_absolute():
                included = folder / included
            digest.update(b"include " + file_digest(included, depth + 1).encode())
        else:
            digest.update(line.encode())
        digest.update(b"\n")
    return digest.hexdigest()


def shareable(deck):
    """A deck that reads or writes nothing outside its own folder but the files it includes by absolute path."""
    includes = [found.group(1) for found in INCLUDE.finditer(deck)]
    return not UNSHARED.search(deck) and all(Path(name).is_absolute() for name in includes)


def run(deck, path, timeout_minutes=40):
    """Write and run one deck in batch mode; any error line fails the run. A deck that another bench of this build
    has run already is not run again."""
    path = Path(path)
    path.write_text(deck)
    if not shareable(deck):
        return run_here(path, timeout_minutes)
    SHARED.mkdir(parents=True, exist_ok=True)
    key = deck_key(deck)
    done = SHARED / key
    with open(SHARED / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (done / "finished").is_file():
            scratch = SHARED / f"{key}.{os.getpid()}"
            shutil.rmtree(scratch, ignore_errors=True)
            scratch.mkdir()
            shutil.copy(path, scratch / path.name)
            run_here(scratch / path.name, timeout_minutes)
            (scratch / "finished").write_text(f"{path}\n")
            shutil.rmtree(done, ignore_errors=True)
            scratch.rename(done)
        else:
            print(f"# {path.name}: the same deck ran for {(done / 'finished').read_text().strip()}", file=sys.stderr)
    for output in done.iterdir():
        if output.name not in (path.name, "finished"):
            shutil.copy(output, path.parent / output.name)
    return path.with_suffix(".log").read_text()


# MACHINE SHARE
# Every bench of a build runs its decks side by side, and a deck holding the divider, the switch box or the whole
# clock generator keeps 1 to 2 GB of device data, so all the benches of a sign-off run together could fill the
# machine's memory. Each deck takes one of a few slots kept in build/slots before ngspice starts, and a heavy deck
# also one of fewer heavy slots.
# CLOCKGEN_SLOTS names one folder for several checkouts that share the machine.
SLOTS = Path(os.environ.get("CLOCKGEN_SLOTS", ROOT / "build" / "slots"))
HEAVY = re.compile(r"(?im)^x\S*\s.*\s(?:swbox|div|clockgen)\s*$")


def slot_counts():
    """Decks at once, and heavy decks at once: two more than the cores, and one for each 2.5 GB of memory."""
    cores = os.cpu_count() or 1
    try:
        memory = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    except (ValueError, OSError):
        memory = 8
    return cores + 2, max(1, min(cores + 2, int(memory / 2.5)))


def take_slot(kind, count):
    """One free slot of kind, held until its file is closed, or None when all count are taken."""
    SLOTS.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        handle = open(SLOTS / f"{kind}{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


@contextmanager
def machine_share(deck):
    """Wait for a slot, and for a heavy slot when the deck holds a heavy block."""
    decks, heavy = slot_counts()
    kinds = [("deck", decks)] + ([("heavy", heavy)] if HEAVY.search(deck) else [])
    held = []
    try:
        for kind, count in kinds:
            while (handle := take_slot(kind, count)) is None:
                time.sleep(0.5)
            held.append(handle)
        yield
    finally:
        for handle in held:
            handle.close()


def run_here(path, timeout_minutes):
    log = path.with_suffix(".log")
    try:
        with machine_share(path.read_text()):
            done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                                  timeout=timeout_minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} ran past {timeout_minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in ERROR.findall(text) if "warning" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path.name} failed (exit {done.returncode}): {errors[:2]}; see {log}")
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
