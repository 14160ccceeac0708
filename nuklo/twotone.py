"""Two-tone bench figures."""

from nuklo.spectrum import (BOUND_MARGIN_DB, SLOPE_TOLERANCE_DB, Figure, NotEstablished,
                            bin_of, db20, dbm, phasor, product_or_bound, rms_amplitude)

SPAN = 500e-9
RECORDS = ("twotone_upper.txt", "twotone_middle.txt", "twotone_lower.txt")
COLUMNS = ("v(rfsp)", "v(rfsn)", "v(ifp)", "v(ifn)")
TONE_BINS = (bin_of(2.452e9, SPAN), bin_of(2.456e9, SPAN))
FUND_LOW = bin_of(12e6, SPAN)
FUND_HIGH = bin_of(16e6, SPAN)
IM3_LOW = bin_of(8e6, SPAN)
IM3_HIGH = bin_of(20e6, SPAN)
IM2 = bin_of(4e6, SPAN)
SOURCE_OHMS = 100.0


class Level:
    def __init__(self, record):
        source = record["v(rfsp)"] - record["v(rfsn)"]
        powers = [abs(phasor(source, k)) ** 2 / (8 * SOURCE_OHMS) for k in TONE_BINS]
        self.input_dbm = dbm(sum(powers) / 2)
        self.baseband = record["v(ifp)"] - record["v(ifn)"]

    def db(self, k):
        return db20(abs(phasor(self.baseband, k)))

    # Every product is on a multiple of 4 MHz, so the odd bins beside it are empty
    def floor_db(self, k):
        return db20(rms_amplitude(self.baseband, (k - 1, k + 1)))


def im2_against_beat(record):
    # IM2 at 4 MHz as a phasor referred to the f2-f1 beat of the RF source,
    # so its sign does not depend on where the record starts
    source = record["v(rfsp)"] - record["v(rfsn)"]
    tone1, tone2 = (phasor(source, k) for k in TONE_BINS)
    beat = tone2 * tone1.conjugate()
    if abs(beat) == 0.0:
        raise NotEstablished("the RF source holds no two-tone beat")
    baseband = record["v(ifp)"] - record["v(ifn)"]
    return phasor(baseband, IM2) * abs(beat) / beat


def check_slope(upper, lower, k, order, name):
    step = upper.input_dbm - lower.input_dbm
    rise = upper.db(k) - lower.db(k)
    if abs(rise - order * step) > SLOPE_TOLERANCE_DB:
        raise NotEstablished(f"{name} rises {rise:.2f} dB for a {step:.2f} dB input step, "
                             f"not {order * step:.2f} dB within {SLOPE_TOLERANCE_DB} dB")


def iip3_sideband(upper, lower, im3_bin, fund_bin):
    name = f"IM3 at {im3_bin * 1e-6 / SPAN:g} MHz"
    fund = upper.db(fund_bin)
    im3, kind = product_or_bound(upper.db(im3_bin), upper.floor_db(im3_bin))

    # Extrapolate only along a 3:1 slope
    if kind == "measured":
        check_slope(upper, lower, im3_bin, 3, name)

    return Figure(upper.input_dbm + (fund - im3) / 2, kind, name)


def iip3_dbm(upper, lower):
    sidebands = [iip3_sideband(upper, lower, IM3_LOW, FUND_LOW),
                 iip3_sideband(upper, lower, IM3_HIGH, FUND_HIGH)]
    worst = min(sidebands, key=lambda figure: figure.value)
    detail = ", ".join(f"{figure.detail} {figure.value:.2f} dBm {figure.kind}" for figure in sidebands)
    return Figure(worst.value, worst.kind, detail)


def iip2_dbm(upper, lower):
    fund = min(upper.db(FUND_LOW), upper.db(FUND_HIGH))
    im2, kind = product_or_bound(upper.db(IM2), upper.floor_db(IM2))

    # Check the 2:1 slope and the margin at the lower level
    # A fifth-order product (3f1-2f2) also lands on 4 MHz and, in antiphase, can hide IM2 at one level.
    if kind == "measured":
        check_slope(upper, lower, IM2, 2, "IM2 at 4 MHz")
        margin = lower.db(IM2) - lower.floor_db(IM2)
        if margin < BOUND_MARGIN_DB:
            raise NotEstablished(f"IM2 at 4 MHz stands only {margin:.2f} dB over its floor "
                                 f"at the lower level")

    return Figure(upper.input_dbm + fund - im2, kind, "IM2 at 4 MHz")


def iip2_dbm_stepped(levels):
    # Step down one level at a time until IM2 holds its 2:1 slope, because the
    # fifth-order product on 4 MHz falls 3 dB faster than IM2 for every dB
    reasons = []
    for upper, lower in zip(levels, levels[1:]):
        try:
            figure = iip2_dbm(upper, lower)
        except NotEstablished as reason:
            reasons.append(f"at {upper.input_dbm:.1f} dBm: {reason}")
            continue
        figure.detail += f" from {upper.input_dbm:.1f} and {lower.input_dbm:.1f} dBm"
        return figure
    raise NotEstablished("; ".join(reasons))
