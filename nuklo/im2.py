"""IIP2 terms and their spread over mismatch."""

import math
import re
from pathlib import Path

import numpy as np

QUANTILE = 0.9
DRAWS = 400_000
DRAW_SEED = 1


class Im2Error(Exception):
    pass


# Second-order coefficient of a frozen phase

def second_order(volts, values, order=6):
    """Fit y = a0 + a1 v + a2 v^2 + ... about v = 0 and return (a0, a2)."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape:
        raise Im2Error("sweep and values differ in length")
    if volts.size <= order + 1:
        raise Im2Error(f"{volts.size} points cannot fit order {order}")
    if not np.all(np.isfinite(values)):
        raise Im2Error("the sweep holds a non-finite value")
    if not (volts.min() < 0 < volts.max()):
        raise Im2Error("the sweep does not span zero")
    coefficients = np.polynomial.polynomial.polyfit(volts, values, order)
    return coefficients[0], coefficients[2]


def phase_mean(values):
    """Mean over equally spaced frozen LO phases."""
    values = np.asarray(values)
    if values.ndim != 1 or values.size < 2:
        raise Im2Error(f"{values.size} phases are too few for a mean over the LO period")
    if not np.all(np.isfinite(values)):
        raise Im2Error("a phase holds a non-finite value")
    return values.mean()


# IM2 and IIP2

def im2_from_second_order(a2, gate_tone1, gate_tone2, beat):
    """IF phasor at f2 - f1 of y = a2 v^2 for the two gate tones, referred to the source beat."""
    if beat == 0:
        raise Im2Error("the source holds no two-tone beat")
    return a2 * gate_tone2 * np.conj(gate_tone1) * abs(beat) / beat


def iip2_dbm(input_dbm, fundamental, im2):
    """Input IP2 per tone from the IF fundamental and the IM2 phasor at one tone level."""
    if abs(im2) == 0 or fundamental <= 0:
        raise Im2Error("IIP2 needs a fundamental and an IM2 product above zero")
    return input_dbm + 20 * math.log10(fundamental / abs(im2))


# Spread over seeds

def covariance(terms):
    """Covariance of sum(c_i g_i) over independent unit normal g_i, in (real, imaginary)."""
    terms = np.asarray(terms, dtype=complex).ravel()
    real, imaginary = terms.real, terms.imag
    return np.array([[np.sum(real * real), np.sum(real * imaginary)],
                     [np.sum(real * imaginary), np.sum(imaginary * imaginary)]])


def magnitude_quantile(nominal, cov, quantile=QUANTILE, draws=DRAWS, seed=DRAW_SEED):
    """Magnitude that the given share of seeds of nominal + N(0, cov) stays under."""
    cov = np.asarray(cov, dtype=float)
    if cov.shape != (2, 2) or not np.all(np.isfinite(cov)) or abs(cov[0, 1] - cov[1, 0]) > 1e-12 * np.trace(cov):
        raise Im2Error("the phasor covariance is not a symmetric 2 by 2 matrix")
    eigenvalues, vectors = np.linalg.eigh(cov)
    if eigenvalues.min() < -1e-12 * max(eigenvalues.max(), 1e-300):
        raise Im2Error("the phasor covariance is not positive semi-definite")
    root = vectors * np.sqrt(np.clip(eigenvalues, 0, None))
    samples = np.random.default_rng(seed).standard_normal((draws, 2)) @ root.T
    magnitude = np.hypot(nominal.real + samples[:, 0], nominal.imag + samples[:, 1])
    return float(np.quantile(magnitude, quantile))


def normal_cdf(x):
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def offset_quantile(nominal, sigma, quantile=QUANTILE):
    """Magnitude that the given share of seeds of a normal offset stays under."""
    if sigma < 0 or not math.isfinite(sigma) or not math.isfinite(nominal):
        raise Im2Error("the offset spread needs a finite nominal and sigma")
    if sigma == 0:
        return abs(nominal)
    inside = lambda x: normal_cdf((x - nominal) / sigma) - normal_cdf((-x - nominal) / sigma)
    low, high = 0.0, abs(nominal) + 10 * sigma
    for _ in range(200):
        middle = (low + high) / 2
        if inside(middle) < quantile:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def shares(variances):
    """Each group's part of the total variance, and the dominant group."""
    total = sum(variances.values())
    if total <= 0:
        raise Im2Error("no group has a spread")
    parts = {name: value / total for name, value in variances.items()}
    return parts, max(parts, key=parts.get)


# Kit deviations

FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "floor": math.floor, "abs": abs,
             "exp": math.exp, "log": math.log, "pow": math.pow, "pwr": math.pow}
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")
NAME = re.compile(r"(?<![\w.])[a-z_]\w*")


