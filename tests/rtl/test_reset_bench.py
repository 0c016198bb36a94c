import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)


def lines(reset_bits, released_bits):
    text = [f"sample reset {bits}" for bits in reset_bits]
    return "\n".join(text + [f"sample released {bits}" for bits in released_bits]) + "\n"


def test_unknown_bits_are_counted_in_every_sample():
    clean = "01" * 15
    one_x = "x" + "0" * 29
    two_z = "0" * 28 + "zZ"
    text = lines([one_x] + [clean] * 7, [two_z] + [clean] * 63)
    assert reset.count_unknown(text) == (3, 72 * 30)


def test_a_clean_run_counts_no_unknown_bit():
    assert reset.count_unknown(lines(["0" * 30] * 8, ["1" * 30] * 64)) == (0, 2160)


@pytest.mark.parametrize("text", [
    lines(["0" * 30] * 8, ["0" * 30] * 63),
    lines(["0" * 30] * 8, ["0" * 30] * 63) + "sample released " + "0" * 29 + "\n",
    lines(["0" * 30] * 8, ["0" * 30] * 64) + "VVP ERROR: something\n",
    lines(["0" * 30] * 8, ["0" * 30] * 63) + "sample later " + "0" * 30 + "\n",
    "",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(reset.ResetTestError):
        reset.count_unknown(text)


def test_the_controller_comes_out_of_reset_known(tmp_path):
    unknown, checked = reset.count_unknown(reset.simulate(tmp_path))
    assert (unknown, checked) == (0, 2160)
