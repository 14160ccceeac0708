"""Two-tone figure tests."""

import cmath
import math

import pytest

from nuklo import twotone
from nuklo.record import RecordError, read_record
from nuklo.spectrum import NotEstablished
from synthetic import ROOT, copy_deck, twotone_level, twotone_record

UPPER_DBM = -25.0
LOWER_DBM = -35.0
IIP3_LIMIT = -10.0
IIP2_LIMIT = 35.0
GAIN_DB = 9.7


def quiet(line):
    pass


def read_levels(folder):
    tones = twotone.tones(copy_deck(folder, "twotone"))
    return [twotone.read_level(folder, level, tones, report=quiet) for level in twotone.LEVELS]


def levels(tmp_path, lower_options=None, upper_dbm=UPPER_DBM, **options):
    twotone_level(tmp_path, "upper", upper_dbm, seed=1, **options)
    options.update(lower_options or {})
    twotone_level(tmp_path, "lower", upper_dbm - 10.0, seed=2, **options)
    return read_levels(tmp_path)


def im2_dbv(input_dbm, iip2):
    return 2 * input_dbm - iip2 + GAIN_DB


def volts(dbv):
    return 10 ** (dbv / 20)


def fifth_order_hiding_im2(iip2):
    # IIP5 that cuts IM2 by 10 dB at the upper level when in antiphase
    fifth_db = im2_dbv(UPPER_DBM, iip2) + 20 * math.log10(1 - 10 ** (-10 / 20))
    return (5 * UPPER_DBM + GAIN_DB - fifth_db) / 4


def fifth_order_at(dbv):
    return (5 * UPPER_DBM + GAIN_DB - dbv) / 4


# Input power and intercepts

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


def test_im3_wrong_slope_is_not_extrapolated(tmp_path):
    upper, lower = levels(tmp_path, im3_order=2)
    with pytest.raises(NotEstablished, match="IM3 at 8 MHz rises 20.0"):
        twotone.iip3_dbm(upper, lower)


# Floor bounds

def test_absent_products_print_bounds(tmp_path):
    floor_volts = 50e-9
    # Raise the lower level's floor, which must not count
    upper, lower = levels(tmp_path, iip3=(None, None), iip2=None, floor_volts=floor_volts,
                          floor_tones=True, lower_options={"floor_volts": 4 * floor_volts})
    bound_db = 20 * math.log10(floor_volts) + 20.0
    iip3 = twotone.iip3_dbm(upper, lower)
    iip2 = twotone.iip2_dbm(upper, lower)
    assert (iip3.kind, iip2.kind) == ("floor bound", "floor bound")
    assert iip3.value == pytest.approx(UPPER_DBM + (UPPER_DBM + GAIN_DB - bound_db) / 2, abs=0.01)
    assert iip2.value == pytest.approx(UPPER_DBM + (UPPER_DBM + GAIN_DB) - bound_db, abs=0.01)


def test_im2_under_floor_margin_prints_bound(tmp_path):
    # IM2 sits 15 dB over its floor at the upper level
    floor_volts = 50e-9
    iip2 = 2 * UPPER_DBM + GAIN_DB - (20 * math.log10(floor_volts) + 15.0)
    upper, lower = levels(tmp_path, iip2=iip2, floor_volts=floor_volts, floor_tones=True)
    figure = twotone.iip2_dbm(upper, lower)
    assert figure.kind == "floor bound"
    assert figure.value == pytest.approx(iip2 - 5.0, abs=0.01)


def test_im2_buried_at_lower_level_reads_the_upper_level(tmp_path):
    # IM2 sits 30 dB over its floor at the upper level, so 10 dB at the lower one
    floor_volts = 50e-9
    iip2 = 2 * UPPER_DBM + GAIN_DB - (20 * math.log10(floor_volts) + 30.0)
    upper, lower = levels(tmp_path, iip2=iip2, floor_volts=floor_volts, floor_tones=True)
    figure = twotone.iip2_dbm(upper, lower)
    assert figure.kind == "measured at the upper level"
    assert figure.value == pytest.approx(iip2, abs=0.05)
    assert "only 10.00 dB over its floor" in figure.detail


