import pytest

from model import loopmodel

DECK = """* PFD
adn one fb null clear dn null pfd_flop

* PUMP
bpump 0 vcp i=v(upa)*(up)
+ - v(dna)*(down)

* HOLD PRESET
bhold_vcp vcp 0 i=v(hold)
"""


def test_no_fault_leaves_the_deck_alone():
    assert loopmodel.disturbances(DECK) == DECK


def test_leak_steps_from_each_time_on():
    text = loopmodel.disturbances(DECK, vcp_leak=[(0.0, -3e-6), (5e-6, 1e-6)])
    assert ("ileak 0 vcp pwl(0.000000000000e+00 -3.0000e-06 4.999999000000e-06 -3.0000e-06 "
            "5.000000000000e-06 1.0000e-06)") in text


def test_lag_feeds_the_pfd_a_late_fb_and_holds_the_pump():
    text = loopmodel.disturbances(DECK, fb_lag=(10e-6, 10.32e-6, 2e-9))
    assert "adn one fb_pfd null" in text and "adn one fb null" not in text
    assert "rise_delay=2.0000e-09" in text
    assert "bpump 0 vcp i=(1 - v(lag))*(v(upa)*(up)\n+ - v(dna)*(down))\n" in text
    assert "1.000000000000e-05 0 1.000000100000e-05 1 1.032000000000e-05 1" in text


def test_lag_refuses_a_deck_it_cannot_place():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.disturbances(DECK.replace("adn one fb null", "adn one ref null"), fb_lag=(0, 1e-6, 2e-9))
