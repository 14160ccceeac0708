"""Conversion bench figures."""

from dataclasses import dataclass

import numpy as np

from nuklo.deck import DeckError, check_commutation, read_params
from nuklo.spectrum import bin_of, db20, phasor

SPAN = 250e-9
COLUMNS = ("v(rfp)", "v(rfn)", "v(ifp)", "v(ifn)", "i(vdd)")
PARAMS = ("f_rf", "f_lo", "f_lo2")


@dataclass(frozen=True)
class Tones:
    rf_bin: int
    if_bin: int


def tones(deck):
    values = read_params(deck, PARAMS)
    check_commutation(deck, values["f_lo"], values["f_lo2"])
    try:
        rf_bin = bin_of(values["f_rf"], SPAN)
        if_bin = abs(rf_bin - bin_of(values["f_lo2"], SPAN))
    except ValueError as error:
        raise DeckError(f"{deck}: {error}") from None
    if if_bin == 0:
        raise DeckError(f"{deck}: f_rf and f_lo2 convert to DC")
    return Tones(rf_bin, if_bin)


def gain_db(record, tones):
    rf = record["v(rfp)"] - record["v(rfn)"]
    baseband = record["v(ifp)"] - record["v(ifn)"]
    return db20(abs(phasor(baseband, tones.if_bin)) / abs(phasor(rf, tones.rf_bin)))


def idd_ma(record):
    # ngspice counts current delivered by a source as negative
    return -np.mean(record["i(vdd)"]) * 1e3