def test_failing_seed_over_a_generous_floor_reads_its_own_figure(tmp_path):
    # A +33 dBm seed 37 dB over a floor that would allow +50 dBm at -35 dBm, 17 dB at -45 dBm
    floor_dbv = im2_dbv(-35.0, 50.0) - 20.0
    upper, lower = levels(tmp_path, upper_dbm=-35.0, iip2=33.0, floor_volts=volts(floor_dbv),
                          floor_tones=True)
    assert upper.even_db - upper.even_floor_db == pytest.approx(37.0, abs=0.05)
    assert lower.even_db - lower.even_floor_db == pytest.approx(17.0, abs=0.05)
    figure = twotone.iip2_dbm(upper, lower)
    assert figure.value == pytest.approx(33.0, abs=0.05)
    assert figure.value < IIP2_LIMIT
    assert figure.kind == "measured at the upper level"


@pytest.mark.parametrize("lower_iip2, value, kind", [
    (40.0, 35.0, "floor bound"),
    (30.0, 30.0, "measured at the lower level"),
])
def test_bound_is_never_better_than_a_clear_lower_level(tmp_path, lower_iip2, value, kind):
    # The upper level's part sits 15 dB over a raised floor, where the bound reads +35 dBm
    upper_floor = volts(im2_dbv(UPPER_DBM, 40.0) - 15.0)
    upper, lower = levels(tmp_path, iip2=40.0, floor_volts=upper_floor, floor_tones=True,
                          lower_options={"iip2": lower_iip2, "floor_volts": 1e-9})
    figure = twotone.iip2_dbm(upper, lower)
    assert (figure.kind, figure.value) == (kind, pytest.approx(value, abs=0.05))


# Even and odd parts

@pytest.mark.parametrize("fifth_db", [-6.0, +6.0])
@pytest.mark.parametrize("im2_phase", [0.8, 0.8 + math.pi])
def test_split_returns_each_part(tmp_path, fifth_db, im2_phase):
    # Known parts on 4 MHz, referred to the beat at 1.5 rad
    even_dbv = im2_dbv(UPPER_DBM, 40.0)
    upper, _ = levels(tmp_path, iip2=40.0, im2_phase=im2_phase, iip5=fifth_order_at(even_dbv + fifth_db),
                      fifth_phase=2.0, floor_volts=1e-9)
    even = volts(even_dbv) * cmath.exp(1j * (im2_phase - 1.5))
    odd = volts(even_dbv + fifth_db) * cmath.exp(1j * (2.0 - 1.5))
    assert abs(upper.even - even) < 0.01 * abs(even)
    assert abs(upper.odd - odd) < 0.01 * abs(odd)
    assert upper.even_db == pytest.approx(even_dbv, abs=0.05)
    assert upper.odd_db == pytest.approx(even_dbv + fifth_db, abs=0.05)


def test_split_with_the_records_swapped_flips_the_odd_part(tmp_path):
    upper, _ = levels(tmp_path, iip2=40.0, iip5=fifth_order_at(im2_dbv(UPPER_DBM, 40.0) - 6.0))
    swapped = twotone.Level(*reversed(twotone_pair(tmp_path, "upper", upper.tones)))
    assert abs(swapped.even - upper.even) < 1e-3 * abs(upper.even)
    assert abs(swapped.odd + upper.odd) < 1e-3 * abs(upper.odd)


