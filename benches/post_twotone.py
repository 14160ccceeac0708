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

    # Read the three levels
    levels = []
    for name in twotone.RECORDS:
        print(f"reading {folder / name}")
        levels.append(twotone.Level(read_record(folder / name, twotone.SPAN, twotone.COLUMNS)))
    print("tones at " + ", ".join(f"{level.input_dbm:.2f}" for level in levels)
          + " dBm available per tone")

    # Print each figure that is established
    failures = []
    measures = (("iip3_dbm", lambda: twotone.iip3_dbm(levels[0], levels[1])),
                ("iip2_dbm", lambda: twotone.iip2_dbm_stepped(levels)))
    for name, measure in measures:
        try:
            figure = measure()
        except NotEstablished as reason:
            failures.append(f"{name} not established: {reason}")
            continue
        print(f"{name} {figure.kind} ({figure.detail})")
        print(f"{name} = {figure.value:.6g}")

    # A figure that is not established is left out, so every row that judges it
    # reads it as not measured. IIP3 at a corner stays valid without IIP2.
    if failures:
        message = "post_twotone: " + "; ".join(failures)
        if len(failures) == len(measures):
            sys.exit(message)
        print(message, file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"post_twotone: {error}")
