#!/usr/bin/env python3
"""Settling bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import settle
from nuklo.deck import DeckError
from nuklo.record import RecordError, run_folder
from nuklo.spectrum import NotEstablished

FIGURES = {"if": "settle_if_ns", "lo": "settle_lo_ns", "vbb": "settle_vbb_ns", "vbt": "settle_vbt_ns"}


def describe(item):
    return (f"{item.name}: final {item.final:.6g} V, bound {item.bound * 1e6:.3g} uV, "
            f"largest deviation {item.worst * 1e6:.4g} uV, settles at {item.settle * 1e9:.0f} ns")


def main():
    folder = run_folder(sys.argv)

    # Read the record and the tones of its deck
    deck = folder / "run.sp"
    path = folder / "settle.txt"
    print(f"reading {deck} and {path}")
    quantities, vcm, last_start = settle.read(path, deck)
    print(f"windows of {settle.WINDOW * 1e9:.0f} ns every {settle.STEP * 1e9:.0f} ns, "
          f"the last from {last_start * 1e9:.0f} ns")
    for item in quantities:
        print(describe(item))

    # VCM is reported but judged by nothing, as it moves the IF tones little
    print(describe(vcm))

    # Every quantity needs enough settled windows behind it
    for item in quantities:
        settle.check_established(item, last_start)
    times = settle.group_times(quantities)
    for group, name in FIGURES.items():
        print(f"{name} = {times[group] * 1e9:.0f}")
    worst = settle.slowest(quantities)
    print(f"slowest: {worst.name}")
    print(f"settle_ns = {worst.settle * 1e9:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, DeckError, NotEstablished) as error:
        sys.exit(f"post_settle: {error}")
