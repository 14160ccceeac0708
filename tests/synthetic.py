"""Synthetic bench records."""

from pathlib import Path

import numpy as np

from nuklo import conversion, leakage, settle, twotone

ROOT = Path(__file__).resolve().parents[1]

LO_FREQUENCY = 1.22e9

# Floor tones differ beside each product but keep an rms of one, so a floor taken as a peak reads wrong
UNEQUAL = {1: 0.5 ** 0.5, 3: 1.5 ** 0.5, 5: 0.5 ** 0.5, 9: 0.5 ** 0.5, 11: 1.5 ** 0.5,
           99: 0.5 ** 0.5, 101: 1.5 ** 0.5}


def write_record(path, time, columns, digits=12):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    header = " " + "".join(f"{name:<{digits + 8}}" for name in names)
    np.savetxt(path, table, fmt=f" %.{digits}e", header=header, comments="")
    return path


def time_axis(span, samples, start=100e-9, rows=None):
    return start + span / samples * np.arange(samples + 1 if rows is None else rows)


def tone(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def bin_noise(time, amplitude, seed):
    # White noise whose rms amplitude in one bin is the given value
    return np.random.default_rng(seed).normal(0.0, amplitude * np.sqrt(len(time) - 1) / 2, len(time))


def conversion_record(path, gain_db=10.0, idd_ma=4.5, rf_volts=8e-3, samples=12500):
    time = time_axis(conversion.SPAN, samples)
    rf = tone(time, 2.452e9, rf_volts, 0.3)
    baseband = tone(time, 12e6, rf_volts * 10 ** (gain_db / 20), 1.1)
    lo2 = tone(time, 2 * LO_FREQUENCY, 2e-3, 0.7)
    columns = {
        "v(rfp)": 0.45 + rf / 2 + lo2,
        "v(rfn)": 0.45 - rf / 2 + lo2,
        "v(ifp)": 0.55 + baseband / 2 + tone(time, 2.452e9, 1e-3),
        "v(ifn)": 0.55 - baseband / 2 + lo2,
        "i(vdd)": -idd_ma * 1e-3 + tone(time, 2 * LO_FREQUENCY, 0.3e-3),
    }
    return write_record(path, time, columns)


def leakage_record(path, lo_dbm=3.0, lo2_dbm=-60.0, common=0.5, floor_volts=0.3e-6,
                   floor_tones=False, offset_volts=-2.5e-3, seed=1, samples=4000, source_frequency=LO_FREQUENCY):
    time = time_axis(leakage.SPAN, samples)
    lo = np.sqrt(8 * 50 * 1e-3 * 10 ** (lo_dbm / 10))
    open_circuit = tone(time, source_frequency, lo) + tone(time, 3 * source_frequency, 0.1 * lo)

    # Split 2LO power between common and differential parts of the two halves
    power = 0.0 if lo2_dbm is None else 1e-3 * 10 ** (lo2_dbm / 10)
    common_volts = np.sqrt(common * power * 2 * 50 / 2)
    differential_volts = np.sqrt((1 - common) * power * 2 * 50 / 2)
    cm = tone(time, 2 * LO_FREQUENCY, common_volts, 0.4)
    dm = tone(time, 2 * LO_FREQUENCY, differential_volts, 1.9)

    # Add the floor as noise or as exact tones beside 2LO
    floors = []
    for half in range(2):
        if floor_tones:
            floors.append(sum(tone(time, k / leakage.SPAN, floor_volts * UNEQUAL[k], k + half)
                              for k in (99, 101)))
        else:
            floors.append(bin_noise(time, floor_volts, seed + half))

    # Give the source nodes their own content, so only the voltage across 50 ohm counts
    source = 0.1 + tone(time, 2 * LO_FREQUENCY, 1e-3, 2.5)
    feedthrough = tone(time, LO_FREQUENCY, 5e-3, 0.2)
    ripple = tone(time, 2 * LO_FREQUENCY, 4e-3)
    columns = {
        "v(rfp)": source + cm + dm + feedthrough + floors[0],
        "v(rfn)": source + cm - dm - feedthrough + floors[1],
        "v(rfsp)": source,
        "v(rfsn)": source,
        "v(losp)": 0.9 + open_circuit / 2,
        "v(losn)": 0.9 - open_circuit / 2,
        "v(ifp)": 0.55 + offset_volts / 2 + ripple,
        "v(ifn)": 0.55 - offset_volts / 2 + ripple,
    }
    return write_record(path, time, columns)


def dbv(level):
    return 10 ** (level / 20)


def twotone_record(path, input_dbm, iip3=(5.0, 5.0), iip2=55.0, gains=(10.0, 9.7), im3_order=3,
                   iip5=None, floor_volts=50e-9, floor_tones=False, seed=1, samples=10000, im2_phase=0.8,
                   im2_order=2, fifth_phase=0.8 + np.pi, drift_volts=0.0, drift_inverts=True, inverted=False,
                   start=100e-9):
    time = time_axis(twotone.SPAN, samples, start)
    megahertz = 1e6
    source = np.sqrt(8 * 100 * 1e-3 * 10 ** (input_dbm / 10))

    # Inverting both tones flips every odd-order product and keeps the even ones
    sign = -1.0 if inverted else 1.0

    # Place each product from its intercept, with the gain of the fundamental beside it
    level = input_dbm
    baseband = sign * tone(time, 12 * megahertz, dbv(level + gains[0]), 0.5)
    baseband += sign * tone(time, 16 * megahertz, dbv(level + gains[1]), 2.1)
    for frequency, intercept, gain, phase in ((8, iip3[0], gains[0], 1.3), (20, iip3[1], gains[1], 2.9)):
        if intercept is not None:
            amplitude = dbv(im3_order * level - (im3_order - 1) * intercept + gain)
            baseband += sign * tone(time, frequency * megahertz, amplitude, phase)
    if iip2 is not None:
        amplitude = dbv(im2_order * level - (im2_order - 1) * iip2 + min(gains))
        baseband += tone(time, 4 * megahertz, amplitude, im2_phase)
    if iip5 is not None:
        baseband += sign * tone(time, 4 * megahertz, dbv(5 * level - 4 * iip5 + min(gains)), fifth_phase)

    # Ramp the 12 MHz tone's amplitude by drift_volts across the record, centred on its mean
    ramp = (time - time[0]) / twotone.SPAN - 0.5
    drift_sign = sign if drift_inverts else 1.0
    baseband += drift_sign * drift_volts * ramp * tone(time, 12 * megahertz, 1.0, 0.5)

    # Add the floor as noise or as exact tones on the odd bins
    if floor_tones:
        for k in (1, 3, 5, 9, 11):
            baseband += tone(time, k / twotone.SPAN, floor_volts * UNEQUAL[k], 0.37 * k)
    else:
        baseband += bin_noise(time, floor_volts, seed + 100 * inverted)

    # Add feedthrough on even bins away from the products
    baseband += tone(time, 2 * LO_FREQUENCY, 1e-3) + sign * tone(time, 2.452e9, 0.2e-3)

    rf = sign * (tone(time, 2.452e9, source, 0.2) + tone(time, 2.456e9, source, 1.7))
    columns = {
        "v(rfsp)": rf / 2,
        "v(rfsn)": -rf / 2,
        "v(ifp)": 0.55 + 0.5e-3 + baseband / 2,
        "v(ifn)": 0.55 - 0.5e-3 - baseband / 2,
    }
    return write_record(path, time, columns)


def twotone_level(folder, level, input_dbm, seed=1, delay=0.0, **options):
    """Both records of one level, as run and inverted, the inverted one starting delay later."""
    for inverted in (False, True):
        twotone_record(folder / twotone.record_name(level, inverted), input_dbm, seed=seed,
                       inverted=inverted, start=100e-9 + delay * inverted, **options)


def copy_deck(folder, bench):
    """The bench's own deck as the run deck of a synthetic run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text((ROOT / "benches" / f"{bench}.sp").read_text())
    return path


def settle_record(path, decays=None, span=800e-9, samples=1600, tone_volts=(56e-3, 50e-3), drifts=None):
    """A record from the ramp's start, each quantity an exponential decay onto its final value.

    decays maps "if" or a node column to (amount, time constant): a tone's amplitude or a
    node's level is its final value plus amount times exp(-t / time constant). drifts maps
    the same keys to a linear drift in volts per second that never stops.
    """
    decays = decays or {}
    drifts = drifts or {}
    time = time_axis(span, samples, start=0.0)

    def approach(key, final):
        amount, constant = decays.get(key, (0.0, 1.0))
        return final + amount * np.exp(-time / constant) + drifts.get(key, 0.0) * time

    # Both IF tones with the same decay, and a tone at 40 MHz on the nodes
    baseband = sum(tone(time, frequency, approach("if", volts), phase)
                   for frequency, volts, phase in ((12e6, tone_volts[0], 0.3), (16e6, tone_volts[1], 1.9)))
    ripple = tone(time, 40e6, 5e-3)
    columns = {"v(ifp)": 0.55 + baseband / 2, "v(ifn)": 0.55 - baseband / 2}
    for name, level in zip(settle.LO_NETS, (0.2, 0.21, 0.22, 0.23)):
        columns[name] = approach(name, level) + ripple
    for name, level in zip(settle.BIAS_NETS.values(), (1.04, 1.18)):
        columns[name] = approach(name, level)
    columns[settle.VCM_NET] = approach(settle.VCM_NET, 0.5)
    return write_record(path, time, columns)
