#!/usr/bin/env python3
"""Two-tone bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import twotone
from nuklo.deck import DeckError
from nuklo.record import RecordError, run_folder
from nuklo.spectrum import NotEstablished


def main():
    folder = run_folder(sys.argv)

    # Take the tone frequencies from the run deck
    deck = folder / "run.sp"
    print(f"reading {deck}")
    tones = twotone.tones(deck)
    print(f"IF on bins {tones.fund_low} and {tones.fund_high}, IM3 on {tones.im3_low} and "
          f"{tones.im3_high}, IM2 on {tones.im2} of {twotone.SPAN:.6g} s")

    # Read both levels, each as run and with the tones inverted
    upper, lower = (twotone.read_level(folder, level, tones) for level in twotone.LEVELS)
    for name, level in zip(twotone.LEVELS, (upper, lower)):
        print(f"{name} level {level.describe()}")

    # IIP2 always has a figure, the measured part or the floor's bound
    iip2 = twotone.iip2_dbm(upper, lower)

    # IIP3 that is not established is left out, so every row that judges it
    # reads it as not measured
    try:
        iip3 = twotone.iip3_dbm(upper, lower)
    except NotEstablished as reason:
        print(f"post_twotone: iip3_dbm not established: {reason}", file=sys.stderr)
    else:
        print(f"iip3_dbm {iip3.kind} ({iip3.detail})")
        print(f"iip3_dbm = {iip3.value:.6g}")

    print(f"iip2_dbm {iip2.kind} ({iip2.detail})")
    print(f"iip2_dbm = {iip2.value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, DeckError, NotEstablished) as error:
        sys.exit(f"post_twotone: {error}")
