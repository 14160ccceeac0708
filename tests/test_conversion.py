"""Conversion figure tests."""

import pytest

from nuklo import conversion
from nuklo.record import read_record
from synthetic import conversion_record


def read(path):
    return read_record(path, conversion.SPAN, conversion.COLUMNS)


def test_gain_known_answer(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", gain_db=10.0))
    assert conversion.gain_db(record) == pytest.approx(10.0, abs=0.01)


def test_gain_below_unity(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", gain_db=-3.5))
    assert conversion.gain_db(record) == pytest.approx(-3.5, abs=0.01)


def test_supply_current_sign_and_value(tmp_path):
    record = read(conversion_record(tmp_path / "conversion.txt", idd_ma=4.5))
    assert conversion.idd_ma(record) == pytest.approx(4.5, abs=1e-3)
