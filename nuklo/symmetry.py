"""Symmetry table of the drawn mixer block."""

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "nuklo_mixer.spice"
PLACEMENT = ROOT / "build" / "layout" / "nuklo_mixer_placement.json"

PAIRS = [("SP", "SN"), ("OUTP", "OUTN"),
         ("xmain_midp", "xmain_midn"), ("xcomp_midp", "xcomp_midn"),
         ("xmain_gbp", "xmain_gbn"), ("xmain_gtp", "xmain_gtn"),
         ("xcomp_gbp", "xcomp_gbn"), ("xcomp_gtp", "xcomp_gtn"),
         ("xgm_gp", "xgm_gn"), ("xgm_tailp", "xgm_tailn"), ("xload_bsp", "xload_bsn"), ("RFP", "RFN")]

# LO nets in phase order (IP, QP, IN, QN), and the gate nets that each drives through its coupling capacitor
PHASES = ("LOIP", "LOQP", "LOIN", "LOQN")
GATES = {"LOIP": ("xmain_gtp", "xcomp_gbp"), "LOQP": ("xmain_gbp", "xcomp_gtp"),
         "LOIN": ("xmain_gtn", "xcomp_gbn"), "LOQN": ("xmain_gbn", "xcomp_gtn")}

# The second harmonics of LOIP and LOIN are in phase, and those of LOQP and LOQN in antiphase to them.
WEIGHT = {"LOIP": 1, "LOIN": 1, "LOQP": -1, "LOQN": -1}
VICTIMS = ("SP", "SN", "OUTP", "OUTN")

# Matched groups whose centroids should coincide, as device name prefixes in the placement
GROUPS = [("input pair", "xgm.xminp", "xgm.xminn"), ("tail halves", "xgm.xmtailp", "xgm.xmtailn"),
          ("bleed sources", "xload.xmbp", "xload.xmbn"), ("bleed resistors", "xload.xrbp", "xload.xrbn"),
          ("load resistors", "xload.xrlp", "xload.xrln")]

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)[fF]?$")
UNIT_KEYS = ("row", "device", "x0", "x1", "y0", "y1", "weight")


class SymmetryError(Exception):
    pass


def farads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


class Capacitance:
    """Capacitors of an extracted netlist, summed per pair of nets."""

    def __init__(self, text, source="netlist"):
        lines = []
        for number, line in enumerate(text.splitlines(), 1):
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            else:
                lines.append((number, line))
        if not any(line.lower().startswith(".subckt") for _, line in lines):
            raise SymmetryError(f"{source} holds no subcircuit")
        self.coupling = defaultdict(float)
        self.nets = set()
        for number, line in lines:
            words = line.split()
            if not words or words[0][0] in "*.":
                if words and words[0].lower() == ".subckt":
                    self.nets.update(words[2:])
                continue
            self.nets.update(word for word in words[1:] if "=" not in word)
            if words[0][0] not in "cC":
                continue
            if len(words) < 4:
                raise SymmetryError(f"{source}: capacitor line {number} has no value: '{line}'")
            try:
                value = farads(words[3])
            except ValueError:
                raise SymmetryError(f"{source}: capacitor line {number} has no plain value: '{line}'") from None
            if value < 0 or not math.isfinite(value):
                raise SymmetryError(f"{source}: capacitor line {number} is negative or not finite: '{line}'")
            if words[1] != words[2]:
                self.coupling[frozenset(words[1:3])] += value
        if not self.coupling:
            raise SymmetryError(f"{source} holds no capacitor")

    def between(self, a, b):
        return self.coupling.get(frozenset((a, b)), 0.0)

    def total(self, net):
        return sum(value for pair, value in self.coupling.items() if net in pair)

    def require(self, nets):
        missing = [net for net in nets if net not in self.nets]
        if missing:
            raise SymmetryError(f"netlist has no net {', '.join(missing)}")

    def phase(self, lo, net):
        """Coupling from one LO phase, its LO net and its gate nets together, onto a net."""
        return sum(self.between(source, net) for source in (lo, *GATES[lo]))

    def phase_to_phase(self, a, b):
        return sum(self.between(x, y) for x in (a, *GATES[a]) for y in (b, *GATES[b]))


