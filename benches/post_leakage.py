#!/usr/bin/env python3
"""Leakage bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import leakage
from nuklo.deck import DeckError
from nuklo.record import RecordError, read_record, run_folder


def main():
    folder = run_folder(sys.argv)

    # Take the LO frequencies from the run deck
    deck = folder / "run.sp"
    print(f"reading {deck}")
    tones = leakage.tones(deck)
    print(f"LO on bin {tones.lo_bin}, 2LO on bin {tones.lo2_bin} of {leakage.SPAN:.6g} s")

    path = folder / "leakage.txt"
    print(f"reading {path}")
    record = read_record(path, leakage.SPAN, leakage.COLUMNS)

    isolation = leakage.lo2_isolation_db(record, tones)
    print(isolation.detail)
    print(f"lo2_isolation_db {isolation.kind}")
    print(f"lo2_isolation_db = {isolation.value:.6g}")
    print(f"offset_mv = {leakage.offset_mv(record):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RecordError, DeckError) as error:
        sys.exit(f"post_leakage: {error}")
