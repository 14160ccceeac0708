"""Leakage bench figures."""

from dataclasses import dataclass

import numpy as np

from nuklo.deck import DeckError, check_commutation, read_params
from nuklo.spectrum import Figure, bin_of, dbm, phasor, product_or_bound, rms_amplitude

# Fifty periods of the 1.22 GHz LO, so a 2.44 GHz source lands on bin 100 as 2LO does
SPAN = 50 / 1.22e9
COLUMNS = ("v(rfp)", "v(rfn)", "v(rfsp)", "v(rfsn)", "v(losp)", "v(losn)", "v(ifp)", "v(ifn)")
PARAMS = ("f_lo", "f_lo2")
LO_SOURCE_OHMS = 50.0
RF_HALF_OHMS = 50.0


@dataclass(frozen=True)
class Tones:
    lo_bin: int
    lo2_bin: int

    @property
    def floor_bins(self):
        return (self.lo2_bin - 1, self.lo2_bin + 1)


def tones(deck):
    values = read_params(deck, PARAMS)
    check_commutation(deck, values["f_lo"], values["f_lo2"])
    try:
        return Tones(bin_of(values["f_lo"], SPAN), bin_of(values["f_lo2"], SPAN))
    except ValueError as error:
        raise DeckError(f"{deck}: {error}") from None


def available_lo_power(record, tones):
    open_circuit = record["v(losp)"] - record["v(losn)"]
    return abs(phasor(open_circuit, tones.lo_bin)) ** 2 / (8 * LO_SOURCE_OHMS)


def rf_source_power(record, bins):
    total = 0.0
    for pin, source in (("v(rfp)", "v(rfsp)"), ("v(rfn)", "v(rfsn)")):
        across = record[pin] - record[source]
        total += rms_amplitude(across, bins) ** 2 / (2 * RF_HALF_OHMS)
    return total


def lo2_isolation_db(record, tones):
    lo_dbm = dbm(available_lo_power(record, tones))
    lo2_dbm = dbm(rf_source_power(record, [tones.lo2_bin]))
    floor_dbm = dbm(rf_source_power(record, tones.floor_bins))
    judged_dbm, kind = product_or_bound(lo2_dbm, floor_dbm)
    detail = f"LO {lo_dbm:.2f} dBm available, 2LO {lo2_dbm:.2f} dBm, floor {floor_dbm:.2f} dBm"
    return Figure(lo_dbm - judged_dbm, kind, detail)


def signed_offset_mv(record):
    return np.mean(record["v(ifp)"] - record["v(ifn)"]) * 1e3


def offset_mv(record):
    return abs(signed_offset_mv(record))
