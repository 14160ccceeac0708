"""Figures in a logic testbench log."""

import re


class LogError(Exception):
    pass


def read_count(text, name, source="log"):
    pattern = re.compile(rf"^{re.escape(name)} = (\d+)$")
    candidates = [line.strip() for line in text.splitlines()
                  if re.match(rf"^\s*{re.escape(name)}\s*[=:]", line)]
    if not candidates:
        raise LogError(f"{source}: no {name} figure")
    if len(candidates) > 1:
        raise LogError(f"{source}: {len(candidates)} lines give {name}")
    match = pattern.match(candidates[0])
    if not match:
        raise LogError(f"{source}: unparsed line: {candidates[0]}")
    return int(match.group(1))


def is_figure_line(line):
    return re.match(r"^\s*\w+ = ", line) is not None
