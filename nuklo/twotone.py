"""Two-tone bench figures."""

import cmath
import math
from dataclasses import dataclass

from nuklo.deck import DeckError, check_commutation, read_params
from nuklo.record import RecordError, read_record
from nuklo.spectrum import (BOUND_MARGIN_DB, SLOPE_TOLERANCE_DB, Figure, NotEstablished,
                            bin_of, db20, dbm, phasor, product_or_bound, rms_amplitude)

SPAN = 500e-9
LEVELS = ("upper", "lower")
COLUMNS = ("v(rfsp)", "v(rfsn)", "v(ifp)", "v(ifn)")
PARAMS = ("f_rf1", "f_rf2", "f_lo", "f_lo2")
SOURCE_OHMS = 100.0
INVERSION_TOLERANCE = 1e-3
LEVEL_TOLERANCE_DB = 0.01


def record_name(level, inverted=False):
    return f"twotone_{level}{'_inverted' if inverted else ''}.txt"


RECORDS = tuple(record_name(level, inverted) for level in LEVELS for inverted in (False, True))


@dataclass(frozen=True)
class Tones:
    tone_bins: tuple
    fund_low: int
    fund_high: int
    im3_low: int
    im3_high: int
    im2: int


def tones(deck):
    values = read_params(deck, PARAMS)
    check_commutation(deck, values["f_lo"], values["f_lo2"])
    try:
        rf1, rf2, lo2 = (bin_of(values[name], SPAN) for name in ("f_rf1", "f_rf2", "f_lo2"))
    except ValueError as error:
        raise DeckError(f"{deck}: {error}") from None
    if not lo2 < rf1 < rf2:
        raise DeckError(f"{deck}: the tones must lie above f_lo2 with f_rf1 below f_rf2")
    result = Tones((rf1, rf2), rf1 - lo2, rf2 - lo2, 2 * rf1 - rf2 - lo2, 2 * rf2 - rf1 - lo2, rf2 - rf1)

    # Every product then lies on an even bin, and its odd neighbours hold only the floor
    if result.im2 % 2 or result.fund_low % 2 or result.im3_low < 2:
        raise DeckError(f"{deck}: the products do not leave odd bins empty in a {SPAN:.6g} s record "
                        f"(IF bin {result.fund_low}, IM2 bin {result.im2}, IM3 bin {result.im3_low})")
    return result


# Every product is on an even bin, so the odd bins beside it are empty
def floor(baseband, k):
    return rms_amplitude(baseband, (k - 1, k + 1))


def rms_of(phasors):
    return math.sqrt(sum(abs(value) ** 2 for value in phasors) / len(phasors))


def megahertz(k):
    return k / SPAN / 1e6


def beat_of(record, tones):
    source = record["v(rfsp)"] - record["v(rfsn)"]
    tone1, tone2 = (phasor(source, k) for k in tones.tone_bins)
    beat = tone2 * tone1.conjugate()
    if abs(beat) == 0.0:
        raise NotEstablished("the RF source holds no two-tone beat")
    return abs(beat) / beat


def im2_against_beat(record, tones):
    # IM2 at f2-f1 as a phasor referred to the f2-f1 beat of the RF source, so
    # neither its sign nor its phase depends on where the record starts. The
    # beat does not change sign when both tones are inverted, so the
    # even-order part keeps its sign against it and the odd-order part flips.
    baseband = record["v(ifp)"] - record["v(ifn)"]
    return phasor(baseband, tones.im2) * beat_of(record, tones)