def read_capacitance(path):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path} not found (run make layout first)")
    capacitance = Capacitance(path.read_text(errors="replace"), path.name)
    capacitance.require([net for pair in PAIRS for net in pair] + list(PHASES)
                        + [net for gates in GATES.values() for net in gates])
    return capacitance


def weighted(capacitance, net, gates=False):
    """2LO-weighted coupling of the four LO phases onto a net."""
    read = capacitance.phase if gates else capacitance.between
    return sum(WEIGHT[lo] * read(lo, net) for lo in PHASES)


def neighbours(lo):
    """The quadrature neighbours of an LO phase, before and after it in phase order, and its antiphase."""
    k = PHASES.index(lo)
    return PHASES[(k - 1) % 4], PHASES[(k + 1) % 4], PHASES[(k + 2) % 4]


def quadrature_imbalance(capacitance, gates=False):
    """Coupling to the next minus the previous quadrature neighbour, for each LO phase."""
    read = capacitance.phase_to_phase if gates else capacitance.between
    imbalance = {}
    for lo in PHASES:
        previous, following, _ = neighbours(lo)
        imbalance[lo] = read(lo, following) - read(lo, previous)
    return imbalance


def worst(values):
    """The entry of largest magnitude."""
    return max(values.items(), key=lambda item: abs(item[1]))


# Placement

