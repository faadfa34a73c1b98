"""Tests of the prbs bench deck."""

import re

from shunt_tiles.driver import prbs
from shunt_tiles.driver.prbs import BIT_PS, prbs7


def test_bits_are_warmup_period_and_1010():
    data = prbs.bits()
    period = prbs7()
    assert len(data) == 4 + 127 + 4 + 8
    assert data[:4] == period[-4:]
    assert data[4:131] == period
    assert data[131:] == [1, 0] * 6


def test_windows_hold_one_period_and_eight_bits():
    window = prbs.windows()
    assert window["prbs_to_ps"] - window["prbs_from_ps"] == 127 * BIT_PS
    assert window["periodic_to_ps"] - window["periodic_from_ps"] == 8 * BIT_PS
    assert window["prbs_from_ps"] == 4 * BIT_PS
    # four bits of 1010 between the period and the measured bits
    assert window["periodic_from_ps"] - window["prbs_to_ps"] == 4 * BIT_PS
    assert window["periodic_to_ps"] == len(prbs.bits()) * BIT_PS


def stimulus_points(deck):
    text = deck.split("vstim stim 0 pwl(", 1)[1].split(")", 1)[0]
    words = text.replace("+", " ").split()
    return [(float(words[index].rstrip("p")), words[index + 1]) for index in range(0, len(words), 2)]


def level_at(points, time):
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            assert low == high, f"{time} ps lies on a ramp"
            return low
    raise AssertionError(f"{time} ps is past the waveform")


def test_stimulus_is_the_complement_of_the_data():
    points = stimulus_points(prbs.deck())
    times = [time for time, _ in points]
    assert times == sorted(times)
    for index, bit in enumerate(prbs.bits()):
        assert level_at(points, (index + 0.5) * BIT_PS) == ("0" if bit else "{vdd}"), index


def test_deck_sets_its_step_and_writes_the_waveform():
    deck = prbs.deck()
    assert deck.startswith("* prbs")
    assert re.search(r"^tran 5p 71500p 0 5p$", deck, re.MULTILINE)
    assert "wrdata prbs_wave.txt v(src) v(out) i(vdd) i(vcin)" in deck
    assert 'echo "bit_ps 500" > prbs_windows.txt' in deck
    assert deck.count(">> prbs_windows.txt") == 5
    assert "xdut in out vdd vss driver" in deck and "cload out 0 300f" in deck
