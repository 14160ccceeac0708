"""Waveform record reader."""

import os
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


def run_folder(arguments):
    if len(arguments) > 1:
        return Path(arguments[1])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise RecordError("no run folder given and SIGNOFF_DIR is not set")


def parse_table(path, rows):
    try:
        return np.array(rows, dtype=float)
    except ValueError:
        pass

    # Find the offending line for the message
    for number, row in enumerate(rows, start=2):
        try:
            [float(field) for field in row]
        except ValueError:
            raise RecordError(f"{path}: line {number} is not numeric: {' '.join(row)}") from None
    raise RecordError(f"{path}: table is not numeric")


def read_columns(path, columns):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")

    # Split header and table
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{path}: file is empty")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise RecordError(f"{path}: first column is {header[0]}, not time")
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: missing column {', '.join(missing)} (has {', '.join(header)})")
    rows = lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}: line {number} has {len(row)} fields, header has {len(header)}")

    # Check values
    table = parse_table(path, rows)
    if len(table) < 3:
        raise RecordError(f"{path}: too few rows ({len(table)})")
    bad = np.flatnonzero(~np.all(np.isfinite(table), axis=1))
    if bad.size:
        raise RecordError(f"{path}: line {bad[0] + 2} holds a non-finite value")

    # Check the time step
    time = table[:, 0]
    step = (time[-1] - time[0]) / (len(time) - 1)
    # wrdata prints time to 9 significant digits by default, so allow its rounding
    tolerance = 1e-3 * step + 2e-8 * np.max(np.abs(time))
    if step <= 0 or np.max(np.abs(np.diff(time) - step)) > tolerance:
        raise RecordError(f"{path}: time step is not uniform (run linearize before wrdata)")
    return {name: table[:, header.index(name)] for name in ("time", *columns)}, step


def read_record(path, span, columns):
    path = Path(path)
    record, step = read_columns(path, columns)
    rows = len(record["time"])

    # Cut exactly one span
    samples = round(span / step)
    if abs(samples * step - span) > 1e-2 * step:
        raise RecordError(f"{path}: step {step:.6g} s does not divide the span {span:.6g} s")
    if rows < samples:
        raise RecordError(f"{path}: too few rows ({rows}) for {samples} samples of {span:.6g} s")
    if rows > samples + 1:
        raise RecordError(f"{path}: {rows} rows is longer than the span of {samples} samples")
    return {name: values[:samples] for name, values in record.items()}