def statements(text):
    """Statements of a SPICE file with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if joined:
                joined[-1] += " " + stripped[1:]
            continue
        joined.append(stripped)
    return joined


def assignments(statement):
    return [(name.lower(), value) for name, value in ASSIGNMENT.findall(statement)]


class Kit:
    """Parameters and subcircuits of the kit files that a sign-off header includes."""

    def __init__(self, header, follow=("continuous", "rescap")):
        self.params = {}
        self.subckts = {}
        self._read(Path(header), follow)

    def _read(self, path, follow):
        if not path.is_file():
            raise Im2Error(f"{path}: kit file not found")
        body = None
        for statement in statements(path.read_text(errors="replace")):
            word = statement.split()[0].lower()
            if word == ".include":
                target = Path(statement.split(None, 1)[1].strip().strip("\"'"))
                target = target if target.is_absolute() else path.parent / target
                if any(part in follow for part in target.resolve().parts):
                    self._read(target.resolve(), follow)
            elif word == ".subckt":
                name = statement.split()[1].lower()
                body = [statement]
                self.subckts[name] = body
            elif word == ".ends":
                body = None
            elif body is not None:
                body.append(statement)
            elif word == ".param":
                for name, value in assignments(statement[len(word):]):
                    self.params[name] = value

    def subckt(self, name):
        try:
            return self.subckts[name.lower()]
        except KeyError:
            raise Im2Error(f"the kit has no subcircuit {name}") from None


def to_python(expression):
    text = expression.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    return text.lower().replace("^", "**")


def evaluate(expression, scope, draw):
    """Value of a kit expression with every AGAUSS at draw standard deviations and GAUSS at zero."""
    names = {}

    def lookup(name, stack=()):
        if name in names:
            return names[name]
        if name not in scope:
            raise Im2Error(f"the kit expression needs {name}, which is not defined")
        if name in stack:
            raise Im2Error(f"{name} is defined through itself")
        names[name] = value(scope[name], stack + (name,))
        return names[name]

    def value(text, stack):
        code = to_python(text)
        for name in set(NAME.findall(code)) - set(FUNCTIONS) - {"agauss", "gauss"}:
            lookup(name, stack)
        try:
            return float(eval(code, {"__builtins__": {}},
                              {**FUNCTIONS, **names,
                               "agauss": lambda mean, spread, sigmas: mean + draw * spread / sigmas,
                               "gauss": lambda mean, spread, sigmas: mean}))
        except Exception as error:
            raise Im2Error(f"cannot evaluate the kit expression {text}: {error}") from None

    return value(expression, ())


def drawn(expression, scope):
    """Whether an expression depends on a mismatch draw, directly or through the scope."""
    seen = set()
    pending = [expression]
    while pending:
        code = to_python(pending.pop())
        if "agauss" in code and "mc_mm_switch" in code:
            return True
        for name in set(NAME.findall(code)):
            if name in scope and name not in seen:
                seen.add(name)
                pending.append(scope[name])
    return False


def block_scope(kit, body, instance):
    """Global parameters, the subcircuit's own defaults and .params, and the instance's values."""
    scope = dict(kit.params)
    scope.update({"mc_mm_switch": "1", "mismatch_factor": "1", "mult": "1"})
    for statement in body:
        word = statement.split()[0].lower()
        if word == ".subckt":
            scope.update(assignments(statement.split(None, 1)[1]))
        elif word == ".param":
            scope.update(assignments(statement[len(word):]))
    scope.update({name.lower(): str(value) for name, value in instance.items()})
    return scope


def resolve(kit, cell, instance):
    """Follow a fixed-width wrapper (x0 ... base w=1.41) to its base cell."""
    body = kit.subckt(cell)
    elements = [statement for statement in body[1:] if not statement.startswith(".")]
    if len(elements) == 1 and elements[0].lower().startswith("x"):
        scope = block_scope(kit, body, instance)
        words = elements[0].split()
        base = next(word for word in words[1:] if "=" not in word and word.lower() in kit.subckts)
        inner = {name: evaluate(value, scope, 0) for name, value in assignments(elements[0])}
        return resolve(kit, base, inner)
    return cell.lower(), instance


def mos_sigma(kit, cell, instance):
    """Standard deviation of every drawn instance parameter of a MOS, in its own unit."""
    cell, instance = resolve(kit, cell, instance)
    body = kit.subckt(cell)
    scope = block_scope(kit, body, instance)
    sigmas = {}
    for statement in body[1:]:
        if not statement.lower().startswith("m"):
            continue
        for name, value in assignments(statement):
            if drawn(value, scope):
                sigmas[name] = evaluate(value, scope, 1) - evaluate(value, scope, 0)
    if not sigmas:
        raise Im2Error(f"{cell} draws no mismatch parameter on its device line")
    return sigmas


def resistor_sigma(kit, cell, instance):
    """Nominal value and standard deviation in ohms of every drawn element of a poly resistor."""
    cell, instance = resolve(kit, cell, instance)
    body = kit.subckt(cell)
    scope = block_scope(kit, body, instance)
    models = {}
    for statement in body[1:]:
        words = statement.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[2].lower() == "r":
            models[words[1].lower()] = dict(assignments(" ".join(words[3:])))
    elements = {}
    for statement in body[1:]:
        words = statement.split()
        if not words[0].lower().startswith("r") or len(words) < 4 or words[3].lower() not in models:
            continue
        values = dict(assignments(statement))
        sheet = models[words[3].lower()].get("rsh")
        if sheet is None or "w" not in values or "l" not in values:
            raise Im2Error(f"{cell}: element {words[0]} has no rsh, w or l")
        ohms = [evaluate(sheet, scope, draw) * evaluate(values["l"], scope, 0) / evaluate(values["w"], scope, 0)
                for draw in (0, 1)]
        elements[words[0].lower()] = (ohms[0], ohms[1] - ohms[0], drawn(sheet, scope))
    drawn_elements = {name: (nominal, sigma) for name, (nominal, sigma, is_drawn) in elements.items() if is_drawn}
    if not drawn_elements:
        raise Im2Error(f"{cell} draws no mismatch on a resistor element")
    return drawn_elements