def test_fifth_order_in_antiphase_leaves_the_even_part(tmp_path):
    # A 30 dBm IIP2 whose IM2 is cut by 10 dB at the upper level would read 40 dBm
    iip2 = 30.0
    upper, lower = levels(tmp_path, iip2=iip2, iip5=fifth_order_hiding_im2(iip2))

    single_level = upper.iip2_at(upper.plain.db(upper.tones.im2))
    assert single_level == pytest.approx(40.0, abs=0.3) and single_level > IIP2_LIMIT

    figure = twotone.iip2_dbm(upper, lower)
    assert figure.kind == "measured"
    assert figure.value == pytest.approx(iip2, abs=0.3)
    assert figure.value < IIP2_LIMIT
    assert f"from {UPPER_DBM:.1f} and {LOWER_DBM:.1f} dBm" in figure.detail


def test_clean_even_part_reads_from_both_levels(tmp_path):
    figure = twotone.iip2_dbm(*levels(tmp_path, iip2=55.0))
    assert figure.value == pytest.approx(55.0, abs=0.3)
    assert f"from {UPPER_DBM:.1f} and {LOWER_DBM:.1f} dBm" in figure.detail


def test_pure_fifth_order_goes_to_the_odd_part(tmp_path):
    # A fifth-order product alone on 4 MHz rises 5:1 and leaves the even part at the floor
    upper, lower = levels(tmp_path, iip2=None, iip5=-20.0, floor_volts=50e-9, floor_tones=True)
    assert upper.odd_db == pytest.approx(5 * UPPER_DBM + 80.0 + GAIN_DB, abs=0.05)
    assert upper.even_db < upper.even_floor_db
    assert twotone.iip2_dbm(upper, lower).kind == "floor bound"


@pytest.mark.parametrize("order, worse", [(3.0, 0), (1.5, 1)])
def test_missed_slope_prints_the_worse_level(tmp_path, order, worse):
    # Rising 3:1 the upper level reads worse, rising 1.5:1 the lower one
    pair = levels(tmp_path, iip2=20.0, im2_order=order, floor_volts=1e-9)
    figures = [level.iip2_at(level.even_db) for level in pair]
    assert abs(figures[0] - figures[1]) > 4.0
    figure = twotone.iip2_dbm(*pair)
    assert figure.kind == "slope missed, worse level"
    assert figure.value == pytest.approx(figures[worse], abs=1e-9)
    assert figure.value == min(figures)
    assert f"figure at {pair[worse].input_dbm:.1f} dBm" in figure.detail


# Skirt of an IF tone still settling

DRIFT_START = 100e-9
IF_BIN = 6


def skirt_floor(drift_volts, k):
    # A ramp from -1/2 to +1/2 over the record holds j/(2 pi m) on bin m, and
    # it moves onto both sides of the 12 MHz tone that it modulates
    phase = 2 * math.pi * IF_BIN / twotone.SPAN * DRIFT_START + 0.5

    def ramp(m):
        return 1j / (2 * math.pi * m)

    bins = [drift_volts * (ramp(b - IF_BIN) * cmath.exp(1j * phase) + ramp(b + IF_BIN) * cmath.exp(-1j * phase))
            for b in (k - 1, k + 1)]
    return math.sqrt(sum(abs(value) ** 2 for value in bins) / 2)


def clean_and_drifting(tmp_path, floor_volts=50e-9, **drift):
    pairs = []
    for name, options in (("clean", {}), ("drifting", drift)):
        (tmp_path / name).mkdir()
        pairs.append(levels(tmp_path / name, iip2=55.0, floor_volts=floor_volts, **options))
    return pairs


def test_skirt_that_inverts_leaves_the_even_part_and_its_floor(tmp_path):
    # A 1 mV drift puts its skirt far over the IM2 of a +55 dBm IIP2 in each record
    clean, drifting = clean_and_drifting(tmp_path, drift_volts=1e-3)
    k = clean[0].tones.im2
    skirt = skirt_floor(1e-3, k)
    for before, after in zip(clean, drifting):
        assert after.plain.floor(k) == pytest.approx(skirt, rel=0.05)
        assert after.odd_floor == pytest.approx(skirt, rel=0.05)
        assert skirt > 100 * before.even_floor
        assert abs(after.even - before.even) < 1e-4 * abs(before.even)
        assert after.even_floor == pytest.approx(before.even_floor, rel=1e-4)

    figures = [twotone.iip2_dbm(*pair) for pair in (clean, drifting)]
    assert [figure.kind for figure in figures] == ["measured", "measured"]
    assert figures[1].value == pytest.approx(figures[0].value, abs=0.01)
    assert figures[1].value == pytest.approx(55.0, abs=0.3)


