from model import loopmodel


def columns(text, time_s):
    """The ref, rst_b and por_b bits of the stimulus line at time_s."""
    line = next(line for line in text.splitlines() if line.startswith(f"{time_s:.6e}"))
    return line.split()[1:4]


def test_power_on_reset_is_low_from_zero_and_rises_with_the_first_release():
    text = loopmodel.stimulus_file([(0.0, "rst_b", 0), (45e-9, "rst_b", 1), (100e-9, "rst_b", 0),
                                    (130e-9, "rst_b", 1)], 200e-9)
    assert columns(text, 0.0)[1:] == ["0s", "0s"]
    assert columns(text, 30e-9)[1:] == ["0s", "0s"]
    assert columns(text, 45e-9)[1:] == ["1s", "1s"]
    assert columns(text, 100e-9)[1:] == ["0s", "1s"]
    assert columns(text, 130e-9)[1:] == ["1s", "1s"]


def test_a_driven_power_on_reset_is_taken_as_given():
    text = loopmodel.stimulus_file([(0.0, "rst_b", 0), (25e-9, "por_b", 1), (65e-9, "rst_b", 1)], 100e-9)
    assert columns(text, 25e-9)[1:] == ["0s", "1s"]
    assert columns(text, 65e-9)[1:] == ["1s", "1s"]


def test_no_release_keeps_the_power_on_reset_low():
    text = loopmodel.stimulus_file([(0.0, "rst_b", 0)], 100e-9)
    assert all(line.split()[3] == "0s" for line in text.splitlines()[1:])
