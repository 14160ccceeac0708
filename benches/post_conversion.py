#!/usr/bin/env python3
"""Conversion bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import conversion
from nuklo.deck import DeckError
from nuklo.record import RecordError, read_record, run_folder


def main():
    folder = run_folder(sys.argv)

    # Take the tone frequencies from the run deck
    deck = folder / "run.sp"
    print(f"reading {deck}")
    tones = conversion.tones(deck)
    print(f"RF on bin {tones.rf_bin}, IF on bin {tones.if_bin} of {conversion.SPAN:.6g} s")

    path = folder / "conversion.txt"
    print(f"reading {path}")
    record = read_record(path, conversion.SPAN, conversion.COLUMNS)
    print(f"gain_db = {conversion.gain_db(record, tones):.6g}")
    print(f"idd_ma = {conversion.idd_ma(record):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, DeckError) as error:
        sys.exit(f"post_conversion: {error}")
