"""Settling from the supply ramp."""

from dataclasses import dataclass

import numpy as np

from nuklo.deck import DeckError, check_commutation, read_params
from nuklo.record import RecordError, read_columns
from nuklo.spectrum import NotEstablished, bin_of, phasor

WINDOW = 250e-9
STEP = 10e-9
REMAINING = 100e-9
FLOOR_DBV = -125.0

# A linear drift of TONE_BOUND in a tone's amplitude across a 500 ns record
# puts FLOOR_DBV into each 2 MHz bin beside the tone.
TONE_BOUND = 2 * np.pi * 10 ** (FLOOR_DBV / 20)

# In the measured record the gain moved by about its own value per volt of
# the common drift of VBB, VBT and the switch gates, so a node is held to
# TONE_BOUND over the tone amplitude times this many volts.
NODE_VOLTS = 1.0

# A record whose IF tones never reach this amplitude converted nothing (an LO
# or divider that never started), and every bound would be met trivially.
LEAST_TONE = 1e-3

PARAMS = ("f_rf1", "f_rf2", "f_lo", "f_lo2")
IF_NETS = ("v(ifp)", "v(ifn)")
LO_NETS = ("v(xdut.loip)", "v(xdut.loqp)", "v(xdut.loin)", "v(xdut.loqn)")
BIAS_NETS = {"vbb": "v(xdut.vbb)", "vbt": "v(xdut.vbt)"}
VCM_NET = "v(xdut.vcm)"
COLUMNS = (*IF_NETS, *LO_NETS, *BIAS_NETS.values(), VCM_NET)


@dataclass(frozen=True)
class Quantity:
    name: str
    group: str
    final: float
    bound: float
    settle: float
    worst: float


def tones(deck):
    """Bins of the two IF tones in one window, from the deck's frequencies."""
    values = read_params(deck, PARAMS)
    check_commutation(deck, values["f_lo"], values["f_lo2"])
    try:
        bins = {name: bin_of(values[name], WINDOW) for name in PARAMS}
    except ValueError as error:
        raise DeckError(f"{deck}: {error}") from None
    if not bins["f_lo2"] < bins["f_rf1"] < bins["f_rf2"]:
        raise DeckError(f"{deck}: the tones must lie above f_lo2 with f_rf1 below f_rf2")
    return bins["f_rf1"] - bins["f_lo2"], bins["f_rf2"] - bins["f_lo2"]


def window_starts(path, time, step):
    # Check that whole windows and whole steps fit the sample step
    width = round(WINDOW / step)
    stride = round(STEP / step)
    if abs(width * step - WINDOW) > 1e-2 * step or abs(stride * step - STEP) > 1e-2 * step:
        raise RecordError(f"{path}: step {step:.6g} s does not divide the window or its step")

    # Count from the start of the ramp
    if abs(time[0]) > 1e-2 * step:
        raise RecordError(f"{path}: the record starts at {time[0]:.6g} s, not at the ramp's start")
    count = (len(time) - width) // stride + 1
    if count < 2:
        raise RecordError(f"{path}: {len(time)} rows hold fewer than two windows of {WINDOW:.6g} s")
    return np.arange(count) * stride, width


def settling_time(starts, values, bound):
    """Start of the first window after which every window stays within bound of the last."""
    outside = np.flatnonzero(np.abs(values - values[-1]) > bound)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return starts[first]


def quantity(name, group, starts, values, bound):
    settle = settling_time(starts, values, bound)
    return Quantity(name, group, values[-1], bound, settle, np.max(np.abs(values - values[-1])))


def read(path, deck):
    record, step = read_columns(path, COLUMNS)
    samples, width = window_starts(path, record["time"], step)
    starts = record["time"][samples]
    bins = tones(deck)

    # Tone amplitudes and node means in every window
    baseband = record["v(ifp)"] - record["v(ifn)"]
    amplitudes = [np.array([abs(phasor(baseband[first:first + width], k)) for first in samples])
                  for k in bins]
    means = {name: np.array([np.mean(record[name][first:first + width]) for first in samples])
             for name in (*LO_NETS, *BIAS_NETS.values(), VCM_NET)}

    # Refuse a record in which nothing was converted
    final_tone = max(amplitude[-1] for amplitude in amplitudes)
    if min(amplitude[-1] for amplitude in amplitudes) < LEAST_TONE:
        raise NotEstablished(f"an IF tone ends at {min(a[-1] for a in amplitudes) * 1e3:.4g} mV, "
                             f"under {LEAST_TONE * 1e3:g} mV, so the mixer never converted")

    # Hold the tones to TONE_BOUND and every node to its share of it
    node_bound = TONE_BOUND / final_tone * NODE_VOLTS
    quantities = [quantity(f"IF tone at {k / WINDOW / 1e6:g} MHz", "if", starts, amplitude, TONE_BOUND)
                  for k, amplitude in zip(bins, amplitudes)]
    quantities += [quantity(name, "lo", starts, means[name], node_bound) for name in LO_NETS]
    quantities += [quantity(name, group, starts, means[name], node_bound)
                   for group, name in BIAS_NETS.items()]
    vcm = quantity(VCM_NET, "vcm", starts, means[VCM_NET], node_bound)
    return quantities, vcm, starts[-1]


def group_times(quantities):
    """Latest settling time of each group, in the order the groups first appear."""
    times = {}
    for item in quantities:
        times[item.group] = max(times.get(item.group, item.settle), item.settle)
    return times


def slowest(quantities):
    return max(quantities, key=lambda item: item.settle)


def check_established(item, last_start):
    if last_start - item.settle < REMAINING - 1e-15:
        raise NotEstablished(f"{item.name} settles at {item.settle * 1e9:.0f} ns, and only "
                             f"{(last_start - item.settle) * 1e9:.0f} ns of windows follow, "
                             f"under {REMAINING * 1e9:.0f} ns")
