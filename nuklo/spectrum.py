"""Coherent spectrum and floor rules."""

from dataclasses import dataclass

import numpy as np

BOUND_MARGIN_DB = 20.0
SLOPE_TOLERANCE_DB = 0.5


class NotEstablished(Exception):
    pass


@dataclass
class Figure:
    value: float
    kind: str
    detail: str = ""


def bin_of(frequency, span):
    k = round(frequency * span)
    if abs(frequency * span - k) > 1e-6:
        raise ValueError(f"{frequency:.6g} Hz is not on a bin of a {span:.6g} s record")
    return k


def phasor(signal, k):
    n = np.arange(len(signal))
    return 2.0 / len(signal) * np.sum(signal * np.exp(-2j * np.pi * k * n / len(signal)))


def rms_amplitude(signal, bins):
    return np.sqrt(np.mean([abs(phasor(signal, k)) ** 2 for k in bins]))


def db20(amplitude):
    return 20.0 * np.log10(amplitude)


def dbm(watts):
    return 10.0 * np.log10(watts / 1e-3)


def product_or_bound(product_db, floor_db):
    if product_db < floor_db + BOUND_MARGIN_DB:
        return floor_db + BOUND_MARGIN_DB, "floor bound"
    return product_db, "measured"
