"""Two-tone figure tests."""

import math

import pytest

from nuklo import twotone
from nuklo.record import read_record
from nuklo.spectrum import NotEstablished
from synthetic import twotone_record

UPPER_DBM = -25.0
LOWER_DBM = -35.0
IIP3_LIMIT = -10.0
IIP2_LIMIT = 35.0


def levels(tmp_path, lower_options=None, count=2, **options):
    paths = [twotone_record(tmp_path / twotone.RECORDS[0], UPPER_DBM, seed=1, **options)]
    options.update(lower_options or {})
    for step in range(1, count):
        paths.append(twotone_record(tmp_path / twotone.RECORDS[step], UPPER_DBM - 10.0 * step,
                                    seed=1 + step, **options))
    return [twotone.Level(read_record(path, twotone.SPAN, twotone.COLUMNS)) for path in paths]


def fifth_order_hiding_im2(iip2):
    # IIP5 that cuts IM2 by 10 dB at the upper level when in antiphase
    im2_db = 2 * UPPER_DBM - iip2 + 9.7
    fifth_db = im2_db + 20 * math.log10(1 - 10 ** (-10 / 20))
    return (5 * UPPER_DBM + 9.7 - fifth_db) / 4


def test_input_power_known_answer(tmp_path):
    upper, lower = levels(tmp_path)
    assert upper.input_dbm == pytest.approx(UPPER_DBM, abs=1e-3)
    assert lower.input_dbm == pytest.approx(LOWER_DBM, abs=1e-3)


def test_known_intercepts_read_as_met(tmp_path):
    upper, lower = levels(tmp_path, iip3=(5.0, 5.0), iip2=55.0)
    iip3 = twotone.iip3_dbm(upper, lower)
    iip2 = twotone.iip2_dbm(upper, lower)
    assert (iip3.kind, iip2.kind) == ("measured", "measured")
    assert iip3.value == pytest.approx(5.0, abs=0.2)
    assert iip2.value == pytest.approx(55.0, abs=0.3)
    assert iip3.value >= IIP3_LIMIT and iip2.value >= IIP2_LIMIT


@pytest.mark.parametrize("sidebands", [(2.0, 8.0), (8.0, 2.0)])
def test_iip3_takes_worse_sideband(tmp_path, sidebands):
    upper, lower = levels(tmp_path, iip3=sidebands)
    assert twotone.iip3_dbm(upper, lower).value == pytest.approx(2.0, abs=0.2)


@pytest.mark.parametrize("gains", [(10.0, 9.0), (9.0, 10.0)])
def test_iip2_takes_smaller_fundamental(tmp_path, gains):
    upper, lower = levels(tmp_path, gains=gains)
    assert twotone.iip2_dbm(upper, lower).value == pytest.approx(55.0, abs=0.3)


def test_absent_products_print_bounds(tmp_path):
    floor_volts = 50e-9
    # Raise the lower level's floor, which must not count
    upper, lower = levels(tmp_path, iip3=(None, None), iip2=None, floor_volts=floor_volts,
                          floor_tones=True, lower_options={"floor_volts": 4 * floor_volts})
    bound_db = 20 * math.log10(floor_volts) + 20.0
    iip3 = twotone.iip3_dbm(upper, lower)
    iip2 = twotone.iip2_dbm(upper, lower)
    assert (iip3.kind, iip2.kind) == ("floor bound", "floor bound")
    assert iip3.value == pytest.approx(UPPER_DBM + (UPPER_DBM + 9.7 - bound_db) / 2, abs=0.01)
    assert iip2.value == pytest.approx(UPPER_DBM + (UPPER_DBM + 9.7) - bound_db, abs=0.01)


def test_im2_under_floor_margin_prints_bound(tmp_path):
    # IM2 sits 15 dB over its floor at the upper level
    floor_volts = 50e-9
    iip2 = 2 * UPPER_DBM + 9.7 - (20 * math.log10(floor_volts) + 15.0)
    upper, lower = levels(tmp_path, iip2=iip2, floor_volts=floor_volts, floor_tones=True)
    figure = twotone.iip2_dbm(upper, lower)
    assert figure.kind == "floor bound"
    assert figure.value == pytest.approx(iip2 - 5.0, abs=0.01)


