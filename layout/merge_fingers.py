#!/usr/bin/env python3
"""Merge extracted transistor fingers."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_\w+) (.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def spice_value(text, name):
    """A SPICE number with its scale suffix; Magic writes large junction perimeters as 1.23k."""
    match = VALUE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"{name}: '{text}' is no number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(text):
    merged = OrderedDict()
    lines = []
    for line in text.splitlines():
        match = MOS.match(line)
        if not match:
            lines.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = {key: spice_value(value, name) for key, value in PARAMETER.findall(rest)}
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in values:
                raise MergeError(f"{name}: no {key} in '{line}'")
        fingers = values.get("nf", 1.0)

        # Fingers alternate their orientation, so order drain and source by name
        if source < drain:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (drain, gate, source, body, model, values["l"])
        if key not in merged:
            merged[key] = {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            lines.append(key)
        total = merged[key]
        total["w"] += values["w"]
        total["nf"] += fingers
        for side in ("ad", "as", "pd", "ps"):
            total[side] += values[side]

    # Write one instance for each set of parallel fingers
    number = {key: k for k, key in enumerate(merged)}
    out = []
    for line in lines:
        if isinstance(line, tuple):
            drain, gate, source, body, model, length = line
            total = merged[line]
            out.append(f"XM{number[line]} {drain} {gate} {source} {body} {model} w={total['w']:.6g} "
                       f"l={length:.6g} nf={round(total['nf'])} ad={total['ad']:.6g} "
                       f"as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")
        else:
            out.append(line)
    return "\n".join(out) + "\n", len(merged)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} not found (run signoff extract first)")
    text = source.read_text()
    if ".subckt" not in text:
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    try:
        merged, count = merge(text)
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")
    before = sum(1 for line in text.splitlines() if MOS.match(line))
    temporary = target.with_suffix(".tmp")
    temporary.write_text("* merged from " + source.name + " by layout/merge_fingers.py\n" + merged)
    temporary.rename(target)
    print(f"merge_fingers: {before} fingers into {count} transistors, wrote {target}")


if __name__ == "__main__":
    main()