def test_skirt_that_does_not_invert_raises_the_even_floor(tmp_path):
    # Keep the noise about 55 dB under the skirt, so it moves the floor by less than 0.1 dB
    clean, drifting = clean_and_drifting(tmp_path, floor_volts=1e-9, drift_volts=1e-5, drift_inverts=False)
    k = clean[0].tones.im2
    skirt = skirt_floor(1e-5, k)
    for before, after in zip(clean, drifting):
        assert after.even_floor_db - before.even_floor_db > 20.0
        assert after.even_floor_db == pytest.approx(20 * math.log10(math.hypot(skirt, before.even_floor)),
                                                    abs=0.5)
        assert after.odd_floor == pytest.approx(before.odd_floor, rel=1e-3)


# Plain and inverted records at different starts

# The inverted record of a shared transient starts one record and one guard later
SHARED_DELAY = 540e-9
BEAT_FREQUENCY = 4e6


@pytest.mark.parametrize("delay", [SHARED_DELAY, -SHARED_DELAY, 1.23e-9])
def test_staggered_records_read_as_records_that_start_together(tmp_path, delay):
    # A +40 dBm IIP2 with a fifth-order part 6 dB under it, far over the floor
    floor_volts = 1e-9
    options = {"iip2": 40.0, "iip5": fifth_order_at(im2_dbv(UPPER_DBM, 40.0) - 6.0), "floor_volts": floor_volts}
    (tmp_path / "together").mkdir()
    (tmp_path / "staggered").mkdir()
    together = levels(tmp_path / "together", **options)
    staggered = levels(tmp_path / "staggered", delay=delay, **options)

    # Only the noise in the 4 MHz bin turns against the later beat
    for before, after in zip(together, staggered):
        assert abs(before.odd) > 100 * floor_volts
        assert abs(after.even - before.even) < 2 * floor_volts
        assert abs(after.odd - before.odd) < 2 * floor_volts
    figures = [twotone.iip2_dbm(*pair) for pair in (together, staggered)]
    assert [figure.kind for figure in figures] == ["measured", "measured"]
    assert figures[1].value == pytest.approx(figures[0].value, abs=0.01)
    assert figures[1].value == pytest.approx(40.0, abs=0.3)


def test_floor_that_does_not_follow_the_beat_splits_by_the_delay(tmp_path):
    # Floor tones on bins 1 and 3 stay put when the tones invert, so they turn
    # by 2 pi 2 MHz times the delay against the 4 MHz beat
    (tmp_path / "together").mkdir()
    (tmp_path / "staggered").mkdir()
    together, _ = levels(tmp_path / "together", floor_tones=True)
    staggered, _ = levels(tmp_path / "staggered", floor_tones=True, delay=SHARED_DELAY)
    turn = math.pi * (BEAT_FREQUENCY - 1 / twotone.SPAN) * SHARED_DELAY
    assert staggered.even_floor == pytest.approx(together.even_floor * abs(math.cos(turn)), rel=1e-3)
    assert staggered.odd_floor == pytest.approx(together.even_floor * abs(math.sin(turn)), rel=1e-3)
    assert together.odd_floor < 1e-3 * together.even_floor


# Garbled pairs of records

def twotone_pair(folder, level, tones):
    return [twotone.Record(read_record(folder / twotone.record_name(level, inverted), twotone.SPAN,
                                       twotone.COLUMNS), tones) for inverted in (False, True)]


