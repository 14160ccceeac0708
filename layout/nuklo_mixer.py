# NUKLO mixer layout

import json
import os
import shutil
import subprocess
import sys
from itertools import product
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    sys.exit("nuklo_mixer: error: this Python has no klayout module; run it with $PYTHON_EXE")

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
TARGET = BUILD / "nuklo_mixer.gds"
PLACEMENT = BUILD / "nuklo_mixer_placement.json"
SCHEMATIC = [ROOT / "ip" / f"{name}.spice" for name in ("nuklo_mixer", "nuklo_gm", "nuklo_core", "nuklo_load")]


def fail(message):
    print(f"nuklo_mixer: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_circuits(paths):
    circuits, name = {}, None
    for path in paths:
        if not path.is_file():
            fail(f"schematic {path} is missing")
        lines = []
        for line in path.read_text().splitlines():
            line = line.split("$")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                circuits[name] = {"ports": words[2:], "devices": {}}
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words if "=" in word)
                device = {"nodes": plain[:-1], "model": plain[-1]}
                for key in ("w", "l", "nf"):
                    if key in params:
                        device[key] = float(params[key])
                circuits[name]["devices"][words[0].lower()] = device
    return circuits


# Device table, parsed from the schematic
DEVICES = read_circuits(SCHEMATIC)

# Layout choices
SD = 0.33            # source/drain stripe between gates
GATE_END = 0.45      # gate bar overhang beyond the diffusion
RING_GAP = 0.4       # device box to tap ring
RING = 0.41          # tap ring width
TRACK = 0.5          # met3 track width
CORE_TRACK = 0.3     # met3 track width for the cores' gate, mid and output nets
PITCH = 1.0          # met3 track pitch
PAIR_SPACE = 2.0     # between the two tracks of a differential pair
SUPPLY_SPACE = 4.0   # between the SP and SN tracks
COLLECTOR_SPACE = 5.0
COLLECTOR_TRACK = 0.3
STUB = 0.3           # met2 stub width
DRAIN_STRAP = 0.32   # met2 strap across a unit's drains, via1 plus end enclosure
DRAIN_PAD = 0.3      # half height of a drain stripe's met1
TWIST = 0.8          # half length of a pair's crossover
TRUNK = 0.3          # met4 trunk width
UNIT_GAP = 0.6       # between transistor units in a row
ROW_GAP = 0.5        # between rows of one transistor
CENTRE_GAP = 0.6     # between the two mirrored halves of a quad, as between any two units
SPLIT = 4            # units per matched transistor outside the quads
TAIL_ROWS = 3
X_INNER = 5.9        # axis to the inner units of the transconductor rows
X_SUPPLY = 1.8       # SP and SN trunks
X_OUTPUT = 3.7       # OUTP and OUTN trunks
X_CORE = 4.6         # axis to the cores' rings
CAP_GAP = 3.0        # between LO capacitors, room for a wall at 1.34 um from each plate
CAP_RING = 0.5       # capacitor or resistor to its tap ring
HALF_QUAD = ["dummy", 4, 3, 2, 1, "dummy"]        # switch units from a quad's centre outwards
CAP_ORDER = ["xcbp", "xcbn", "xctn", "xctp"]     # LO caps of one core, outer to inner
LO_ORDER = ["shield", "LOIN", "LOIP", "shield", "LOQP", "LOQN", "shield"]  # met5, nearest the capacitors first
LO_PITCH = 4.8       # between met5 lines
LO_WIDTH = 1.6
LO_SPUR = 0.8        # met4 drop from an LO line to its capacitor
LO_GAP = 1.5         # capacitor ladder to the lowest shield line
WALL = 0.3           # metal width of a capacitor wall

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
          "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44)}
CUT = {1: 0.15, 2: 0.2, 3: 0.2, 4: 0.8}
PAD_BELOW = {2: 0.32, 3: 0.5, 4: 0.5, 5: 1.6}
PAD_ABOVE = {1: 0.32, 2: 0.37, 3: 0.5, 4: 1.2}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.stubs = []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        def spread(low, high):
            count = max(1, int((high - low - size) / (size + space) + 1e-6) + 1)
            start = snap(low + (high - low - count * size - (count - 1) * space) / 2)
            return [start + i * (size + space) for i in range(count)]
        for x in spread(x0, x1):
            for y in spread(y0, y1):
                self.box(layer, x, y, x + size, y + size)
        return spread(y0, y1)

    def pad(self, metal, x, y, size):
        x, y = snap(x), snap(y)
        if metal == 5:
            # Keep met5 landings as flat as a line, so that they keep line spacing.
            self.box("met5", x - 1.3, y - 0.8, x + 1.3, y + 0.8)
            return
        self.box(f"met{metal}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        x, y = snap(x), snap(y)
        for level in range(lower, upper):
            half = CUT[level] / 2
            self.box(f"via{level}", x - half, y - half, x + half, y + half)
        for metal in range(lower, upper + 1):
            above = PAD_ABOVE.get(metal, 0) if metal < upper else 0
            below = PAD_BELOW.get(metal, 0) if metal > lower else 0
            self.pad(metal, x, y, max(above, below))

    def hwire(self, metal, x0, x1, y, width):
        x0, x1 = sorted((x0, x1))
        self.box(f"met{metal}", x0, y - width / 2, x1, y + width / 2)

    def vwire(self, metal, x, y0, y1, width):
        y0, y1 = sorted((y0, y1))
        self.box(f"met{metal}", x - width / 2, y0, x + width / 2, y1)

    @staticmethod
    def outline(x, y_from, y_to):
        low, high = sorted((y_from, y_to))
        return [(x - STUB / 2, low - 0.19, x + STUB / 2, high + 0.19),
                (x - 0.185, y_from - 0.185, x + 0.185, y_from + 0.185),
                (x - 0.185, y_to - 0.185, x + 0.185, y_to + 0.185)]

    def free(self, x, y_from, y_to, net):
        mine = self.outline(snap(x), y_from, y_to)
        for ox, other, rects in self.stubs:
            if ox == snap(x) and other == net:
                continue
            for a in mine:
                for b in rects:
                    if a[0] < b[2] + 0.14 and b[0] < a[2] + 0.14 and a[1] < b[3] + 0.14 and b[1] < a[3] + 0.14:
                        return False
        return True

    def reserve(self, x0, y0, x1, y1):
        """Keep stubs out of an area of met2."""
        self.stubs.append((None, None, [(x0, y0, x1, y1)]))

    def stub(self, x, y_from, y_to, net, via1=True):
        x = snap(x)
        low, high = sorted((y_from, y_to))
        self.stubs.append((x, net, self.outline(x, y_from, y_to)))
        self.vwire(2, x, low - 0.19, high + 0.19, STUB)
        if via1:
            self.via(x, y_from, 1, 2)
        self.via(x, y_to, 2, 3)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(68 + metal - 1, 5)).insert(db.DText(text, snap(x), snap(y)))

    def tie(self, x0, y0, x1, y1, kind="p", metal=True):
        """A tap strip with li, and met1 unless asked otherwise, on it."""
        implant = "psdm" if kind == "p" else "nsdm"
        self.box("tap", x0, y0, x1, y1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("li", x0, y0, x1, y1)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        if metal:
            self.box("met1", x0, y0, x1, y1)
            self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)

    def ring(self, x0, y0, x1, y1, kind):
        implant = "psdm" if kind == "p" else "nsdm"
        for layer, grow in (("tap", 0), ("li", 0), ("met1", 0), (implant, 0.125)):
            ox0, oy0, ox1, oy1 = x0 - RING - grow, y0 - RING - grow, x1 + RING + grow, y1 + RING + grow
            ix0, iy0, ix1, iy1 = x0 + grow, y0 + grow, x1 - grow, y1 - grow
            for box in ((ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)):
                self.box(layer, *box)
        for y in (y0 - RING / 2, y1 + RING / 2):
            self.cuts("licon", x0 - RING + 0.12, y - 0.085, x1 + RING - 0.12, y + 0.085, 0.17, 0.17)
            self.cuts("mcon", x0 - RING + 0.12, y - 0.085, x1 + RING - 0.12, y + 0.085, 0.17, 0.19)
        for x in (x0 - RING / 2, x1 + RING / 2):
            self.cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.17)
            self.cuts("mcon", x - 0.085, y0 + 0.1, x + 0.085, y1 - 0.1, 0.17, 0.19)

    def ring_around(self, box, gap, kind="p"):
        """A tap ring at a gap around a DBox; returns the ring's outer box."""
        x0, y0, x1, y1 = box.left - gap, box.bottom - gap, box.right + gap, box.top + gap
        self.ring(x0, y0, x1, y1, kind)
        return db.DBox(x0 - RING, y0 - RING, x1 + RING, y1 + RING)


