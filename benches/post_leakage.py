#!/usr/bin/env python3
"""Leakage bench post-processing."""

import sys
from pathlib import Path

# Put the project root on the path, because the script runs as a plain file
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nuklo import leakage
from nuklo.record import RecordError, read_record, run_folder


def main():
    path = run_folder(sys.argv) / "leakage.txt"
    print(f"reading {path}")
    record = read_record(path, leakage.SPAN, leakage.COLUMNS)

    isolation = leakage.lo2_isolation_db(record)
    print(isolation.detail)
    print(f"lo2_isolation_db {isolation.kind}")
    print(f"lo2_isolation_db = {isolation.value:.6g}")
    print(f"offset_mv = {leakage.offset_mv(record):.6g}")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"post_leakage: {error}")
