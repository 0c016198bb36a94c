import os
import re
import subprocess
import sys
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


def control(analysis, table, probes):
    """The batch control block: one analysis, then the probes written to table beside one time column."""
    return f".control\n{analysis}\nset wr_singlescale\nwrdata {table} {probes}\n.endc\n.end\n"


def run(deck, path, timeout_minutes=40):
    """Write and run one deck in batch mode; any error line fails the run."""
    path = Path(path)
    path.write_text(deck)
    log = path.with_suffix(".log")
    try:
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


def figure(name, value, digits=4):
    """Print one figure as signoff reads it."""
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()