def test_fifth_order_in_antiphase_is_not_established(tmp_path):
    # A 30 dBm IIP2 whose IM2 is cut by 10 dB at the upper level would read 40 dBm
    iip2 = 30.0
    upper, lower = levels(tmp_path, iip2=iip2, iip5=fifth_order_hiding_im2(iip2))

    fund = min(upper.db(twotone.FUND_LOW), upper.db(twotone.FUND_HIGH))
    single_level = upper.input_dbm + fund - upper.db(twotone.IM2)
    assert single_level == pytest.approx(40.0, abs=0.3) and single_level > IIP2_LIMIT

    with pytest.raises(NotEstablished, match="IM2 at 4 MHz rises"):
        twotone.iip2_dbm(upper, lower)


def test_im2_buried_at_lower_level_is_not_established(tmp_path):
    # IM2 sits 30 dB over its floor at the upper level, so 10 dB at the lower one
    floor_volts = 50e-9
    iip2 = 2 * UPPER_DBM + 9.7 - (20 * math.log10(floor_volts) + 30.0)
    upper, lower = levels(tmp_path, iip2=iip2, floor_volts=floor_volts, floor_tones=True)
    with pytest.raises(NotEstablished, match="only 10.00 dB over its floor"):
        twotone.iip2_dbm(upper, lower)


def test_im3_wrong_slope_is_not_extrapolated(tmp_path):
    upper, lower = levels(tmp_path, im3_order=2)
    with pytest.raises(NotEstablished, match="IM3 at 8 MHz rises 20.0"):
        twotone.iip3_dbm(upper, lower)


def test_stepped_iip2_reads_true_value_one_level_down(tmp_path):
    # The upper pair is spoilt by the fifth order, the next pair reads the true 30 dBm
    iip2 = 30.0
    records = levels(tmp_path, count=3, iip2=iip2, iip5=fifth_order_hiding_im2(iip2))
    figure = twotone.iip2_dbm_stepped(records)
    assert figure.kind == "measured"
    assert figure.value == pytest.approx(iip2, abs=0.3)
    assert figure.value < IIP2_LIMIT
    assert f"from {UPPER_DBM - 10:.1f} and {UPPER_DBM - 20:.1f} dBm" in figure.detail


def test_stepped_iip2_keeps_upper_pair_when_clean(tmp_path):
    records = levels(tmp_path, count=3, iip2=55.0)
    figure = twotone.iip2_dbm_stepped(records)
    assert figure.value == pytest.approx(55.0, abs=0.3)
    assert f"from {UPPER_DBM:.1f} and {UPPER_DBM - 10:.1f} dBm" in figure.detail


def test_stepped_iip2_fails_when_no_pair_holds(tmp_path):
    # A pure fifth-order product on 4 MHz rises 5:1 at every level
    records = levels(tmp_path, count=3, iip2=None, iip5=-20.0)
    with pytest.raises(NotEstablished, match="rises"):
        twotone.iip2_dbm_stepped(records)


def im2_record(path, im2_phase, level=-35.0, iip2=40.0):
    twotone_record(path, level, iip2=iip2, im2_phase=im2_phase)
    return read_record(path, twotone.SPAN, twotone.COLUMNS)


def test_im2_against_beat_has_its_amplitude_and_phase(tmp_path):
    # The generator puts f1 at 0.2 rad, f2 at 1.7 rad and IM2 at 0.8 rad, so IM2 lags the beat by 0.7 rad
    im2 = twotone.im2_against_beat(im2_record(tmp_path / "a.txt", 0.8))
    expected = 10 ** ((2 * -35.0 - 40.0 + 9.7) / 20)
    assert abs(im2) == pytest.approx(expected, rel=0.01)
    assert math.atan2(im2.imag, im2.real) == pytest.approx(-0.7, abs=0.01)


def test_im2_against_beat_follows_the_sign_of_im2(tmp_path):
    positive = twotone.im2_against_beat(im2_record(tmp_path / "a.txt", 1.5))
    negative = twotone.im2_against_beat(im2_record(tmp_path / "b.txt", 1.5 + math.pi))
    assert positive.real > 0.9 * abs(positive)
    assert negative.real < -0.9 * abs(negative)
    assert abs(positive) == pytest.approx(abs(negative), rel=0.03)


def test_im2_against_beat_needs_the_two_tones(tmp_path):
    record = im2_record(tmp_path / "a.txt", 0.8)
    record["v(rfsp)"] = record["v(rfsp)"] * 0.0
    record["v(rfsn)"] = record["v(rfsn)"] * 0.0
    with pytest.raises(NotEstablished, match="beat"):
        twotone.im2_against_beat(record)