# Transistor units

class Unit:
    """A multi-finger transistor: sources on a met1 strap below, gates on a met1 bar above, drains on met2.

    A dummy takes every stripe to the met1 strap and ties its gate bar to the strap at both ends.
    """

    def __init__(self, layout, kind, nf, finger, length, dummy=False):
        name = f"nuklo_{kind}fet_{nf}x{finger:g}_{length:g}{'_dummy' if dummy else ''}".replace(".", "p")
        self.kind, self.nf, self.finger, self.length, self.dummy = kind, nf, finger, length, dummy
        self.width = nf * length + (nf + 1) * SD
        self.box = (-GATE_END, -0.5, self.width + GATE_END, finger + 0.495)
        stripes = [SD / 2 + k * (length + SD) for k in range(nf + 1)]
        self.source_x, self.drain_x = stripes[0::2], stripes[1::2]
        self.gate_x = [-GATE_END + 0.2, self.width + GATE_END - 0.2]
        self.gate_y, self.source_y = finger + 0.335, -0.35
        self.cell = layout.create_cell(name)
        sheet = Sheet(layout, self.cell)

        # draw diffusion and gates
        sheet.box("diff", 0, 0, self.width, finger)
        sheet.box("nsdm" if kind == "n" else "psdm", -0.125, -0.125, self.width + 0.125, finger + 0.125)
        bar = finger + 0.2
        for i in range(nf):
            x = SD + i * (length + SD)
            sheet.box("poly", x, -0.13, x + length, bar + 0.27)
        sheet.box("poly", -GATE_END, bar, self.width + GATE_END, bar + 0.27)

        # contact the gate bar
        sheet.cuts("licon", -GATE_END + 0.08, bar + 0.05, self.width + GATE_END - 0.08, bar + 0.22, 0.17, 0.17)
        sheet.box("npc", -GATE_END - 0.02, bar - 0.05, self.width + GATE_END + 0.02, bar + 0.32)
        sheet.box("li", -GATE_END, bar + 0.05, self.width + GATE_END, bar + 0.22)
        sheet.cuts("mcon", -GATE_END + 0.06, bar + 0.05, self.width + GATE_END - 0.06, bar + 0.22, 0.17, 0.19)
        sheet.box("met1", -GATE_END, finger + 0.175, self.width + GATE_END, finger + 0.495)

        # contact the source and drain stripes
        self.drain_y = snap(finger / 2)
        for k, x in enumerate(stripes):
            rows = sheet.cuts("licon", x - 0.085, 0.06, x + 0.085, finger - 0.06, 0.17, 0.17)
            sheet.box("li", x - 0.085, rows[0] - 0.08, x + 0.085, rows[-1] + 0.25)

            # Take each source stripe to met1 at its strap end only, and each drain stripe at its middle only,
            # so that no met1 runs alongside the opposite terminal's stripes. The li left carrying the current
            # adds about 2 ohm to an input device's source.
            if k % 2 == 0 or dummy:
                tops = sheet.cuts("mcon", x - 0.085, rows[0], x + 0.085, rows[0] + 2 * 0.17 + 0.19, 0.17, 0.19)
                sheet.box("met1", x - 0.13, -0.5, x + 0.13, tops[-1] + 0.23)
                continue
            sheet.cuts("mcon", x - 0.085, self.drain_y - DRAIN_PAD, x + 0.085, self.drain_y + DRAIN_PAD, 0.17, 0.19)
            sheet.box("met1", x - 0.13, self.drain_y - DRAIN_PAD - 0.06, x + 0.13, self.drain_y + DRAIN_PAD + 0.06)
            sheet.box("via1", x - 0.075, self.drain_y - 0.075, x + 0.075, self.drain_y + 0.075)
        if dummy:
            sheet.box("met1", -GATE_END, -0.5, self.width + GATE_END, -0.2)
            for x in (-GATE_END, self.width + GATE_END - 0.26):
                sheet.box("met1", x, -0.5, x + 0.26, finger + 0.495)
            return
        sheet.box("met1", self.source_x[0] - 0.13, -0.5, self.source_x[-1] + 0.13, -0.2)
        sheet.hwire(2, self.drain_x[0] - 0.13, self.drain_x[-1] + 0.13, self.drain_y, DRAIN_STRAP)


UNITS = {}


class Plan:
    """Positions of the matched units, for the symmetry table."""

    def __init__(self):
        self.rows, self.units = {}, []

    def row(self, name, centre, switch=False):
        self.rows[name] = {"name": name, "centre": round(centre, 3), "switch": switch}

    def add(self, row, device, x0, x1, y0, y1, weight):
        self.units.append({"row": row, "device": device, "x0": round(x0, 3), "x1": round(x1, 3),
                           "y0": round(y0, 3), "y1": round(y1, 3), "weight": round(weight, 4)})

    def transistor(self, row, device, placed):
        self.add(row, device, *placed.diffusion(), placed.unit.nf * placed.unit.finger)

    def passive(self, row, device, placed, weight):
        box = placed.bbox
        self.add(row, device, box.left, box.right, box.bottom, box.top, weight)

    def write(self, path):
        text = json.dumps({"cell": "nuklo_mixer", "rows": list(self.rows.values()), "units": self.units}, indent=1)
        path.write_text(text + "\n")


PLAN = Plan()


def matched(devices, *names):
    """The size shared by devices that are drawn as mirror images of each other."""
    if len({tuple(devices[name].get(key) for key in ("w", "l", "nf")) for name in names}) > 1:
        fail(f"{' and '.join(names)} differ in size, yet are drawn as mirror images")
    return devices[names[0]]


