import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from clockgen import icarus  # noqa: E402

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


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_")
    try:
        unknown, checked = count_unknown(icarus.run_testbench(BENCH, folder))
    except (ResetTestError, icarus.IcarusError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")


if __name__ == "__main__":
    main()
