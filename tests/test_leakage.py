"""Leakage figure tests."""

import math

import pytest

from nuklo import leakage
from nuklo.record import read_record
from synthetic import ROOT, leakage_record

TONES = leakage.tones(ROOT / "benches" / "leakage.sp")


def read(path):
    return read_record(path, leakage.SPAN, leakage.COLUMNS)


@pytest.mark.parametrize("common", [0.0, 0.5, 1.0])
def test_isolation_known_answer(tmp_path, common):
    record = read(leakage_record(tmp_path / "leakage.txt", lo_dbm=3.0, lo2_dbm=-60.0, common=common))
    isolation = leakage.lo2_isolation_db(record, TONES)
    assert isolation.kind == "measured"
    assert isolation.value == pytest.approx(63.0, abs=0.05)


def test_lo_power_known_answer(tmp_path):
    record = read(leakage_record(tmp_path / "leakage.txt", lo_dbm=3.0))
    assert leakage.available_lo_power(record, TONES) == pytest.approx(1e-3 * 10 ** 0.3, rel=1e-3)


def test_product_under_floor_prints_bound(tmp_path):
    # 2LO at -77 dBm against a -90 dBm floor is judged as -70 dBm
    floor_volts = (50 * 1e-12) ** 0.5
    path = leakage_record(tmp_path / "leakage.txt", lo2_dbm=-77.0, floor_volts=floor_volts,
                          floor_tones=True)
    isolation = leakage.lo2_isolation_db(read(path), TONES)
    assert isolation.kind == "floor bound"
    assert isolation.value == pytest.approx(73.0, abs=0.01)


def test_absent_product_prints_bound(tmp_path):
    path = leakage_record(tmp_path / "leakage.txt", lo2_dbm=None, floor_volts=1e-6, floor_tones=True)
    isolation = leakage.lo2_isolation_db(read(path), TONES)
    assert isolation.kind == "floor bound"
    floor_dbm = 10 * math.log10(2 * (1e-6) ** 2 / (2 * 50) / 1e-3)
    assert isolation.value == pytest.approx(3.0 - (floor_dbm + 20.0), abs=0.01)


@pytest.mark.parametrize("offset", [-2.5e-3, 2.5e-3])
def test_offset_is_a_magnitude(tmp_path, offset):
    record = read(leakage_record(tmp_path / "leakage.txt", offset_volts=offset))
    assert leakage.offset_mv(record) == pytest.approx(2.5, abs=1e-6)
    assert leakage.signed_offset_mv(record) == pytest.approx(offset * 1e3, abs=1e-6)


def test_divided_lo_source_known_answer(tmp_path):
    # A 2.44 GHz source is read on bin 100, where the 1.22 GHz bin holds nothing of it
    record = read(leakage_record(tmp_path / "leakage.txt", lo_dbm=3.0, lo2_dbm=-60.0, source_frequency=2.44e9))
    divided = leakage.Tones(100, 100)
    assert leakage.available_lo_power(record, divided) == pytest.approx(1e-3 * 10 ** 0.3, rel=1e-3)
    assert leakage.lo2_isolation_db(record, divided).value == pytest.approx(63.0, abs=0.05)
    assert leakage.available_lo_power(record, TONES) < 1e-9
