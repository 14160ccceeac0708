#!/usr/bin/env python3
"""Two-tone bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import twotone
from nuklo.record import RecordError, read_record, run_folder
from nuklo.spectrum import NotEstablished


def main():
    folder = run_folder(sys.argv)

    # Read both levels
    levels = []
    for name in ("twotone_hi.txt", "twotone_lo.txt"):
        print(f"reading {folder / name}")
        levels.append(twotone.Level(read_record(folder / name, twotone.SPAN, twotone.COLUMNS)))
    upper, lower = levels
    print(f"tones {upper.input_dbm:.2f} and {lower.input_dbm:.2f} dBm available per tone")

    # Print each figure that is established
    failures = []
    for name, measure in (("iip3_dbm", twotone.iip3_dbm), ("iip2_dbm", twotone.iip2_dbm)):
        try:
            figure = measure(upper, lower)
        except NotEstablished as reason:
            failures.append(f"{name} not established: {reason}")
            continue
        print(f"{name} {figure.kind} ({figure.detail})")
        print(f"{name} = {figure.value:.6g}")

    if failures:
        sys.exit("post_twotone: " + "; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"post_twotone: {error}")
