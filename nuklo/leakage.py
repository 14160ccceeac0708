"""Leakage bench figures."""

import numpy as np

from nuklo.spectrum import Figure, bin_of, dbm, phasor, product_or_bound, rms_amplitude

LO_FREQUENCY = 1.22e9
SPAN = 50 / LO_FREQUENCY
COLUMNS = ("v(rfp)", "v(rfn)", "v(rfsp)", "v(rfsn)", "v(losp)", "v(losn)", "v(ifp)", "v(ifn)")
LO_BIN = bin_of(LO_FREQUENCY, SPAN)
LO2_BIN = bin_of(2 * LO_FREQUENCY, SPAN)
FLOOR_BINS = (LO2_BIN - 1, LO2_BIN + 1)
LO_SOURCE_OHMS = 50.0
RF_HALF_OHMS = 50.0


def available_lo_power(record):
    open_circuit = record["v(losp)"] - record["v(losn)"]
    return abs(phasor(open_circuit, LO_BIN)) ** 2 / (8 * LO_SOURCE_OHMS)


def rf_source_power(record, bins):
    total = 0.0
    for pin, source in (("v(rfp)", "v(rfsp)"), ("v(rfn)", "v(rfsn)")):
        across = record[pin] - record[source]
        total += rms_amplitude(across, bins) ** 2 / (2 * RF_HALF_OHMS)
    return total


def lo2_isolation_db(record):
    lo_dbm = dbm(available_lo_power(record))
    lo2_dbm = dbm(rf_source_power(record, [LO2_BIN]))
    floor_dbm = dbm(rf_source_power(record, FLOOR_BINS))
    judged_dbm, kind = product_or_bound(lo2_dbm, floor_dbm)
    detail = f"LO {lo_dbm:.2f} dBm available, 2LO {lo2_dbm:.2f} dBm, floor {floor_dbm:.2f} dBm"
    return Figure(lo_dbm - judged_dbm, kind, detail)


def signed_offset_mv(record):
    return np.mean(record["v(ifp)"] - record["v(ifn)"]) * 1e3


def offset_mv(record):
    return abs(signed_offset_mv(record))
