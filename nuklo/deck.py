"""Deck parameter reader."""

import ast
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


# Values and expressions

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(text):
    """A SPICE number with its scale letter (0.3f, 2.5k, 1meg); the unit after it is ignored."""
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise DeckError(f"{text} is not a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def evaluate(text, values):
    """Value of a number, a parameter name or a {...} expression of + - * / over them."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    else:
        try:
            return spice_number(text)
        except DeckError:
            pass
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise DeckError(f"{text} is not an expression") from None
    return _evaluate_node(tree.body, {name.lower(): value for name, value in values.items()}, text)


def _evaluate_node(node, values, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id.lower() not in values:
            raise DeckError(f"{text}: {node.id} has no value")
        return values[node.id.lower()]
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _evaluate_node(node.operand, values, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
        left = _evaluate_node(node.left, values, text)
        right = _evaluate_node(node.right, values, text)
        if isinstance(node.op, ast.Add):
            return left + right
        if isinstance(node.op, ast.Sub):
            return left - right
        if isinstance(node.op, ast.Mult):
            return left * right
        if right == 0:
            raise DeckError(f"{text}: division by zero")
        return left / right
    raise DeckError(f"{text}: only numbers, names and + - * / are read")


# Subcircuits and instances

def subckt(path, name):
    """Ports, parameter defaults and statements of one subcircuit in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: file not found")
    inside = None
    for statement in statements(" \n" + path.read_text(errors="replace")):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            head = ASSIGNMENT.sub("", statement).split()[2:]
            defaults = {key.lower(): value for key, value in ASSIGNMENT.findall(statement)}
            inside = (head, defaults, [])
        elif keyword == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside[2].append(statement)
    raise DeckError(f"{path}: no complete subcircuit {name}")


def instance(path, name):
    """Nets and parameters of one top-level instance line of a deck."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: file not found")
    depth = 0
    found = None
    for statement in statements(path.read_text(errors="replace")):
        keyword = statement.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword == name.lower():
            if found is not None:
                raise DeckError(f"{path}: instance {name} appears more than once")
            nets = ASSIGNMENT.sub("", statement).split()[1:]
            found = (nets, {key.lower(): value for key, value in ASSIGNMENT.findall(statement)})
    if found is None:
        raise DeckError(f"{path}: no instance {name}")
    return found


def deck_values(path, names, overrides=None):
    """Plain .param values of a deck for the names that an expression uses, with overrides."""
    overrides = {key.lower(): value for key, value in (overrides or {}).items()}
    unknown = [name for name in overrides if name not in {other.lower() for other in names}]
    if unknown:
        raise DeckError(f"{path}: the deck's expressions do not use {', '.join(unknown)}")
    values = read_params(path, [name for name in names if name.lower() not in overrides]) if names else {}
    values = {key.lower(): value for key, value in values.items()}
    values.update(overrides)
    return values
