"""Conversion bench figures."""

import numpy as np

from nuklo.spectrum import bin_of, db20, phasor

SPAN = 250e-9
COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vdd)")
RF_BIN = bin_of(2.452e9, SPAN)
IF_BIN = bin_of(12e6, SPAN)


def gain_db(record):
    rf = record["v(rfp)"] - record["v(rfn)"]
    baseband = record["v(ifp)"] - record["v(ifn)"]
    return db20(abs(phasor(baseband, IF_BIN)) / abs(phasor(rf, RF_BIN)))


def idd_ma(record):
    # ngspice counts current delivered by a source as negative
    return -np.mean(record["i(vdd)"]) * 1e3