def unit(layout, kind, device, split=1, dummy=False):
    """The unit cell for one of `split` equal parts of a schematic transistor."""
    nf = int(device["nf"])
    if nf % split:
        fail(f"{nf} fingers of a {device['w']:g} um transistor do not split into {split} equal parts")
    key = (kind, nf // split, round(device["w"] / nf, 3), device["l"], dummy)
    if key not in UNITS:
        UNITS[key] = Unit(layout, *key)
    return UNITS[key]


def interleave(count, least=0.0):
    """Sides of `count` equal units outwards from the axis on the left ("P" or "N"), and the first unit's
    centre in pitches from the axis, such that both centroids lie on the axis.

    The right side mirrors the left with P and N swapped. With an even count the centroids coincide at any
    spacing; with an odd count the first centre must lie at a set distance, at least `least` pitches.
    """
    best = None
    for signs in product((1, -1), repeat=count):
        total, moment = sum(signs), sum(sign * k for k, sign in enumerate(signs))
        if total == 0:
            if moment:
                continue
            first = least
        else:
            first = -moment / total
            if first < least - 1e-9:
                continue
        runs = sum(1 for k in range(count - 1) if signs[k] == signs[k + 1])
        score = (runs, first, signs)
        if best is None or score < best:
            best = score
    if best is None:
        fail(f"no interleaving of {count} units puts both centroids on the axis")
    _, first, signs = best
    return ["N" if sign > 0 else "P" for sign in signs], first


class Placed:
    """A unit placed so that its box has its lower left corner at x, y, mirrored left to right and/or upside down."""

    def __init__(self, sheet, unit, x, y, flip_x=False, flip_y=False, nets=None, name=None):
        self.unit, self.flip_x, self.flip_y, self.nets, self.name = unit, flip_x, flip_y, nets or {}, name
        bx0, by0, bx1, by1 = unit.box
        x, y = snap(x), snap(y)
        self.x0, self.y0 = x, y
        self.x1, self.y1 = x + bx1 - bx0, y + by1 - by0
        dx = x + bx1 if flip_x else x - bx0
        dy = y + by1 if flip_y else y - by0
        angle, mirror = {(False, False): (0, False), (True, False): (180, True),
                         (False, True): (0, True), (True, True): (180, False)}[(flip_x, flip_y)]
        trans = db.DCplxTrans(1, angle, mirror, snap(dx), snap(dy))
        sheet.cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))

    def px(self, x):
        bx0, _, bx1, _ = self.unit.box
        return self.x0 + (bx1 - x if self.flip_x else x - bx0)

    def py(self, y):
        _, by0, _, by1 = self.unit.box
        return self.y0 + (by1 - y if self.flip_y else y - by0)

    def diffusion(self):
        xs = sorted((self.px(0), self.px(self.unit.width)))
        ys = sorted((self.py(0), self.py(self.unit.finger)))
        return xs + ys

    def terminal(self, which):
        unit = self.unit
        xs = {"g": unit.gate_x, "s": unit.source_x, "d": unit.drain_x}[which]
        y = {"g": unit.gate_y, "s": unit.source_y, "d": unit.drain_y}[which]
        return sorted(snap(self.px(x)) for x in xs), snap(self.py(y))


def hook(sheet, which, count, *ends):
    """Stub up to `count` stripes of a terminal to the net's track, spread evenly and clear of other stubs.

    Each end is (placed unit, track, net); a second end is the first one's mirror image across the axis,
    and takes the mirrored stripes, so that both sides are wired alike.
    """
    placed = ends[0][0]
    xs, y = placed.terminal(which)
    count = len(xs) if count is None else max(1, min(count, len(xs)))
    hand = -1 if placed.flip_x else 1
    done = []
    for j in range(count):
        target = placed.x0 + (j + 0.5) * (placed.x1 - placed.x0) / count
        for x in sorted(xs, key=lambda x: (round(abs(x - target), 3), hand * x)):
            spots = [(x if k == 0 else snap(-x), pair, net) for k, (_, pair, net) in enumerate(ends)]
            if x not in done and all(sheet.free(at, y, pair.y(net, at), net) for at, pair, net in spots):
                for at, pair, net in spots:
                    sheet.stub(at, y, pair.connect(net, at), net, via1=which != "d")
                done.append(x)
                break
    if not done:
        fail(f"no stripe of a {which} terminal reaches {ends[0][2]} clear of other stubs")
    return done


# Differential tracks

class Pair:
    """Two met3 tracks that swap places at each twist, so each net sees the same crossings."""

    def __init__(self, left_low, left_high, y_low, y_high, twists=(), metals=(2, 4), width=TRACK):
        self.nets, self.y_low, self.y_high, self.twists = (left_low, left_high), y_low, y_high, sorted(twists)
        self.metals, self.width = metals, width
        self.reach = {net: [] for net in self.nets}

    def y(self, net, x):
        swaps = sum(1 for twist in self.twists if x > twist)
        low_here = self.nets[swaps % 2]
        return self.y_low if net == low_here else self.y_high

    def connect(self, net, x):
        x = snap(x)
        self.reach[net].append(x)
        return self.y(net, x)

    def reserve(self, sheet):
        for xc in self.twists:
            sheet.reserve(xc - TWIST - 0.35, self.y_low - 0.35, xc + TWIST + 0.35, self.y_high + 0.35)

    def draw(self, sheet):
        xs = [x for net in self.nets for x in self.reach[net]]
        if not xs:
            return
        if not self.twists:
            for net in self.nets:
                if self.reach[net]:
                    sheet.hwire(3, min(self.reach[net]) - 0.25, max(self.reach[net]) + 0.25, self.y(net, 0),
                                self.width)
            return

        # match the track lengths
        left, right = min(xs + [self.twists[0] - TWIST]) - 0.25, max(xs + [self.twists[-1] + TWIST]) + 0.25
        edges = [left] + [x for twist in self.twists for x in (twist - TWIST, twist + TWIST)] + [right]
        for start, end in zip(edges[0::2], edges[1::2]):
            for net in self.nets:
                sheet.hwire(3, start, end, self.y(net, (start + end) / 2), self.width)
        for xc in self.twists:
            ends = (xc - TWIST, xc + TWIST)
            for net, metal in zip(self.nets, self.metals):
                start, finish = self.y(net, xc - 0.01), self.y(net, xc + 0.01)
                sheet.hwire(metal, ends[0], xc + 0.15, start, 0.3)
                sheet.vwire(metal, xc, start, finish, 0.3)
                sheet.hwire(metal, xc - 0.15, ends[1], finish, 0.3)
                sheet.via(ends[0], start, *((2, 3) if metal == 2 else (3, 4)))
                sheet.via(ends[1], finish, *((2, 3) if metal == 2 else (3, 4)))

    def label(self, sheet, net):
        xs = self.reach[net]
        x = min(xs) if xs else self.twists[0]
        sheet.label(3, net, x, self.y(net, x))


# Kit devices from Magic

