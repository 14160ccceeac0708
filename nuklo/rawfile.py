"""ngspice ASCII raw file reader."""

from pathlib import Path

import numpy as np

from nuklo.record import RecordError


def read_raw(path):
    """Return {plot name: {vector: array}} for every plot in an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RecordError(f"{path}: file is empty")

    plots = {}
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise RecordError(f"{path}: line {index + 1} is outside a plot: {lines[index]}")
            index += 1
            continue
        index, name, vectors = _read_plot(path, lines, index)
        plots[name] = vectors
    if not plots:
        raise RecordError(f"{path}: no plot found")
    return plots


def _read_plot(path, lines, index):
    header = {}

    # Read the header up to the variable list
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        name = header["Plotname"]
        complex_values = "complex" in header["Flags"]
    except (KeyError, ValueError):
        raise RecordError(f"{path}: plot header is incomplete near line {index}") from None

    # Read the variable names
    names = []
    for offset in range(count):
        fields = lines[index + 1 + offset].split() if index + 1 + offset < len(lines) else []
        if len(fields) < 2 or fields[0] != str(offset):
            raise RecordError(f"{path}: variable {offset} is missing or garbled")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise RecordError(f"{path}: no values after the variable list")
    index += 1

    # Read the values, one point of count lines at a time
    values = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        while index < len(lines) and not lines[index].strip():
            index += 1
        for variable in range(count):
            if index >= len(lines):
                raise RecordError(f"{path}: plot {name} ends at point {point} of {points}")
            fields = lines[index].split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RecordError(f"{path}: line {index + 1} does not start point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RecordError(f"{path}: line {index + 1} is garbled: {lines[index]}")
                text = fields[0]
            values[point, variable] = _number(path, index, text, complex_values)
            index += 1
    return index, name, {vector: values[:, column] for column, vector in enumerate(names)}


def _number(path, index, text, complex_values):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RecordError(f"{path}: line {index + 1} is not a number: {text}") from None