class Record:
    """One transient at one tone level."""

    def __init__(self, record, tones):
        self.tones = tones
        self.start = record["time"][0]
        source = record["v(rfsp)"] - record["v(rfsn)"]
        self.tone_phasors = tuple(phasor(source, k) for k in tones.tone_bins)
        powers = [abs(tone) ** 2 / (8 * SOURCE_OHMS) for tone in self.tone_phasors]
        if min(powers) == 0.0:
            raise RecordError("the RF source holds no two-tone signal")
        self.input_dbm = dbm(sum(powers) / 2)
        self.baseband = record["v(ifp)"] - record["v(ifn)"]
        self.beat = beat_of(record, tones)
        self.im2 = im2_against_beat(record, tones)

    def db(self, k):
        return db20(abs(phasor(self.baseband, k)))

    def floor(self, k):
        return floor(self.baseband, k)

    def floor_db(self, k):
        return db20(self.floor(k))


class Level:
    """One tone level, run as it is and with both RF tones inverted."""

    def __init__(self, plain, inverted):
        check_inverted(plain, inverted)
        self.plain = plain
        self.tones = plain.tones
        self.input_dbm = plain.input_dbm

        # Both 4 MHz products are referred to their own record's beat, so the
        # parts hold wherever each record starts
        self.even = (plain.im2 + inverted.im2) / 2
        self.odd = (plain.im2 - inverted.im2) / 2

        # Read each part's floor beside 4 MHz in the half-sum or half-difference
        # of the two records' bins, each referred to its own beat, the same
        # combination that made the part. An IF tone still drifting in
        # amplitude leaves a skirt that is first order in the RF. Where both
        # records drift alike and start together, that skirt inverts with the
        # tones and cancels from the even-order part's floor as it does from its
        # bin, and stays in the odd-order one.
        k = self.tones.im2
        bins = (k - 1, k + 1)
        pairs = [(phasor(plain.baseband, b) * plain.beat, phasor(inverted.baseband, b) * inverted.beat)
                 for b in bins]
        self.even_floor = rms_of([(first + second) / 2 for first, second in pairs])
        self.odd_floor = rms_of([(first - second) / 2 for first, second in pairs])

    def db(self, k):
        return self.plain.db(k)

    def floor_db(self, k):
        return self.plain.floor_db(k)

    @property
    def even_db(self):
        return db20(abs(self.even))

    @property
    def odd_db(self):
        return db20(abs(self.odd))

    @property
    def even_floor_db(self):
        return db20(self.even_floor)

    @property
    def odd_floor_db(self):
        return db20(self.odd_floor)

    def iip2_at(self, im2_db):
        fund = min(self.db(self.tones.fund_low), self.db(self.tones.fund_high))
        return self.input_dbm + fund - im2_db

    def describe(self):
        return (f"{self.input_dbm:.2f} dBm: 4 MHz even-order part {self.even_db:.2f} dBV "
                f"({self.even.real * 1e6:+.4f} uV in phase with the beat) over a floor of "
                f"{self.even_floor_db:.2f} dBV, odd-order part {self.odd_db:.2f} dBV over a floor of "
                f"{self.odd_floor_db:.2f} dBV")


def check_inverted(plain, inverted):
    if plain.tones != inverted.tones:
        raise RecordError("the two records of a level were read with different tones")
    if len(plain.baseband) != len(inverted.baseband):
        raise RecordError(f"the inverted record holds {len(inverted.baseband)} samples, "
                          f"the plain one {len(plain.baseband)}")
    if abs(plain.input_dbm - inverted.input_dbm) > LEVEL_TOLERANCE_DB:
        raise RecordError(f"the inverted record runs at {inverted.input_dbm:.3f} dBm, "
                          f"the plain one at {plain.input_dbm:.3f} dBm")

    # Turn each plain tone on to the inverted record's start, as a phasor
    # read over a window that starts later turns by 2 pi f times the delay
    delay = inverted.start - plain.start
    for number, (k, tone, flipped) in enumerate(zip(plain.tones.tone_bins, plain.tone_phasors,
                                                    inverted.tone_phasors), start=1):
        turned = tone * cmath.exp(2j * cmath.pi * k / SPAN * delay)
        if abs(turned + flipped) > INVERSION_TOLERANCE * abs(tone):
            raise RecordError(f"RF tone {number} of the inverted record at {plain.input_dbm:.2f} dBm "
                              f"is not the plain record's tone inverted, turned on by the "
                              f"{delay * 1e9:.6g} ns between their starts")