def kit_devices(layout, wanted):
    """Draw each passive with the kit's Magic generator and read it back: {name: cell}."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        fail(f"Magic start-up file {rcfile} is missing")
    if not shutil.which("magic"):
        fail("magic is not on PATH")
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    script = ["crashbackups stop"]
    for name, (device, params) in wanted.items():
        words = " ".join(f"{key} {value}" for key, value in params.items())
        script += [f"load {name}", "box 0 0 0 0", f"magic::gencell sky130::{device} {name}_0 {words}",
                   f"gds write {folder / name}.gds"]
    tcl = folder / "devices.tcl"
    tcl.write_text("if {[catch {\n" + "\n".join(script) + "\n} problem]} { puts \"FAILED: $problem\" } "
                   "else { puts DEVICES-DONE }\nquit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "devices.log").write_text(run.stdout + run.stderr)
    if "DEVICES-DONE" not in run.stdout:
        fail(f"Magic could not draw the devices; see {folder / 'devices.log'}")
    cells = {}
    for name in wanted:
        layout.read(str(folder / f"{name}.gds"))
        cells[name] = layout.cell(name)
        if cells[name] is None:
            fail(f"Magic wrote no cell {name}")
    return cells


def shapes_of(cell, layer):
    """Boxes of a layer in a cell and below it, in um."""
    layout = cell.layout()
    found = []
    iterator = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not iterator.at_end():
        found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    return found


class Passive:
    """A kit cell placed with its centre at x, y, turned by angle and mirrored left to right if asked."""

    def __init__(self, sheet, cell, x, y, angle=0, flip_x=False):
        centre = cell.dbbox().center()
        base = db.DCplxTrans(1, 0, False, -snap(centre.x), -snap(centre.y))
        turn = db.DCplxTrans(1, angle + (180 if flip_x else 0), flip_x, snap(x), snap(y))
        self.trans = turn * base
        sheet.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.bbox = cell.dbbox().transformed(self.trans)

    def boxes(self, layer):
        return [box.transformed(self.trans) for box in shapes_of(self.cell, layer)]


def resistor_pads(placed):
    """The two met1 end pads of a resistor, lower (or left) one first."""
    pads = sorted(placed.boxes("met1"), key=lambda box: (box.center().y, box.center().x))
    return pads[0], pads[-1]


def kit_cell(device):
    """Name and Magic recipe of the kit cell that draws a schematic passive."""
    if "cap_mim_m3_1" in device["model"]:
        name = f"nuklo_mim_{device['w']:g}x{device['l']:g}"
        return name.replace(".", "p"), ("sky130_fd_pr__cap_mim_m3_1", {"w": device["w"], "l": device["l"]})
    if "res_high_po" in device["model"]:
        width = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}.get(device["w"])
        if width is None:
            fail(f"res_high_po has no width class of {device['w']} um")
        name = f"nuklo_res_{width}_{device['l']:g}".replace(".", "p")

        # Draw the resistors without guard rings; the tap rings around them and the n-well ring tie their bodies.
        return name, (f"sky130_fd_pr__res_high_po_{width}", {"w": device["w"], "l": device["l"], "guard": 0})
    fail(f"no kit cell draws {device['model']}")


def union(boxes):
    box = db.DBox()
    for this in boxes:
        box += this
    return box



def lo_lines(sheet, y_first, drops, reach):
    """Run each LO line on met5 between its own drops only, in the order of LO_ORDER, and the VSS shields
    across the whole row. Returns the heights of the shields and of the lines.

    Each line has one shield and its antiphase line as neighbours, so the four lines see the same
    surroundings, and no quadrature pair lies side by side.
    """
    heights = {k: y_first + k * LO_PITCH for k in range(len(LO_ORDER))}
    shields = [heights[k] for k, name in enumerate(LO_ORDER) if name == "shield"]
    lines = {name: heights[k] for k, name in enumerate(LO_ORDER) if name != "shield"}
    for net, y in lines.items():
        if not drops.get(net):
            fail(f"no capacitor hangs on {net}")
        sheet.hwire(5, min(drops[net]) - 1.3, max(drops[net]) + 1.3, y, LO_WIDTH)
        sheet.label(5, net, min(drops[net]), y)
    for y in shields:
        sheet.hwire(5, -reach, reach, y, LO_WIDTH)
    return shields, lines


def main():
    for name in ("nuklo_mixer", "nuklo_gm", "nuklo_core", "nuklo_load"):
        if name not in DEVICES:
            fail(f"the schematic defines no subcircuit {name}")
    gm = DEVICES["nuklo_gm"]["devices"]
    core = DEVICES["nuklo_core"]["devices"]
    load = DEVICES["nuklo_load"]["devices"]
    mixer = DEVICES["nuklo_mixer"]["devices"]

    def ports(instance):
        device = mixer[instance]
        return dict(zip(DEVICES[device["model"]]["ports"], device["nodes"]))

    main_ports, comp_ports = ports("xmain"), ports("xcomp")
    bleed = {label: [name for name, device in load.items() if device["nodes"][1] == node and "res" in device["model"]]
             for label, node in (("P", "BSP"), ("N", "BSN"))}
    dummies = {prefix: [name for name, device in core.items()
                        if name.startswith(prefix) and "fet" in device["model"] and set(device["nodes"]) == {"VSS"}]
               for prefix in ("xmdb", "xmdt")}
    for prefix, names in dummies.items():
        if len(names) != 2 * HALF_QUAD.count("dummy"):
            fail(f"the core has {len(names)} {prefix} dummies, and each quad row takes {2 * HALF_QUAD.count('dummy')}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nuklo_mixer")
    sheet = Sheet(layout, top)

    # draw the passives in Magic
    print("nuklo_mixer: drawing passives with the kit's Magic generators")
    passives = [gm[name] for name in gm if gm[name]["model"] != "sky130_fd_pr__nfet_01v8"]
    passives += [core[name] for name in core if "nfet" not in core[name]["model"]]
    passives += [load[name] for name in load if "pfet" not in load[name]["model"]]
    kit = kit_devices(layout, dict(kit_cell(device) for device in passives))

    def passive(device, x, y, angle=0, flip_x=False):
        return Passive(sheet, kit[kit_cell(device)[0]], x, y, angle, flip_x)

    def mirrored_row(this, y0, labels, names, x_inner, flip_y=False):
        """Units outwards from the axis, the left side labelled as given and the right side swapped."""
        width = this.box[2] - this.box[0]
        row = []
        for k, label in enumerate(labels):
            edge = x_inner + k * (width + UNIT_GAP)
            other = "N" if label == "P" else "P"
            left = Placed(sheet, this, -edge - width, y0, flip_y=flip_y, name=names[label])
            right = Placed(sheet, this, edge, y0, flip_x=True, flip_y=flip_y, name=names[other])
            row.append((left, right))
        return row

    def nets(devices, placed):
        return dict(zip("dgs", devices[placed.name]["nodes"]))

    def ring_of(units, kind="p"):
        x0, x1 = min(u.x0 for u in units) - RING_GAP, max(u.x1 for u in units) + RING_GAP
        y0, y1 = min(u.y0 for u in units) - RING_GAP, max(u.y1 for u in units) + RING_GAP
        sheet.ring(x0, y0, x1, y1, kind)
        return db.DBox(x0 - RING, y0 - RING, x1 + RING, y1 + RING)

    print("nuklo_mixer: placing the transconductor")

    # place the input capacitors
    caps = [("xcinp1", -1, True), ("xcinp2", -1, False), ("xcinn2", 1, False), ("xcinn1", 1, True)]
    width = kit[kit_cell(gm["xcinp1"])[0]].dbbox().width()
    height = kit[kit_cell(gm["xcinp1"])[0]].dbbox().height()
    y_vcm = 0.25
    y_cap = y_vcm + 0.25 + 1.5 + height / 2
    placed = {}
    for name, side, outer in caps:
        x = side * (1.5 + width / 2 + (width + 1.0 if outer else 0))
        placed[name] = passive(gm[name], x, y_cap, flip_x=(side < 0) == outer)
    for inner, outer in (("xcinp2", "xcinp1"), ("xcinn2", "xcinn1")):
        a, b = sorted((placed[inner], placed[outer]), key=lambda cap: cap.bbox.left)
        sheet.box("met3", a.bbox.right, a.bbox.bottom, b.bbox.left, a.bbox.top)
        plate_a = max(a.boxes("met4"), key=lambda box: box.width())
        plate_b = max(b.boxes("met4"), key=lambda box: box.width())
        sheet.box("met4", plate_a.right, plate_a.bottom, plate_b.left, plate_a.top)
    for name, net in (("xcinp1", "RFP"), ("xcinn1", "RFN")):
        plate = max(placed[name].boxes("met4"), key=lambda box: box.width())
        sheet.label(4, net, plate.center().x, plate.center().y)
    strips = {name: min(placed[name].boxes("met4"), key=lambda box: box.width()) for name in ("xcinp1", "xcinn1")}

    # place the gate bias resistors
    gate_bias = {}
    for name, cap, side in (("xrgp", "xcinp1", -1), ("xrgn", "xcinn1", 1)):
        cell = kit[kit_cell(gm[name])[0]]
        x = (placed[cap].bbox.left if side < 0 else placed[cap].bbox.right) + side * (1.5 + cell.dbbox().width() / 2)
        gate_bias[name] = passive(gm[name], x, y_cap)

    # ring each side's capacitors with their gate bias resistor
    input_rings = []
    for names in (("xcinp1", "xcinp2", "xrgp"), ("xcinn1", "xcinn2", "xrgn")):
        box = union([placed.get(name, gate_bias.get(name)).bbox for name in names])
        input_rings.append(sheet.ring_around(box, CAP_RING))
    y = max(ring.top for ring in input_rings)

    # draw the tail halves in rows, interleaved about the axis
    y_vss = y + 0.6 + 0.25
    rail = Pair("VSS", "", y_vss, y_vss)
    tail = matched(gm, "xmtailp", "xmtailn")
    tail_unit = unit(layout, "n", tail, SPLIT * TAIL_ROWS)
    box_width = tail_unit.box[2] - tail_unit.box[0]
    box_height = tail_unit.box[3] - tail_unit.box[1]
    labels, _ = interleave(SPLIT)
    y0 = y_vss + 0.25 + 0.6 + RING + RING_GAP
    rows = [mirrored_row(tail_unit, y0 + r * (box_height + ROW_GAP), labels,
                         {"P": "xmtailp", "N": "xmtailn"}, X_INNER) for r in range(TAIL_ROWS)]
    for r, row in enumerate(rows):
        PLAN.row(f"tail row {r + 1}", 0.0)
        for pair in row:
            for this in pair:
                PLAN.transistor(f"tail row {r + 1}", f"xgm.{this.name}", this)
    y_ntail = rows[-1][0][0].y1 + RING_GAP + RING + 0.85
    ntail = Pair("NTAIL", "", y_ntail, y_ntail)
    tail_pair = Pair("TAILP", "TAILN", y_ntail + PITCH, y_ntail + PITCH + PAIR_SPACE, twists=[0.0])
    tail_pair.reserve(sheet)
    tail_rings = [ring_of([row[k][side] for row in rows for k in range(SPLIT)]) for side in (0, 1)]

    # wire the tail units, each with its mirror twin
    for k in range(SPLIT):
        first, last = rows[0][k], rows[-1][k]
        hook(sheet, "s", round(box_width / 3), (first[0], rail, "VSS"), (first[1], rail, "VSS"))
        drains = hook(sheet, "d", 2, *((this, tail_pair, nets(gm, this)["d"]) for this in last))
        hook(sheet, "g", None, (last[0], ntail, "NTAIL"), (last[1], ntail, "NTAIL"))

        # Join the rows drain to drain and gate to gate.
        for lower, upper in zip(rows, rows[1:]):
            for side in (0, 1):
                below, above = lower[k][side], upper[k][side]
                for x in drains:
                    x = x if side == 0 else -x
                    sheet.vwire(2, x, below.terminal("d")[1], above.terminal("d")[1], STUB)
                for x in below.terminal("g")[0]:
                    sheet.via(x, below.terminal("g")[1], 1, 2)
                    sheet.vwire(2, x, below.terminal("g")[1], above.terminal("g")[1], STUB)

    # tie every row's sources to the rings
    for row in rows:
        for side, ring in zip((0, 1), tail_rings):
            y_s = row[0][side].y0
            sheet.box("met1", ring.left + RING, y_s, ring.right - RING, y_s + 0.3)
    for ring in tail_rings:
        for x in (ring.left + RING / 2, ring.right - RING / 2):
            sheet.stub(x, ring.bottom + RING / 2, rail.connect("VSS", x), "VSS")
    for ring in input_rings:
        for x in (ring.left + RING / 2, ring.right - RING / 2):
            sheet.stub(x, ring.top - RING / 2, rail.connect("VSS", x), "VSS")

    # place the degeneration resistors on the axis, in a ring of their own tied to the tail rings
    names = [name for name, device in gm.items() if set(device["nodes"][:2]) == {"TAILP", "TAILN"}]
    pitch = kit[kit_cell(gm[names[0]])[0]].dbbox().width() + 1.0
    y_degeneration = (tail_pair.y_low + tail_pair.y_high) / 2
    degeneration = [passive(gm[name], 0, y_degeneration + (k - (len(names) - 1) / 2) * pitch, angle=90)
                    for k, name in enumerate(names)]
    ring = sheet.ring_around(union([resistor.bbox for resistor in degeneration]), CAP_RING)
    sheet.box("met1", tail_rings[0].right - RING, ring.bottom, tail_rings[1].left + RING, ring.bottom + RING)
    for side, net in ((-1, "TAILP"), (1, "TAILN")):
        pads = [max(resistor.boxes("met1"), key=lambda box: side * box.center().x) for resistor in degeneration]
        sheet.box("met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)
        x = pads[0].center().x
        sheet.via(x, tail_pair.connect(net, x), 1, 3)
    y_rings = ring.top

    # draw the input pair, interleaved about the axis
    pair_unit = unit(layout, "n", matched(gm, "xminp", "xminn"), SPLIT)
    box_width = pair_unit.box[2] - pair_unit.box[0]
    box_height = pair_unit.box[3] - pair_unit.box[1]
    y0 = max(tail_pair.y_high + 0.25 + 0.6 + RING + RING_GAP, y_rings + 0.6 + RING_GAP)
    inputs = mirrored_row(pair_unit, y0, labels, {"P": "xminp", "N": "xminn"}, X_INNER)
    PLAN.row("input pair", 0.0)
    for pair in inputs:
        for this in pair:
            PLAN.transistor("input pair", f"xgm.{this.name}", this)
    pair_rings = [ring_of([pair[side] for pair in inputs]) for side in (0, 1)]
    y_gp = pair_rings[0].top + 0.85
    gates = Pair("GP", "GN", y_gp, y_gp + PAIR_SPACE, twists=[0.0])
    y_vbb = gates.y_high + PITCH
    y_vbt = y_vbb + PITCH
    gates.reserve(sheet)

    # the supply pair twists at each core's centre, so that both cores see it alike
    quad_units = {prefix: {number: unit(layout, "n", core[f"{prefix}{number}"], 2) for number in (1, 2, 3, 4)}
                  for prefix in ("xmb", "xmt")}
    dummy_units = {prefix: unit(layout, "n", core[dummies[code][0]], 1, dummy=True)
                   for prefix, code in (("xmb", "xmdb"), ("xmt", "xmdt"))}

    def unit_width(this):
        return this.box[2] - this.box[0]

    def half_width(prefix):
        widths = [unit_width(dummy_units[prefix] if entry == "dummy" else quad_units[prefix][entry])
                  for entry in HALF_QUAD]
        return CENTRE_GAP / 2 + sum(widths) + (len(widths) - 1) * UNIT_GAP

    half = max(half_width(prefix) for prefix in quad_units)
    core_centre = X_CORE + RING + RING_GAP + half
    core_edge = X_CORE + 2 * (RING + RING_GAP + half)
    supply = Pair("SP", "SN", y_vbt + 2 * PITCH, y_vbt + 2 * PITCH + SUPPLY_SPACE, twists=[-core_centre, core_centre])
    supply.reserve(sheet)

    for k, (left, right) in enumerate(inputs):
        hook(sheet, "s", 2, *((this, tail_pair, nets(gm, this)["s"]) for this in (left, right)))
        hook(sheet, "g", 1, *((this, gates, nets(gm, this)["g"]) for this in (left, right)))
        hook(sheet, "d", 1, *((this, supply, nets(gm, this)["d"]) for this in (left, right)))
    for ring, below in zip(pair_rings, tail_rings):
        x = ring.left + RING / 2 if ring.left < 0 else ring.right - RING / 2
        sheet.vwire(1, x, ring.bottom, below.top, RING)

    # drop the gate lines
    for side, cap, resistor in ((-1, "xcinp1", "xrgp"), (1, "xcinn1", "xrgn")):
        strip = strips[cap]
        x = strip.center().x
        net = "GP" if side < 0 else "GN"
        y_to = gates.connect(net, x)
        sheet.vwire(4, x, strip.top - 0.5, y_to, 0.5)
        sheet.via(x, y_to, 3, 4)
        low, high = resistor_pads(gate_bias[resistor])
        sheet.via(high.center().x, high.center().y, 1, 4)
        sheet.hwire(4, high.center().x, x, high.center().y, 0.5)
        sheet.stub(low.center().x, low.center().y, y_vcm, "VCM")
    sheet.hwire(3, gate_bias["xrgp"].bbox.center().x - 0.25, gate_bias["xrgn"].bbox.center().x + 0.25, y_vcm, TRACK)
    sheet.label(3, "VCM", 0, y_vcm)

    # run a guard row between the input pair and the cores
    y_guard = supply.y_high + 0.25 + 0.6
    y_core = y_guard + RING + 0.7
    guard_ties = []

    print("nuklo_mixer: placing the switching cores")

    y_bottom = y_core + RING + RING_GAP

    def height_of(prefix):
        return max(this.box[3] - this.box[1] for this in [*quad_units[prefix].values(), dummy_units[prefix]])

    y_gb = y_bottom + height_of("xmb") + RING_GAP + RING + 0.85
    y_mid = y_gb + PAIR_SPACE + 2 * PITCH
    y_top = y_mid + PAIR_SPACE + 0.25 + 0.6 + RING + RING_GAP
    y_out = y_top + height_of("xmt") + RING_GAP + RING + 0.85
    y_gt = y_out + PAIR_SPACE + 2 * PITCH
    outputs = Pair("OUTN", "OUTP", y_out, y_out + PAIR_SPACE, twists=[-core_centre, core_centre], width=CORE_TRACK)
    outputs.reserve(sheet)

    # Place the GT capacitors astride the core's centre and the GB ones beyond its edge, each pair one pitch
    # apart, so that the two capacitors of every LO phase lie at the same summed distance from the axis.
    cap_cell = kit[kit_cell(core["xcbp"])[0]]
    cap_width, cap_height = cap_cell.dbbox().width(), cap_cell.dbbox().height()
    pitch = cap_width + CAP_GAP
    strip = cap_width / 2 - 0.26
    # Keep the inner GT drop 1.5 um off the core centre, where the GT pair crosses over.
    gt = max(X_CORE + cap_width / 2, core_centre - strip - pitch / 2) + 1.5
    gb = max(gt + 2 * pitch, core_edge + 1.5 - strip)
    distance = dict(zip(CAP_ORDER, (gb + pitch, gb, gt + pitch, gt)))

    # The GT pair runs out past the core to the GB drops and the bias resistors, under the GB capacitors.
    # Twist it once more half-way along that stretch, clear of the drops and resistor stubs, so that each
    # GT net lies next to the capacitor row for the same length.
    gb_drops = [distance[name] + strip for name in CAP_ORDER if core[name]["nodes"][1].startswith("GB")]
    resistor = kit[kit_cell(next(core[name] for name in core if core[name]["model"].endswith("res_high_po")))[0]]
    bias_span = (max(gb_drops) - 1.5 - resistor.dbbox().width() * 4.5 - 3.0 - 2.0, max(gb_drops) + 2.0)
    middle = (core_edge + max(gb_drops) + 0.6) / 2
    candidates = [middle + k * 0.5 * sign for k in range(200) for sign in (1, -1)]
    extension = next((x for x in candidates if all(abs(x - drop) >= 3.0 for drop in gb_drops)
                      and not bias_span[0] <= x <= bias_span[1] and x > core_edge + 2.0), None)
    if extension is None:
        fail("no room for the GT pair's second twist")

    # place the quads common-centroid, with dummies at the row ends and beside the centre gap
    cores = {}
    quad_rings = {}
    for side, instance, netmap in ((-1, "xmain", main_ports), (1, "xcomp", comp_ports)):
        centre = side * core_centre
        pairs = {}
        for name, nets_, y_low, twists in (("gb", ("GBN", "GBP"), y_gb, [core_centre]),
                                           ("mid", ("MIDN", "MIDP"), y_mid, [core_centre]),
                                           ("gt", ("GTN", "GTP"), y_gt, [core_centre, extension])):
            # Draw the compensation core's pairs as the mirror image of the main core's, net by net.
            metal = {nets_[0]: 4, nets_[1]: 2}
            order = nets_ if side < 0 else (nets_[len(twists) % 2], nets_[1 - len(twists) % 2])
            pairs[name] = Pair(*order, y_low, y_low + PAIR_SPACE, [side * x for x in twists],
                               tuple(metal[net] for net in order), CORE_TRACK)
        quads = {}
        for prefix, y0 in (("xmb", y_bottom), ("xmt", y_top)):
            units, edge = [], CENTRE_GAP / 2
            for entry in HALF_QUAD:
                if entry == "dummy":
                    this, name, terminals = dummy_units[prefix], "dummy", {}
                else:
                    this, name = quad_units[prefix][entry], f"{prefix}{entry}"
                    terminals = dict(zip("dgs", core[name]["nodes"]))
                for mirrored in (False, True):
                    x = centre + edge if mirrored else centre - edge - unit_width(this)
                    units.append(Placed(sheet, this, x, y0, flip_x=mirrored, nets=terminals, name=name))
                edge += unit_width(this) + UNIT_GAP
            quads[prefix] = sorted(units, key=lambda u: u.x0)
            quad_rings[(instance, prefix)] = ring_of(units)

            # tie the dummies to the ring
            for this in units:
                if this.name == "dummy":
                    sheet.box("met1", this.x0 + 0.1, this.y0 - RING_GAP, this.x1 - 0.1, this.y0 + 0.3)
            row = f"{instance} {'bottom' if prefix == 'xmb' else 'top'} quad"
            PLAN.row(row, centre, switch=True)
            for this in quads[prefix]:
                PLAN.transistor(row, "dummy" if this.name == "dummy" else f"{instance}.{this.name}", this)
        cores[instance] = {"pairs": pairs, "centre": centre, "quads": quads, "ports": netmap}

        # tie the quad rings together and to the guard row
        bottom, upper = quad_rings[(instance, "xmb")], quad_rings[(instance, "xmt")]
        for x in (max(bottom.left, upper.left) + RING / 2, min(bottom.right, upper.right) - RING / 2):
            sheet.vwire(1, x, bottom.top - RING, upper.bottom + RING, RING)
            sheet.vwire(1, x, y_guard, bottom.bottom + RING, RING)
            guard_ties.append(x)
    for ring in pair_rings:
        x = ring.left + RING / 2 if ring.left < 0 else ring.right - RING / 2
        sheet.vwire(1, x, ring.top - RING, y_guard + RING, RING)
        guard_ties.append(x)

    # wire the quads in mirrored twins
    def track(instance, net):
        if net in ("SP", "SN", "OUTP", "OUTN"):
            return (supply if net[0] == "S" else outputs), cores[instance]["ports"][net]
        for pair in cores[instance]["pairs"].values():
            if net in pair.nets:
                return pair, net
        fail(f"no track for {net}")

    for prefix in ("xmb", "xmt"):
        twins = {round(this.x1, 3): this for this in cores["xcomp"]["quads"][prefix]}
        for this in cores["xmain"]["quads"][prefix]:
            if this.name == "dummy":
                continue
            twin = twins[round(-this.x0, 3)]
            for which, count in (("d", round((this.x1 - this.x0) / 3)), ("g", None), ("s", 1)):
                hook(sheet, which, count, (this, *track("xmain", this.nets[which])),
                     (twin, *track("xcomp", twin.nets[which])))

    print("nuklo_mixer: wiring gate bias and LO")

    y_caps = y_gt + PAIR_SPACE + 0.25 + 1.5 + CAP_RING + RING + cap_height / 2
    lo_caps = {}
    for side, instance in ((-1, "xmain"), (1, "xcomp")):
        for name in CAP_ORDER:
            lo_caps[(instance, name)] = passive(core[name], side * distance[name], y_caps, flip_x=side < 0)

    # Enclose each capacitor in a tap ladder with a wall of met1 to met4 between neighbours, so that no plate
    # sees another. A met3 shield under the GB capacitors keeps the GT track beneath them, which is the same
    # net along that whole stretch, from coupling to the GB gates.
    y_low = y_caps - cap_height / 2 - CAP_RING
    y_high = y_caps + cap_height / 2 + CAP_RING
    y_shield = y_low - RING - 0.7
    walls = {}
    for side, instance in ((-1, "xmain"), (1, "xcomp")):
        edges = sorted(x for name in CAP_ORDER for x in (lo_caps[(instance, name)].bbox.left,
                                                        lo_caps[(instance, name)].bbox.right))
        xs = [edges[0] - CAP_GAP / 2] + [(a + b) / 2 for a, b in zip(edges[1:-1:2], edges[2::2])]
        xs.append(edges[-1] + CAP_GAP / 2)
        walls[instance] = xs
        sheet.tie(xs[0] - RING / 2, y_low - RING, xs[-1] + RING / 2, y_low)
        sheet.tie(xs[0] - RING / 2, y_high, xs[-1] + RING / 2, y_high + RING)
        gb_caps = [lo_caps[(instance, name)].bbox for name in CAP_ORDER if core[name]["nodes"][1].startswith("GB")]
        covered = [x for x in xs if min(box.left for box in gb_caps) - CAP_GAP <= x <= max(box.right for box in gb_caps)
                   + CAP_GAP]
        sheet.hwire(3, min(covered) - WALL / 2, max(covered) + WALL / 2, y_shield, 0.4)
        for x in xs:
            sheet.tie(x - RING / 2, y_low, x + RING / 2, y_high)
            for metal in (3, 4):
                sheet.vwire(metal, x, y_shield if metal == 3 and x in covered else y_low, y_high, WALL)
            for k in range(int((y_high - y_low) / 2.5) + 1):
                sheet.via(x, y_low + 0.3 + k * (y_high - y_low - 0.6) / int((y_high - y_low) / 2.5), 1, 4)
            if x in covered:
                sheet.via(x, y_shield, 1, 3)
                sheet.vwire(1, x, y_shield, y_low, RING)

        # tie the ladder to the top quads' ring at the wall inside the core
        inner = min(xs, key=lambda x: abs(x - side * core_centre))
        sheet.vwire(1, inner, quad_rings[(instance, "xmt")].top - RING, y_shield, RING)

    # drop and bias the gate nets
    bias = Pair("VBB", "", y_vbb, y_vbb), Pair("VBT", "", y_vbt, y_vbt)
    bias_rings = []
    for side, instance in ((-1, "xmain"), (1, "xcomp")):
        this = cores[instance]
        drops = {}
        for name in CAP_ORDER:
            gate = core[name]["nodes"][1]
            strip_box = min(lo_caps[(instance, name)].boxes("met4"), key=lambda box: box.width())
            pair = this["pairs"]["gb" if gate.startswith("GB") else "gt"]
            x = strip_box.center().x
            y_to = pair.connect(gate, x)
            sheet.vwire(4, x, y_to, strip_box.bottom + 0.5, 0.5)
            sheet.via(x, y_to, 3, 4)
            drops[gate] = x
        outer = max(drops.values(), key=lambda x: side * x)

        # Run both GT tracks out past the outer GB drop, so both GB drops cross them alike.
        for gate in this["pairs"]["gt"].nets:
            this["pairs"]["gt"].connect(gate, outer + side * 0.6)

        names = [name for name in core if core[name]["model"].endswith("res_high_po")]
        cell = kit[kit_cell(core[names[0]])[0]]
        offset = min(box.center().y for box in shapes_of(cell, "met1")) - cell.dbbox().center().y
        resistors = []
        for k, name in enumerate(names):
            x = outer - side * (1.5 + cell.dbbox().width() / 2 + k * (cell.dbbox().width() + 1.0))
            resistor = passive(core[name], x, (y_vbb + y_vbt) / 2 - offset)
            resistors.append(resistor)
            low, high = resistor_pads(resistor)
            gate, level = core[name]["nodes"][:2]
            line = bias[0] if level == "VBB" else bias[1]
            sheet.via(low.center().x, line.connect(level, low.center().x), 1, 3)
            pair = this["pairs"]["gb" if gate.startswith("GB") else "gt"]
            sheet.stub(high.center().x, high.center().y, pair.connect(gate, high.center().x), gate)
        bias_rings.append(sheet.ring_around(union([resistor.bbox for resistor in resistors]), CAP_RING))

    # draw the guard row from one bias resistor ring to the other
    left = min(bias_rings, key=lambda ring: ring.left)
    right = max(bias_rings, key=lambda ring: ring.left)
    # Leave met1 off the guard row, which every bottom-quad source stub crosses, so that SP and SN gain
    # less capacitance; li carries the tie to the rings at its ends.
    sheet.tie(left.right, y_guard, right.left, y_guard + RING, metal=False)
    for x in guard_ties + [left.right + 1.0, right.left - 1.0]:
        sheet.box("met1", x - RING / 2, y_guard, x + RING / 2, y_guard + RING)
        sheet.cuts("mcon", x - 0.085, y_guard + 0.12, x + 0.085, y_guard + RING - 0.12, 0.17, 0.19)
    if not (left.bottom < y_guard and y_guard + RING < left.top):
        fail("the guard row misses the bias resistors' rings")

    # run the axis trunks
    y_lo = y_high + RING + LO_GAP
    y_load = y_lo + (len(LO_ORDER) - 1) * LO_PITCH + LO_WIDTH / 2 + 1.2
    y_pbleed = y_load + RING + 0.85
    for side, net in ((-1, "SP"), (1, "SN")):
        x = side * X_SUPPLY
        sheet.via(x, supply.connect(net, x), 3, 4)
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        x = side * X_OUTPUT
        sheet.via(x, outputs.connect(net, x), 3, 4)

    # Run each LO line above the capacitor row between its own capacitors' drops, with shields between the
    # lines. Every drop reaches the top line, so that all phases see the same drops and the same crossings.
    drops = {net: [] for net in LO_ORDER if net != "shield"}
    for (instance, name), cap in lo_caps.items():
        net = cores[instance]["ports"][core[name]["nodes"][0]]
        if net not in drops:
            fail(f"{instance}.{name} hangs on {net}, which is no LO line")
        plate = max(cap.boxes("met4"), key=lambda box: box.width())
        drops[net].append((plate.center().x, plate.top))
    outer = max(abs(x) for xs in walls.values() for x in xs)
    shields, lines = lo_lines(sheet, y_lo, {net: [x for x, _ in spots] for net, spots in drops.items()},
                              outer + 1.3)
    for net, spots in drops.items():
        for x, plate_top in spots:
            sheet.vwire(4, x, plate_top - 0.5, max(lines.values()) + 0.6, LO_SPUR)
            sheet.via(x, lines[net], 4, 5)

    # tie the shields to the ladders at both ends
    for x in (-outer, outer):
        sheet.vwire(1, x, y_high, shields[-1], RING)
        for y in shields:
            sheet.via(x, y, 1, 5)

    print("nuklo_mixer: placing the loads and bleed sources")

    # draw the bleed sources upside down, interleaved about the axis
    bleed_unit = unit(layout, "p", matched(load, "xmbp", "xmbn"), SPLIT)
    box_width = bleed_unit.box[2] - bleed_unit.box[0]
    box_height = bleed_unit.box[3] - bleed_unit.box[1]
    x_bleed = X_OUTPUT + 1.5
    y_collector = y_pbleed + PITCH
    y0 = y_collector + COLLECTOR_SPACE + 0.85
    sources = mirrored_row(bleed_unit, y0, labels, {"P": "xmbp", "N": "xmbn"}, x_bleed, flip_y=True)
    PLAN.row("bleed sources", 0.0)
    for pair in sources:
        for this in pair:
            PLAN.transistor("bleed sources", f"xload.{this.name}", this)
    middle = x_bleed + (SPLIT * box_width + (SPLIT - 1) * UNIT_GAP) / 2
    collectors = Pair("SP", "SN", y_collector, y_collector + COLLECTOR_SPACE, twists=[-middle, middle],
                      width=COLLECTOR_TRACK)
    collectors.reserve(sheet)
    pbleed = Pair("PBLEED", "", y_pbleed, y_pbleed)
    y_bleed = y0 + box_height + 0.85
    degenerated = Pair("BSP", "BSN", y_bleed, y_bleed + PAIR_SPACE, twists=[0.0])
    degenerated.reserve(sheet)
    for side, net in ((-1, "SP"), (1, "SN")):
        x = side * X_SUPPLY
        y_to = collectors.connect(net, x)
        sheet.vwire(4, x, supply.y(net, x), y_to, TRUNK)
        sheet.via(x, y_to, 3, 4)
    # Place the bleed resistors in one row, interleaved so that both groups have their centroid on the axis.
    vdd_pads = []
    cell = kit[kit_cell(load[bleed["P"][0]])[0]]
    offset = min(box.bottom for box in shapes_of(cell, "met1")) - cell.dbbox().center().y
    spacing = 5.0
    load_cell = kit[kit_cell(load["xrlp"])[0]]
    least = (X_OUTPUT + load_cell.dbbox().width() / 2 + 1.0 + cell.dbbox().width() / 2) / spacing
    if len(bleed["P"]) != len(bleed["N"]):
        fail("the two bleed sides have different resistor counts")
    order, first = interleave(len(bleed["P"]), least)
    PLAN.row("bleed resistors", 0.0)
    taken = {"P": list(bleed["P"]), "N": list(bleed["N"])}
    y_resistor = y_bleed + PAIR_SPACE + 0.85 - offset
    for k, label in enumerate(order):
        other = "N" if label == "P" else "P"
        for side, this in ((-1, label), (1, other)):
            name = taken[this].pop(0)
            resistor = passive(load[name], side * (first + k) * spacing, y_resistor)
            PLAN.passive("bleed resistors", f"xload.{name}", resistor, load[name]["w"])
            low, high = resistor_pads(resistor)
            net = load[name]["nodes"][1]
            sheet.stub(low.center().x, low.center().y, degenerated.connect(net, low.center().x), net)
            vdd_pads.append(high)

    # wire the bleed sources clear of the resistors' stubs
    for left, right in sources:
        hook(sheet, "d", 1, *((this, collectors, nets(load, this)["d"]) for this in (left, right)))
        hook(sheet, "g", None, (left, pbleed, "PBLEED"), (right, pbleed, "PBLEED"))
        hook(sheet, "s", round(box_width / 2.5), *((this, degenerated, nets(load, this)["s"]) for this in (left, right)))

    # place the load resistors
    PLAN.row("load resistors", 0.0)
    for side, name in ((-1, "xrlp"), (1, "xrln")):
        offset = min(box.bottom for box in shapes_of(load_cell, "met1")) - load_cell.dbbox().center().y
        resistor = passive(load[name], side * X_OUTPUT, y_resistor - offset + min(
            box.bottom for box in shapes_of(cell, "met1")) - cell.dbbox().center().y)
        PLAN.passive("load resistors", f"xload.{name}", resistor, load[name]["w"])
        low, high = resistor_pads(resistor)
        x = side * X_OUTPUT
        sheet.via(x, low.center().y, 1, 4)
        sheet.vwire(4, x, outputs.y(load[name]["nodes"][1], x), low.center().y, TRUNK)
        vdd_pads.append(high)

    # tie the loads to VDD
    y_vdd = max(pad.top for pad in vdd_pads) + 0.85
    vdd = Pair("VDD", "", y_vdd, y_vdd)
    for pad in vdd_pads:
        sheet.stub(pad.center().x, pad.center().y, vdd.connect("VDD", pad.center().x), "VDD")
    x0 = min(sources[-1][0].x0, min(pad.left for pad in vdd_pads)) - 1.0
    x1 = max(sources[-1][1].x1, max(pad.right for pad in vdd_pads)) + 1.0
    y1 = y_vdd + 0.25 + 0.6
    sheet.ring(x0, y_load + RING, x1, y1, "n")
    sheet.box("nwell", x0 - RING - 0.18, y_load - 0.18, x1 + RING + 0.18, y1 + RING + 0.18)
    for x in (x0 - RING / 2, x1 + RING / 2):
        sheet.stub(x, y1 + RING / 2, vdd.connect("VDD", x), "VDD")

    # draw the tracks and labels
    tracks = [rail, ntail, tail_pair, gates, *bias, supply, outputs, pbleed, collectors, degenerated, vdd]
    for this in cores.values():
        tracks += this["pairs"].values()
    for pair in tracks:
        pair.draw(sheet)
    for pair, net in ((rail, "VSS"), (ntail, "NTAIL"), (bias[0], "VBB"), (bias[1], "VBT"), (supply, "SP"),
                      (supply, "SN"), (outputs, "OUTP"), (outputs, "OUTN"), (pbleed, "PBLEED"), (vdd, "VDD")):
        pair.label(sheet, net)

    # write through a temporary file
    BUILD.mkdir(parents=True, exist_ok=True)
    partial = BUILD / "nuklo_mixer.partial.gds"
    try:
        layout.write(str(partial))
        os.replace(partial, TARGET)
    finally:
        partial.unlink(missing_ok=True)
    PLAN.write(PLACEMENT)
    box = top.dbbox()
    print(f"nuklo_mixer: wrote {PLACEMENT.relative_to(ROOT)}")
    print(f"nuklo_mixer: wrote {TARGET.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
