"""Blocker record tests."""

import math

import pytest

from nuklo import blocker
from nuklo.model import F_IF, F_RF

# Unity input network, 10 dB of gain, and a cubic whose IIP3 is 10 log10(1 / 0.8) dBm
PARAMETERS = {"corner": "test", "gain_db": 10.0, "pin_per_emf": 1.0, "gate_per_emf": 1.0,
              "cubic_ratio": -4 / 3}
IIP3_DBM = 10 * math.log10(1 / 0.8)
DURATION = 1e-6


def if_amplitude(tones, iip2_dbm=None, frequency=F_IF):
    time, output = blocker.record(PARAMETERS, tones, iip2_dbm, duration=DURATION)
    return blocker.tone(time, output, frequency)


def test_amplitude_known_answer():
    assert blocker.amplitude(0.0) == pytest.approx(math.sqrt(0.8))
    assert blocker.amplitude(-20.0) == pytest.approx(math.sqrt(0.8) / 10)


def test_small_tone_sees_the_gain():
    volts = if_amplitude([(F_RF, -60.0)])
    assert volts == pytest.approx(10 ** 0.5 * blocker.amplitude(-60.0), rel=1e-4)
    assert blocker.input_referred_dbm(PARAMETERS, volts) == pytest.approx(-60.0, abs=1e-3)


def test_third_order_product_known_answer():
    # Two tones at -30 dBm put their product at 3 (-30) - 2 IIP3 on the wanted IF
    volts = if_amplitude([(F_RF + 5e6, -30.0), (F_RF + 10e6, -30.0)])
    assert blocker.input_referred_dbm(PARAMETERS, volts) == pytest.approx(-90 - 2 * IIP3_DBM, abs=0.05)


def test_second_order_product_known_answer():
    # A pair 12 MHz apart puts its product at 2 (-30) - IIP2 on the wanted IF
    volts = if_amplitude([(F_RF + 40e6, -30.0), (F_RF + 52e6, -30.0)], iip2_dbm=30.0)
    assert blocker.input_referred_dbm(PARAMETERS, volts) == pytest.approx(-90.0, abs=0.05)


def test_blocker_compresses_the_wanted_tone():
    alone = if_amplitude([(F_RF, -60.0)])
    blocked = if_amplitude([(F_RF, -60.0), (F_RF + 10e6, -20.0)])
    # Gain falls by 1 + 3/2 r A^2 for a blocker of amplitude A at the gates
    expected = 1 + 1.5 * PARAMETERS["cubic_ratio"] * blocker.amplitude(-20.0) ** 2
    assert blocked / alone == pytest.approx(expected, rel=1e-3)
    assert blocked < alone


def test_tone_off_bin_fails():
    time, output = blocker.record(PARAMETERS, [(F_RF, -60.0)], duration=DURATION)
    with pytest.raises(ValueError):
        blocker.tone(time, output, F_IF + 0.3e6)
