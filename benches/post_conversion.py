#!/usr/bin/env python3
"""Conversion bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import conversion
from nuklo.record import RecordError, read_record, run_folder


def main():
    path = run_folder(sys.argv) / "conversion.txt"
    print(f"reading {path}")
    record = read_record(path, conversion.SPAN, conversion.COLUMNS)
    print(f"gain_db = {conversion.gain_db(record):.6g}")
    print(f"idd_ma = {conversion.idd_ma(record):.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"post_conversion: {error}")