def test_record_that_is_not_inverted_fails(tmp_path):
    upper, _ = levels(tmp_path)
    plain, _ = twotone_pair(tmp_path, "upper", upper.tones)
    with pytest.raises(RecordError, match="RF tone 1 of the inverted record"):
        twotone.Level(plain, plain)


def test_inverted_record_at_another_level_fails(tmp_path):
    upper, _ = levels(tmp_path)
    twotone_record(tmp_path / "twotone_upper_inverted.txt", UPPER_DBM - 0.5, inverted=True)
    with pytest.raises(RecordError, match="the inverted record runs at"):
        read_levels(tmp_path)


@pytest.mark.parametrize("shift", [1e-9, 10e-12, SHARED_DELAY])
def test_inverted_record_that_is_not_the_inverse_after_turning_fails(tmp_path, shift):
    # Moving only the time column leaves tones that a later start does not explain
    levels(tmp_path)
    path = twotone_record(tmp_path / "twotone_lower_inverted.txt", LOWER_DBM, inverted=True)
    lines = path.read_text().splitlines()
    shifted = [lines[0]] + [" ".join([f"{float(line.split()[0]) + shift:.12e}"] + line.split()[1:])
                            for line in lines[1:]]
    path.write_text("\n".join(shifted) + "\n")
    with pytest.raises(RecordError, match=f"RF tone 1 of the inverted record at {LOWER_DBM:.2f} dBm is not the "
                                          f"plain record's tone inverted, turned on by the {shift * 1e9:g} ns"):
        read_levels(tmp_path)


def test_inverted_record_with_another_sample_count_fails(tmp_path):
    levels(tmp_path)
    twotone_record(tmp_path / "twotone_upper_inverted.txt", UPPER_DBM, inverted=True, samples=5000)
    with pytest.raises(RecordError, match="the inverted record holds 5000 samples, the plain one 10000"):
        read_levels(tmp_path)


def test_missing_inverted_record_fails(tmp_path):
    levels(tmp_path)
    (tmp_path / "twotone_lower_inverted.txt").unlink()
    with pytest.raises(RecordError, match="twotone_lower_inverted.txt: file not found"):
        read_levels(tmp_path)


# IM2 against the beat

def im2_record(path, im2_phase, level=-35.0, iip2=40.0):
    twotone_record(path, level, iip2=iip2, im2_phase=im2_phase)
    return read_record(path, twotone.SPAN, twotone.COLUMNS)


def bench_tones():
    return twotone.tones(ROOT / "benches" / "twotone.sp")


def test_im2_against_beat_has_its_amplitude_and_phase(tmp_path):
    # The generator puts f1 at 0.2 rad, f2 at 1.7 rad and IM2 at 0.8 rad, so IM2 lags the beat by 0.7 rad
    im2 = twotone.im2_against_beat(im2_record(tmp_path / "a.txt", 0.8), bench_tones())
    expected = 10 ** ((2 * -35.0 - 40.0 + 9.7) / 20)
    assert abs(im2) == pytest.approx(expected, rel=0.01)
    assert math.atan2(im2.imag, im2.real) == pytest.approx(-0.7, abs=0.01)


def test_im2_against_beat_follows_the_sign_of_im2(tmp_path):
    tones = bench_tones()
    positive = twotone.im2_against_beat(im2_record(tmp_path / "a.txt", 1.5), tones)
    negative = twotone.im2_against_beat(im2_record(tmp_path / "b.txt", 1.5 + math.pi), tones)
    assert positive.real > 0.9 * abs(positive)
    assert negative.real < -0.9 * abs(negative)
    assert abs(positive) == pytest.approx(abs(negative), rel=0.03)


def test_im2_against_beat_needs_the_two_tones(tmp_path):
    record = im2_record(tmp_path / "a.txt", 0.8)
    record["v(rfsp)"] = record["v(rfsp)"] * 0.0
    record["v(rfsn)"] = record["v(rfsn)"] * 0.0
    with pytest.raises(NotEstablished, match="beat"):
        twotone.im2_against_beat(record, bench_tones())