def read_placement(path):
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path} not found (run make layout first)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SymmetryError(f"{path.name} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("rows"), list) or not isinstance(data.get("units"), list):
        raise SymmetryError(f"{path.name} has no rows and units")
    rows = {}
    for row in data["rows"]:
        try:
            rows[row["name"]] = {"centre": float(row["centre"]), "switch": bool(row["switch"])}
        except (KeyError, TypeError, ValueError):
            raise SymmetryError(f"{path.name}: row {row} lacks a name, centre or switch flag") from None
    units = []
    for unit in data["units"]:
        try:
            entry = {key: unit[key] for key in UNIT_KEYS}
            for key in ("x0", "x1", "y0", "y1", "weight"):
                entry[key] = float(entry[key])
        except (KeyError, TypeError, ValueError):
            raise SymmetryError(f"{path.name}: unit {unit} lacks one of {', '.join(UNIT_KEYS)}") from None
        if entry["row"] not in rows:
            raise SymmetryError(f"{path.name}: unit {entry['device']} lies in an unknown row {entry['row']}")
        if entry["x1"] <= entry["x0"] or entry["y1"] <= entry["y0"]:
            raise SymmetryError(f"{path.name}: unit {entry['device']} has no extent")
        units.append(entry)
    if not any(row["switch"] for row in rows.values()):
        raise SymmetryError(f"{path.name} places no switch row")
    return rows, units


def spacing(rows, units):
    """Each switch unit's distance to its left and right neighbours, in its row."""
    table = []
    for name, row in rows.items():
        if not row["switch"]:
            continue
        placed = sorted((unit for unit in units if unit["row"] == name), key=lambda unit: unit["x0"])
        for k, unit in enumerate(placed):
            if unit["device"] == "dummy":
                continue
            sides = []
            for other in (placed[k - 1] if k > 0 else None, placed[k + 1] if k + 1 < len(placed) else None):
                if other is None:
                    sides.append("row end")
                    continue
                low, high = sorted((unit, other), key=lambda this: this["x0"])
                if low["x1"] <= row["centre"] <= high["x0"]:
                    sides.append("centre gap")
                else:
                    sides.append(f"{high['x0'] - low['x1']:.2f} to {other['device'].split('.')[-1]}")
            table.append((name, unit["device"], unit["x0"], *sides))
    return table


def centroid(units):
    total = sum(unit["weight"] for unit in units)
    x = sum(unit["weight"] * (unit["x0"] + unit["x1"]) / 2 for unit in units) / total
    y = sum(unit["weight"] * (unit["y0"] + unit["y1"]) / 2 for unit in units) / total
    return x, y


def centroids(units):
    table = []
    for name, p_prefix, n_prefix in GROUPS:
        p = [unit for unit in units if unit["device"].startswith(p_prefix)]
        n = [unit for unit in units if unit["device"].startswith(n_prefix)]
        if not p or not n:
            continue
        (px, py), (nx, ny) = centroid(p), centroid(n)
        table.append((name, len(p), len(n), px, py, nx, ny, math.hypot(px - nx, py - ny)))
    return table


# Report

def fF(value):
    return value * 1e15


def report(capacitance, rows, units):
    out = []

    def table(head, body):
        out.append("| " + " | ".join(head) + " |")
        out.append("|" + "---|" * len(head))
        out.extend("| " + " | ".join(line) + " |" for line in body)
        out.append("")

    out.append("Total capacitance of each pair (fF)\n")
    body = []
    for p, n in PAIRS:
        a, b = fF(capacitance.total(p)), fF(capacitance.total(n))
        share = 100 * (a - b) / ((a + b) / 2) if a + b else 0.0
        body.append((f"{p} / {n}", f"{a:.2f}", f"{b:.2f}", f"{a - b:+.2f}", f"{share:+.2f}"))
    table(("pair", "P", "N", "P - N", "P - N (%)"), body)

    for gates in (False, True):
        title = "LO nets and their gate nets" if gates else "LO nets alone"
        out.append(f"Coupling onto SP, SN, OUTP and OUTN, {title} (fF)\n")
        read = capacitance.phase if gates else capacitance.between
        body = [(lo, *(f"{fF(read(lo, net)):.3f}" for net in VICTIMS)) for lo in PHASES]
        sums = [fF(weighted(capacitance, net, gates)) for net in VICTIMS]
        body.append(("2LO-weighted", *(f"{value:+.3f}" for value in sums)))
        table(("from", *VICTIMS), body)
        out.append(f"2LO-weighted, P - N: SP - SN {sums[0] - sums[1]:+.3f} fF, "
                   f"OUTP - OUTN {sums[2] - sums[3]:+.3f} fF\n")

    for gates in (False, True):
        title = "LO nets and their gate nets" if gates else "LO nets alone"
        out.append(f"Coupling between the LO phases, {title} (fF)\n")
        read = capacitance.phase_to_phase if gates else capacitance.between
        imbalance = quadrature_imbalance(capacitance, gates)
        body = []
        for lo in PHASES:
            previous, following, opposite = neighbours(lo)
            body.append((lo, f"{fF(read(lo, previous)):.3f} ({previous})", f"{fF(read(lo, following)):.3f} ({following})",
                         f"{fF(imbalance[lo]):+.3f}", f"{fF(read(lo, opposite)):.3f} ({opposite})"))
        table(("phase", "to previous", "to next", "next - previous", "to antiphase"), body)
        name, value = worst(imbalance)
        out.append(f"Largest quadrature imbalance: {fF(value):+.3f} fF at {name}\n")

    out.append("Total load of each LO net (fF)\n")
    totals = {lo: fF(capacitance.total(lo)) for lo in PHASES}
    mean = sum(totals.values()) / 4
    table(("net", "total", "from mean (%)"), [(lo, f"{value:.2f}", f"{100 * (value / mean - 1):+.2f}")
                                             for lo, value in totals.items()])

    out.append("Neighbours of each switch unit (um, diffusion edge to diffusion edge)\n")
    table(("row", "unit", "x", "left", "right"),
          [(row, device, f"{x:.2f}", left, right) for row, device, x, left, right in spacing(rows, units)])

    groups = centroids(units)
    if groups:
        out.append("Centroids of the matched groups (um)\n")
        table(("group", "units P / N", "P centroid", "N centroid", "distance"),
              [(name, f"{np} / {nn}", f"{px:.2f}, {py:.2f}", f"{nx:.2f}, {ny:.2f}", f"{distance:.2f}")
               for name, np, nn, px, py, nx, ny, distance in groups])
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the symmetry table of the extracted mixer block.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--placement", default=str(PLACEMENT))
    args = parser.parse_args(argv)
    try:
        print(f"symmetry: reading {args.netlist}", file=sys.stderr)
        capacitance = read_capacitance(args.netlist)
        print(f"symmetry: reading {args.placement}", file=sys.stderr)
        rows, units = read_placement(args.placement)
        print(report(capacitance, rows, units))
    except SymmetryError as error:
        print(f"symmetry: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