def read_level(folder, level, tones, report=print):
    records = []
    for inverted in (False, True):
        path = folder / record_name(level, inverted)
        report(f"reading {path}")
        records.append(Record(read_record(path, SPAN, COLUMNS), tones))
    return Level(*records)


def check_slope(upper, lower, k, order, name):
    step = upper.input_dbm - lower.input_dbm
    rise = upper.db(k) - lower.db(k)
    if abs(rise - order * step) > SLOPE_TOLERANCE_DB:
        raise NotEstablished(f"{name} rises {rise:.2f} dB for a {step:.2f} dB input step, "
                             f"not {order * step:.2f} dB within {SLOPE_TOLERANCE_DB} dB")


def iip3_sideband(upper, lower, im3_bin, fund_bin):
    name = f"IM3 at {megahertz(im3_bin):g} MHz"
    fund = upper.db(fund_bin)
    im3, kind = product_or_bound(upper.db(im3_bin), upper.floor_db(im3_bin))

    # Extrapolate only along a 3:1 slope
    if kind == "measured":
        check_slope(upper, lower, im3_bin, 3, name)

    return Figure(upper.input_dbm + (fund - im3) / 2, kind, name)


def iip3_dbm(upper, lower):
    tones = upper.tones
    sidebands = [iip3_sideband(upper, lower, tones.im3_low, tones.fund_low),
                 iip3_sideband(upper, lower, tones.im3_high, tones.fund_high)]
    worst = min(sidebands, key=lambda figure: figure.value)
    detail = ", ".join(f"{figure.detail} {figure.value:.2f} dBm {figure.kind}" for figure in sidebands)
    return Figure(worst.value, worst.kind, detail)


def iip2_dbm(upper, lower):
    levels = (upper, lower)
    margins = [level.even_db - level.even_floor_db for level in levels]
    measured = [level.iip2_at(level.even_db) for level in levels]
    where = f"at {upper.input_dbm:.1f} dBm"

    # Bound from the floor only where the upper level's part is buried, never
    # better than a part that stands clear at the lower level
    if margins[0] < BOUND_MARGIN_DB:
        bound = upper.iip2_at(upper.even_floor_db + BOUND_MARGIN_DB)
        detail = f"even-order part {margins[0]:.2f} dB over its floor {where}"
        if margins[1] >= BOUND_MARGIN_DB and measured[1] < bound:
            return Figure(measured[1], "measured at the lower level",
                          f"{detail}, {margins[1]:.2f} dB at {lower.input_dbm:.1f} dBm")
        return Figure(min(bound, measured[0]), "floor bound", detail)

    if margins[1] < BOUND_MARGIN_DB:
        return Figure(measured[0], "measured at the upper level",
                      f"even-order part {where}, slope not checked: it stands only {margins[1]:.2f} dB "
                      f"over its floor at {lower.input_dbm:.1f} dBm")

    # A part that misses its 2:1 slope is not purely second order, so the
    # worse of the two levels' figures is printed
    step = upper.input_dbm - lower.input_dbm
    rise = upper.even_db - lower.even_db
    span = f"{upper.input_dbm:.1f} and {lower.input_dbm:.1f} dBm"
    if abs(rise - 2 * step) <= SLOPE_TOLERANCE_DB:
        return Figure(measured[0], "measured", f"even-order part {where}, 2:1 slope from {span}")
    worse = int(measured[1] < measured[0])
    return Figure(measured[worse], "slope missed, worse level",
                  f"even-order part rises {rise:.2f} dB for a {step:.2f} dB input step between {span}, "
                  f"not {2 * step:.2f} dB within {SLOPE_TOLERANCE_DB} dB; figure at "
                  f"{levels[worse].input_dbm:.1f} dBm")
