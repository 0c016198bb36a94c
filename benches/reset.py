import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"
WIDTH = 30
SAMPLES = {"power_on": 9, "reset": 9, "released": 64, "stop": 9}
LINE = re.compile(r"^sample (\w+) ([01xzXZ]+)$")


class ResetTestError(RuntimeError):
    pass


def count_unknown(text):
    """Unknown and examined output bits over every sample line; any other line or a missing sample fails."""
    unknown = checked = 0
    seen = dict.fromkeys(SAMPLES, 0)
    for line in text.splitlines():
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match or match[1] not in seen or len(match[2]) != WIDTH:
            raise ResetTestError(f"unexpected line from the reset test: {line!r}")
        seen[match[1]] += 1
        unknown += sum(bit in "xzXZ" for bit in match[2])
        checked += WIDTH
    if seen != SAMPLES:
        raise ResetTestError(f"samples {seen}, expected {SAMPLES}")
    return unknown, checked


def simulate(folder):
    """Compile the RTL with the reset testbench in Icarus and return what the run printed."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetTestError(f"{tool} is not installed")
    image = Path(folder) / "reset_tb.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *sources, str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    Path(folder, "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise ResetTestError(f"vvp failed (exit {run.returncode}): {run.stderr.strip()}")
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_")
    try:
        unknown, checked = count_unknown(simulate(folder))
    except ResetTestError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")


if __name__ == "__main__":
    main()
