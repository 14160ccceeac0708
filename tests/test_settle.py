"""Settling bench tests."""

import cmath
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from nuklo import settle
from nuklo.deck import DeckError
from nuklo.record import RecordError
from nuklo.spectrum import NotEstablished
from synthetic import ROOT, copy_deck, settle_record, write_record

SPAN = 800e-9
LAST_START = SPAN - settle.WINDOW
TONE_VOLTS = (56e-3, 50e-3)
NODE_BOUND = settle.TONE_BOUND / max(TONE_VOLTS)
CONSTANT = 25e-9
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Amounts that settle near 150 ns with a 25 ns time constant
IF_AMOUNT = 4030 * settle.TONE_BOUND
NODE_AMOUNT = 4030 * NODE_BOUND


def window_value(start, k, parts):
    # Closed-form window phasor at bin k (k = 0 for the mean) of a sum of
    # parts amplitude * exp(-t / constant) * cos(2 pi frequency t + phase)
    total = 0j
    for amplitude, constant, frequency, phase in parts:
        rate = -1 / constant if constant else 0.0
        for sign in (1, -1):
            exponent = rate + 2j * math.pi * (sign * frequency - k / settle.WINDOW)
            if exponent == 0:
                integral = settle.WINDOW
            else:
                integral = (cmath.exp(exponent * (start + settle.WINDOW)) - cmath.exp(exponent * start)) / exponent
            total += amplitude / 2 * cmath.exp(1j * sign * phase) * integral
    if k == 0:
        return total.real / settle.WINDOW
    return abs(total) * 2 / settle.WINDOW


def known_settle(bound, quantities):
    """Start of the first window after which every quantity stays within bound of its last window."""
    starts = np.arange(round(LAST_START / settle.STEP) + 1) * settle.STEP
    first = 0
    for k, parts in quantities:
        values = np.array([window_value(start, k, parts) for start in starts])
        outside = np.flatnonzero(np.abs(values - values[-1]) > bound)
        if outside.size:
            first = max(first, outside[-1] + 1)
    return starts[first] * 1e9


def known_if_settle(amount, constant):
    tones = ((3, TONE_VOLTS[0], 12e6, 0.3), (4, TONE_VOLTS[1], 16e6, 1.9))
    parts = [part for _, volts, frequency, phase in tones
             for part in ((volts, None, frequency, phase), (amount, constant, frequency, phase))]
    return known_settle(settle.TONE_BOUND, [(k, parts) for k, *_ in tones])


def known_node_settle(amount, constant):
    return known_settle(NODE_BOUND, [(0, [(amount, constant, 0.0, 0.0)])])


def read_case(tmp_path, tone_volts=TONE_VOLTS, **options):
    deck = copy_deck(tmp_path, "settle_divlo")
    path = settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=tone_volts, **options)
    quantities, vcm, last_start = settle.read(path, deck)
    assert last_start == pytest.approx(LAST_START)
    return quantities


def times(quantities):
    return {key: value * 1e9 for key, value in settle.group_times(quantities).items()}


def run_post(folder):
    arguments = [sys.executable, "benches/post_settle.py", str(folder)]
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_bound_is_minus_125_dbv_of_sidebands():
    assert settle.TONE_BOUND == pytest.approx(3.53e-6, rel=1e-3)
    assert NODE_BOUND == pytest.approx(63e-6, rel=1e-2)


@pytest.mark.parametrize("key, group, amount, known", [
    ("if", "if", IF_AMOUNT, known_if_settle),
    ("v(xdut.loqn)", "lo", NODE_AMOUNT, known_node_settle),
    ("v(xdut.vbb)", "vbb", NODE_AMOUNT, known_node_settle),
    ("v(xdut.vbt)", "vbt", NODE_AMOUNT, known_node_settle),
])
def test_decay_settles_at_known_time(tmp_path, key, group, amount, known):
    expected = known(amount, CONSTANT)
    assert 130 <= expected <= 200
    found = times(read_case(tmp_path, decays={key: (amount, CONSTANT)}))
    assert found[group] == pytest.approx(expected, abs=10)

    # Every other quantity is settled from the first window
    assert all(found[other] == 0 for other in found if other != group)

    # Twice the time constant lands far later
    slower = known(amount, 2 * CONSTANT)
    assert slower > expected + 100
    found = times(read_case(tmp_path, decays={key: (amount, 2 * CONSTANT)}))
    assert found[group] == pytest.approx(slower, abs=10)


@pytest.mark.parametrize("key, group, amount", [
    ("if", "if", IF_AMOUNT),
    ("v(xdut.vbt)", "vbt", NODE_AMOUNT),
])
def test_decay_from_below_and_above_agree(tmp_path, key, group, amount):
    above = times(read_case(tmp_path, decays={key: (amount, CONSTANT)}))[group]
    below = times(read_case(tmp_path, decays={key: (-amount, CONSTANT)}))[group]
    assert above == below
    assert above > 100


