"""Deck parameter reader."""

import re
from pathlib import Path

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


class DeckError(ValueError):
    pass


def statements(text):
    # Drop the title line, join continuations and strip comments
    joined = []
    for line in text.splitlines()[1:]:
        line = line.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def read_params(path, names):
    """Plain numeric values of the named top-level .param lines of a deck."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: file not found")
    wanted = {name.lower() for name in names}
    found = {}
    depth = 0
    control = False

    for statement in statements(path.read_text(errors="replace")):
        word = statement.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1

        # A frequency changed inside .control would not match the record's bins
        elif control and word == "alterparam":
            for name, _ in ASSIGNMENT.findall(statement):
                if name.lower() in wanted:
                    raise DeckError(f"{path}: alterparam changes {name.lower()}")

        elif word == ".param" and depth == 0 and not control:
            for name, value in ASSIGNMENT.findall(statement[len(word):]):
                name = name.lower()
                if name not in wanted:
                    continue
                if name in found:
                    raise DeckError(f"{path}: .param {name} is set more than once")
                if not NUMBER.fullmatch(value):
                    raise DeckError(f"{path}: .param {name} = {value} is not a plain number")
                found[name] = float(value)

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise DeckError(f"{path}: no .param {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def check_commutation(path, lo, lo2):
    # The cores commutate at twice a polyphase LO or at a divided LO's input frequency
    if not any(abs(lo2 - factor * lo) <= 1e-9 * lo2 for factor in (1, 2)):
        raise DeckError(f"{path}: f_lo2 = {lo2:.6g} Hz is neither f_lo nor 2 f_lo ({lo:.6g} Hz)")
