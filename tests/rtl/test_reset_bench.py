import importlib.util
from pathlib import Path

import pytest

from clockgen import icarus

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

CLEAN = "0" * 30


def lines(power_on, in_reset, released, stop):
    text = [f"sample power_on {bits}" for bits in power_on] + [f"sample reset {bits}" for bits in in_reset]
    text += [f"sample released {bits}" for bits in released] + [f"sample stop {bits}" for bits in stop]
    return "\n".join(text) + "\n"


def clean_run():
    return [CLEAN] * 9, [CLEAN] * 9, [CLEAN] * 64, [CLEAN] * 9


def test_unknown_bits_are_counted_in_every_sample():
    power_on, in_reset, released, stop = clean_run()
    power_on[0] = "x" + "0" * 29
    released[5] = "0" * 28 + "zZ"
    stop[0] = "0" * 12 + "X" + "0" * 17
    assert reset.count_unknown(lines(power_on, in_reset, released, stop)) == (4, 91 * 30)


def test_a_clean_run_counts_no_unknown_bit():
    assert reset.count_unknown(lines(*clean_run())) == (0, 2730)


@pytest.mark.parametrize("text", [
    lines([CLEAN] * 8, [CLEAN] * 9, [CLEAN] * 64, [CLEAN] * 9),
    lines([CLEAN] * 9, [CLEAN] * 9, [CLEAN] * 64, [CLEAN] * 8),
    lines(*clean_run()).replace(f"sample released {CLEAN}\n", f"sample released {CLEAN[1:]}\n", 1),
    lines(*clean_run()) + "VVP ERROR: something\n",
    lines(*clean_run()) + "ring not running when rst_b is asserted again\n",
    lines(*clean_run()).replace("sample stop", "sample later", 1),
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(reset.ResetTestError):
        reset.count_unknown(text)


def test_the_controller_is_known_from_the_first_instant_of_reset(tmp_path):
    unknown, checked = reset.count_unknown(icarus.run_testbench(reset.BENCH, tmp_path))
    assert (unknown, checked) == (0, 2730)
    first = (tmp_path / "reset_tb.log").read_text().splitlines()[0]
    assert first.startswith("sample power_on ")
