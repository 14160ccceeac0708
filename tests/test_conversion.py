"""Conversion figure tests."""

import pytest

from nuklo import conversion
from nuklo.record import read_record
from synthetic import ROOT, conversion_record

TONES = conversion.tones(ROOT / "benches" / "conversion.sp")


def read(path):
    return read_record(path, conversion.SPAN, conversion.COLUMNS)


def test_gain_known_answer(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", gain_db=10.0))
    assert conversion.gain_db(record, TONES) == pytest.approx(10.0, abs=0.01)


def test_gain_below_unity(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", gain_db=-3.5))
    assert conversion.gain_db(record, TONES) == pytest.approx(-3.5, abs=0.01)


def test_supply_current_sign_and_value(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", idd_ma=4.5))
    assert conversion.idd_ma(record) == pytest.approx(4.5, abs=1e-3)


def test_gain_read_at_the_wrong_bin_is_not_the_gain(tmp_path):
    # The IF of a deck whose LO sits one bin off holds nothing of the tone
    record = read(conversion_record(tmp_path / "conversion.txt", gain_db=10.0))
    shifted = conversion.Tones(TONES.rf_bin, TONES.if_bin + 1)
    assert conversion.gain_db(record, shifted) < -40.0