@pytest.mark.parametrize("order", [("v(xdut.vbb)", "v(xdut.vbt)"), ("v(xdut.vbt)", "v(xdut.vbb)")])
def test_slowest_is_picked_in_either_order(tmp_path, order):
    fast, slow = order
    decays = {fast: (NODE_AMOUNT, CONSTANT), slow: (NODE_AMOUNT, 2 * CONSTANT)}
    quantities = read_case(tmp_path, decays=decays)
    worst = settle.slowest(quantities)
    assert worst.name == slow
    assert worst.settle * 1e9 == pytest.approx(known_node_settle(NODE_AMOUNT, 2 * CONSTANT),
                                               abs=10)
    assert settle.slowest(list(reversed(quantities))).name == slow


def test_latest_lo_net_sets_its_group(tmp_path):
    decays = {"v(xdut.loip)": (NODE_AMOUNT, 2 * CONSTANT), "v(xdut.loin)": (NODE_AMOUNT, CONSTANT)}
    found = times(read_case(tmp_path, decays=decays))
    assert found["lo"] == pytest.approx(known_node_settle(NODE_AMOUNT, 2 * CONSTANT), abs=10)


def test_post_prints_every_figure_and_the_largest(tmp_path):
    copy_deck(tmp_path, "settle_divlo")
    decays = {"if": (IF_AMOUNT, CONSTANT), "v(xdut.vbb)": (NODE_AMOUNT, 2 * CONSTANT)}
    settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=TONE_VOLTS, decays=decays)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0
    assert set(figures) == {"settle_if_ns", "settle_lo_ns", "settle_vbb_ns", "settle_vbt_ns", "settle_ns"}
    assert figures["settle_ns"] == figures["settle_vbb_ns"]
    assert figures["settle_vbb_ns"] > figures["settle_if_ns"] + 100
    assert figures["settle_lo_ns"] == 0


def test_record_that_never_settles_fails(tmp_path):
    copy_deck(tmp_path, "settle_divlo")
    settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=TONE_VOLTS, drifts={"v(xdut.vbt)": 1e3})
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "v(xdut.vbt) settles at" in result.stderr
    assert "settle_ns" not in figures


def test_slow_decay_in_a_short_record_fails(tmp_path):
    with pytest.raises(NotEstablished, match="only"):
        quantities = read_case(tmp_path, decays={"if": (IF_AMOUNT, 4 * CONSTANT)})
        for item in quantities:
            settle.check_established(item, LAST_START)


def test_absent_tones_fail(tmp_path):
    with pytest.raises(NotEstablished, match="never converted"):
        read_case(tmp_path, tone_volts=(0.5e-3, 0.4e-3))


def test_missing_file_fails(tmp_path):
    copy_deck(tmp_path, "settle_divlo")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "file not found" in result.stderr
    assert not figures


def test_missing_column_fails(tmp_path):
    copy_deck(tmp_path, "settle")
    path = settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=TONE_VOLTS)
    table = np.loadtxt(path, skiprows=1)
    names = path.read_text().split("\n", 1)[0].split()
    kept = {name: table[:, index] for index, name in enumerate(names) if name not in ("time", "v(xdut.vbt)")}
    write_record(path, table[:, 0], kept)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing column v(xdut.vbt)" in result.stderr
    assert not figures


def test_garbled_line_fails(tmp_path):
    copy_deck(tmp_path, "settle")
    path = settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=TONE_VOLTS)
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 701 is not numeric" in result.stderr
    assert not figures


def test_record_shorter_than_two_windows_fails(tmp_path):
    with pytest.raises(RecordError, match="fewer than two windows"):
        settle_record(tmp_path / "settle.txt", span=255e-9, samples=510)
        settle.read(tmp_path / "settle.txt", copy_deck(tmp_path, "settle"))


def test_record_not_from_the_ramp_fails(tmp_path):
    deck = copy_deck(tmp_path, "settle")
    path = settle_record(tmp_path / "settle.txt", span=SPAN, tone_volts=TONE_VOLTS)
    text = path.read_text().splitlines()
    write_record(path, np.loadtxt(text[1:])[:, 0] + 100e-9,
                 {name: column for name, column in zip(text[0].split()[1:], np.loadtxt(text[1:]).T[1:])})
    with pytest.raises(RecordError, match="not at the ramp's start"):
        settle.read(path, deck)


def test_tone_off_a_window_bin_fails(tmp_path):
    deck = copy_deck(tmp_path, "settle")
    deck.write_text(deck.read_text().replace(".param f_rf2 = 2.456e9", ".param f_rf2 = 2.4562e9"))
    with pytest.raises(DeckError, match="not on a bin"):
        settle.tones(deck)


def test_both_decks_give_12_and_16_mhz():
    for bench in ("settle", "settle_divlo"):
        assert settle.tones(ROOT / "benches" / f"{bench}.sp") == (3, 4)
