# NUKLO mixer layout

import json
import os
import shutil
import subprocess
import sys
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
STUB = 0.3           # met2 stub width
DRAIN_STRAP = 0.32   # met2 strap across a unit's drains, via1 plus end enclosure
DRAIN_PAD = 0.3      # half height of a drain stripe's met1
TWIST = 0.8          # half length of a pair's crossover
TRUNK = 0.5          # met4 trunk width
UNIT_GAP = 0.6       # between switch halves
ROW_GAP = 0.5        # between rows of one transistor
MAX_ROW = 55.0       # widest transistor row
CENTRE_GAP = 3.0     # between the two mirrored halves of a quad
CAP_GAP = 1.5        # between LO capacitors
QUAD_ORDER = [1, 2, 3, 4, 4, 3, 2, 1]
CAP_ORDER = ["xcbp", "xcbn", "xctn", "xctp"]     # LO caps of one core, outer to inner
LO_ORDER = ["LOIN", "LOQN", "LOIP", "LOQP"]      # met5 lines, nearest the capacitors first, antiphases apart
LO_PITCH = 4.8       # between LO lines, three times met5 spacing
LO_SPUR = 0.8        # met4 drop from an LO line to its capacitor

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


# Transistor units

class Unit:
    """A multi-finger transistor: sources on a met1 strap below, gates on a met1 bar above, drains on met2."""

    def __init__(self, layout, kind, nf, finger, length):
        name = f"nuklo_{kind}fet_{nf}x{finger:g}_{length:g}".replace(".", "p")
        self.kind, self.nf, self.finger, self.length = kind, nf, finger, length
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
            if k % 2 == 0:
                tops = sheet.cuts("mcon", x - 0.085, rows[0], x + 0.085, rows[0] + 2 * 0.17 + 0.19, 0.17, 0.19)
                sheet.box("met1", x - 0.13, -0.5, x + 0.13, tops[-1] + 0.23)
                continue
            sheet.cuts("mcon", x - 0.085, self.drain_y - DRAIN_PAD, x + 0.085, self.drain_y + DRAIN_PAD, 0.17, 0.19)
            sheet.box("met1", x - 0.13, self.drain_y - DRAIN_PAD - 0.06, x + 0.13, self.drain_y + DRAIN_PAD + 0.06)
            sheet.box("via1", x - 0.075, self.drain_y - 0.075, x + 0.075, self.drain_y + 0.075)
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


def unit(layout, kind, device, split=1):
    """The unit cell for one of `split` equal parts of a schematic transistor."""
    nf = int(device["nf"])
    if nf % split:
        fail(f"{nf} fingers of a {device['w']:g} um transistor do not split into {split} equal parts")
    key = (kind, nf // split, round(device["w"] / nf, 3), device["l"])
    if key not in UNITS:
        UNITS[key] = Unit(layout, *key)
    return UNITS[key]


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
    """Two met3 tracks that swap places at x_centre, so each net sees the same crossings."""

    def __init__(self, left_low, left_high, y_low, y_high, x_centre=None, metals=(2, 4), width=TRACK):
        self.nets, self.y_low, self.y_high, self.x_centre = (left_low, left_high), y_low, y_high, x_centre
        self.metals, self.width = metals, width
        self.reach = {(net, side): [] for net in self.nets for side in (-1, 1)}

    def y(self, net, x):
        low_here = self.nets[0] if self.x_centre is None or x < self.x_centre else self.nets[1]
        return self.y_low if net == low_here else self.y_high

    def side(self, x):
        return -1 if self.x_centre is None or x < self.x_centre else 1

    def connect(self, net, x):
        x = snap(x)
        self.reach[(net, self.side(x))].append(x)
        return self.y(net, x)

    def draw(self, sheet):
        if self.x_centre is None:
            for (net, side), xs in self.reach.items():
                if xs:
                    sheet.hwire(3, min(xs) - 0.25, max(xs) + 0.25, self.y_low, self.width)
            return

        # match the track lengths
        for side in (-1, 1):
            xs = [x for net in self.nets for x in self.reach[(net, side)]]
            outer = min(xs) - 0.25 if side < 0 else max(xs) + 0.25
            for net in self.nets:
                sheet.hwire(3, self.x_centre + side * TWIST, outer, self.y(net, self.x_centre + side), self.width)
        xc, ends = self.x_centre, (self.x_centre - TWIST, self.x_centre + TWIST)
        low, high = self.y_low, self.y_high
        for net, metal in zip(self.nets, self.metals):
            start = low if net == self.nets[0] else high
            finish = high if start == low else low
            sheet.hwire(metal, ends[0], xc + 0.15, start, 0.3)
            sheet.vwire(metal, xc, start, finish, 0.3)
            sheet.hwire(metal, xc - 0.15, ends[1], finish, 0.3)
            sheet.via(ends[0], start, *((2, 3) if metal == 2 else (3, 4)))
            sheet.via(ends[1], finish, *((2, 3) if metal == 2 else (3, 4)))

    def label(self, sheet, net, side):
        xs = self.reach[(net, side)]
        x = (min(xs) if side < 0 else max(xs)) if xs else self.x_centre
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

        # Draw the resistors without guard rings; the tap rings nearby and the n-well ring tie their bodies.
        return name, (f"sky130_fd_pr__res_high_po_{width}", {"w": device["w"], "l": device["l"], "guard": 0})
    fail(f"no kit cell draws {device['model']}")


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
    bleed = {side: [name for name, device in load.items() if device["nodes"][1] == node and "res" in device["model"]]
             for side, node in ((-1, "BSP"), (1, "BSN"))}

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

    print("nuklo_mixer: placing the transconductor")

    # place the input capacitors
    caps = [("xcinp1", -1, True), ("xcinp2", -1, False), ("xcinn2", 1, False), ("xcinn1", 1, True)]
    width = kit[kit_cell(gm["xcinp1"])[0]].dbbox().width()
    height = kit[kit_cell(gm["xcinp1"])[0]].dbbox().height()
    y_vcm = 0.25
    y_cap = y_vcm + 0.25 + 1.5 + height / 2
    placed = {}
    for name, side, outer in caps:
        x = side * (1.0 + width / 2 + (width + 1.0 if outer else 0))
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
    y = y_cap + height / 2

    # draw the tail halves in rows
    y_vss = y + 1.5 + 0.25
    rows = 1
    tail = matched(gm, "xmtailp", "xmtailn")
    while (tail["nf"] / rows) * (tail["l"] + SD) > MAX_ROW:
        rows += 1
    tail_unit = unit(layout, "n", tail, rows)
    x_inner = 5.2
    box_width = tail_unit.box[2] - tail_unit.box[0]
    box_height = tail_unit.box[3] - tail_unit.box[1]
    y0 = y_vss + 0.25 + 0.6 + RING + RING_GAP
    tails = [[Placed(sheet, tail_unit, -x_inner - box_width, y0 + k * (box_height + ROW_GAP)) for k in range(rows)],
             [Placed(sheet, tail_unit, x_inner, y0 + k * (box_height + ROW_GAP), flip_x=True) for k in range(rows)]]
    y_ntail = tails[0][-1].y1 + RING_GAP + RING + 0.85
    y_tail = y_ntail + PITCH
    rail = Pair("VSS", "", y_vss, y_vss)
    ntail = Pair("NTAIL", "", y_ntail, y_ntail)
    tail_nets = {-1: Pair("TAILP", "", y_tail, y_tail), 1: Pair("TAILN", "", y_tail, y_tail)}
    for k in range(rows):
        PLAN.row(f"tail row {k + 1}", 0.0)
        for device, stack in zip(("xgm.xmtailp", "xgm.xmtailn"), tails):
            PLAN.transistor(f"tail row {k + 1}", device, stack[k])
    for stack in tails:
        first, last = stack[0], stack[-1]
        sheet.ring(first.x0 - RING_GAP, first.y0 - RING_GAP, first.x1 + RING_GAP, last.y1 + RING_GAP, "p")
    left, right = tails
    hook(sheet, "s", round(box_width / 3), (left[0], rail, "VSS"), (right[0], rail, "VSS"))
    drains = hook(sheet, "d", round(box_width / 3),
                  (left[-1], tail_nets[-1], "TAILP"), (right[-1], tail_nets[1], "TAILN"))
    hook(sheet, "g", None, (left[-1], ntail, "NTAIL"), (right[-1], ntail, "NTAIL"))
    for side, stack in zip((-1, 1), tails):
        first = stack[0]
        x0, x1 = first.x0 - RING_GAP, first.x1 + RING_GAP

        # Join the rows drain to drain and gate to gate, and tie the upper rows' sources to the ring.
        for lower, upper in zip(stack, stack[1:]):
            for x in drains:
                sheet.vwire(2, side * abs(x), lower.terminal("d")[1], upper.terminal("d")[1], STUB)
            for x in lower.terminal("g")[0]:
                sheet.via(x, lower.terminal("g")[1], 1, 2)
                sheet.vwire(2, x, lower.terminal("g")[1], upper.terminal("g")[1], STUB)
            xs, y_s = upper.terminal("s")
            sheet.box("met1", x0, y_s - 0.15, xs[0], y_s + 0.15)
            sheet.box("met1", xs[-1], y_s - 0.15, x1, y_s + 0.15)
        for x in (x0 - RING / 2, x1 + RING / 2):
            sheet.stub(x, first.y0 - RING_GAP - RING / 2, rail.connect("VSS", x), "VSS")
    tails = [stack[-1] for stack in tails]

    # place the degeneration resistors
    names = [name for name, device in gm.items() if set(device["nodes"][:2]) == {"TAILP", "TAILN"}]
    pitch = kit[kit_cell(gm[names[0]])[0]].dbbox().width() + 1.0
    degeneration = [passive(gm[name], 0, y_tail + (k - (len(names) - 1) / 2) * pitch, angle=90)
                    for k, name in enumerate(names)]
    for side in (-1, 1):
        pads = [max(resistor.boxes("met1"), key=lambda box: side * box.center().x) for resistor in degeneration]
        sheet.box("met1", pads[0].left, pads[0].bottom, pads[-1].right, pads[-1].top)
        x = pads[0].center().x
        sheet.via(x, y_tail, 1, 3)
        tail_nets[side].connect(tail_nets[side].nets[0], x)

    # draw the input pair
    pair_unit = unit(layout, "n", matched(gm, "xminp", "xminn"))
    box_width = pair_unit.box[2] - pair_unit.box[0]
    box_height = pair_unit.box[3] - pair_unit.box[1]
    y0 = y_tail + 0.25 + 0.6 + RING + RING_GAP
    inputs = [Placed(sheet, pair_unit, -x_inner - box_width, y0), Placed(sheet, pair_unit, x_inner, y0, flip_x=True)]
    PLAN.row("input pair", 0.0)
    for device, this in zip(("xgm.xminp", "xgm.xminn"), inputs):
        PLAN.transistor("input pair", device, this)
    for this in inputs:
        sheet.ring(this.x0 - RING_GAP, this.y0 - RING_GAP, this.x1 + RING_GAP, this.y1 + RING_GAP, "p")
    y_gp = y0 + box_height + RING_GAP + RING + 0.85
    y_vbb, y_vbt = y_gp + PITCH, y_gp + 2 * PITCH
    supply = Pair("SP", "SN", y_gp + 4 * PITCH, y_gp + 4 * PITCH + PAIR_SPACE, 0.0)
    gates = {-1: Pair("GP", "", y_gp, y_gp), 1: Pair("GN", "", y_gp, y_gp)}
    hook(sheet, "s", round(box_width / 2.5), (inputs[0], tail_nets[-1], "TAILP"), (inputs[1], tail_nets[1], "TAILN"))

    # Tap each input gate bar at its outer end only, so that no drain stub passes under the gate track.
    hook(sheet, "g", 1, (inputs[0], gates[-1], "GP"), (inputs[1], gates[1], "GN"))
    hook(sheet, "d", round(box_width / 5), (inputs[0], supply, "SP"), (inputs[1], supply, "SN"))
    for side, this in zip((-1, 1), inputs):
        corner = this.x0 - RING_GAP - RING / 2 if side < 0 else this.x1 + RING_GAP + RING / 2
        sheet.vwire(1, corner, this.y0 - RING_GAP - RING, tails[0].y1 + RING_GAP, RING)

    # drop the gate lines
    for side, cap, resistor in ((-1, "xcinp1", "xrgp"), (1, "xcinn1", "xrgn")):
        strip = strips[cap]
        x = strip.center().x
        sheet.vwire(4, x, strip.top - 0.5, y_gp, 0.5)
        sheet.via(x, y_gp, 3, 4)
        gates[side].connect(gates[side].nets[0], x)
        low, high = resistor_pads(gate_bias[resistor])
        sheet.via(high.center().x, high.center().y, 1, 4)
        sheet.hwire(4, high.center().x, x, high.center().y, 0.5)
        sheet.stub(low.center().x, low.center().y, y_vcm, "VCM")
    sheet.hwire(3, gate_bias["xrgp"].bbox.center().x - 0.25, gate_bias["xrgn"].bbox.center().x + 0.25, y_vcm, TRACK)
    sheet.label(3, "VCM", 0, y_vcm)
    y_core = supply.y_high + 0.25 + 0.6

    print("nuklo_mixer: placing the switching cores")

    # size the switch halves
    quad_units = {prefix: {number: unit(layout, "n", core[f"{prefix}{number}"], 2) for number in set(QUAD_ORDER)}
                  for prefix in ("xmb", "xmt")}
    x_core = 4.6

    def half_width(units):
        return CENTRE_GAP / 2 + sum(units[n].box[2] - units[n].box[0] + UNIT_GAP for n in QUAD_ORDER[:4]) - UNIT_GAP

    def height(units):
        return max(this.box[3] - this.box[1] for this in units.values())

    half = max(half_width(units) for units in quad_units.values())
    y_bottom = y_core + RING + RING_GAP
    y_gb = y_bottom + height(quad_units["xmb"]) + RING_GAP + RING + 0.85
    y_mid = y_gb + PAIR_SPACE + 2 * PITCH
    y_top = y_mid + PAIR_SPACE + 0.25 + 0.6 + RING + RING_GAP
    y_out = y_top + height(quad_units["xmt"]) + RING_GAP + RING + 0.85
    y_gt = y_out + PAIR_SPACE + 2 * PITCH
    outputs = Pair("OUTN", "OUTP", y_out, y_out + PAIR_SPACE, 0.0, width=CORE_TRACK)

    # stack the core rows
    cap_cell = kit[kit_cell(core["xcbp"])[0]]
    cap_width, cap_height = cap_cell.dbbox().width(), cap_cell.dbbox().height()
    y_caps = y_gt + PAIR_SPACE + 0.25 + 1.5 + cap_height / 2
    lo_caps = {}
    cores = {}
    for side, instance, netmap in ((-1, "xmain", main_ports), (1, "xcomp", comp_ports)):
        centre = side * (x_core + RING + RING_GAP + half)
        pairs = {name: Pair(*nets[::side], y_low, y_low + PAIR_SPACE, centre, (2, 4)[::side], CORE_TRACK)
                 for name, nets, y_low in
                 (("gb", ("GBP", "GBN"), y_gb), ("mid", ("MIDP", "MIDN"), y_mid), ("gt", ("GTP", "GTN"), y_gt))}

        # place the quads common-centroid
        quads = {}
        for prefix, y0 in (("xmb", y_bottom), ("xmt", y_top)):
            units, edge = [], -CENTRE_GAP / 2
            for slot, number in enumerate(QUAD_ORDER[:4][::-1]):
                this = quad_units[prefix][number]
                width = this.box[2] - this.box[0]
                for mirrored in (False, True):
                    x = centre - edge if mirrored else centre + edge - width
                    device = core[f"{prefix}{number}"]
                    units.append(Placed(sheet, this, x, y0, flip_x=mirrored, nets=dict(zip("dgs", device["nodes"])),
                                        name=f"{prefix}{number}"))
                edge -= width + UNIT_GAP
            x0, x1 = min(u.x0 for u in units), max(u.x1 for u in units)
            sheet.ring(x0 - RING_GAP, y0 - RING_GAP, x1 + RING_GAP, y0 + height(quad_units[prefix]) + RING_GAP, "p")
            quads[prefix] = sorted(units, key=lambda u: u.x0)
            row = f"{instance} {'bottom' if prefix == 'xmb' else 'top'} quad"
            PLAN.row(row, centre, switch=True)
            for this in quads[prefix]:
                PLAN.transistor(row, f"{instance}.{this.name}", this)

        cores[instance] = {"pairs": pairs, "centre": centre, "quads": quads, "ports": netmap}

        # tie the quad rings together
        narrow = min(quads.values(), key=lambda units: units[-1].x1 - units[0].x0)
        for x in (narrow[0].x0 - RING_GAP - RING / 2, narrow[-1].x1 + RING_GAP + RING / 2):
            sheet.vwire(1, x, y_gb - 0.85 - RING, y_top - RING_GAP, RING)
        pair_ring = inputs[0 if side < 0 else 1]
        x = pair_ring.x0 - RING_GAP - RING / 2 if side < 0 else pair_ring.x1 + RING_GAP + RING / 2
        sheet.vwire(1, x, pair_ring.y1 + RING_GAP, y_core + RING, RING)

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
            twin = twins[round(-this.x0, 3)]
            for which, count in (("d", round((this.x1 - this.x0) / 3)), ("g", None), ("s", 2)):
                hook(sheet, which, count, (this, *track("xmain", this.nets[which])),
                     (twin, *track("xcomp", twin.nets[which])))

    print("nuklo_mixer: wiring gate bias and LO")

    # Place the GT capacitors astride the core's centre and the GB ones beyond its edge, each pair one pitch
    # apart, so that the two capacitors of every LO phase lie at the same summed distance from the axis.
    pitch = cap_width + CAP_GAP
    strip = cap_width / 2 - 0.26
    edge = x_core + 2 * (RING + RING_GAP + half)
    # Keep the inner GT drop 1.5 um off the core centre, where the GT pair crosses over.
    gt = max(x_core + cap_width / 2, abs(cores["xmain"]["centre"]) - strip - pitch / 2) + 1.5
    gb = max(gt + 2 * pitch, edge + 1.5 - strip)
    distance = dict(zip(CAP_ORDER, (gb + pitch, gb, gt + pitch, gt)))
    for side, instance in ((-1, "xmain"), (1, "xcomp")):
        for name in CAP_ORDER:
            lo_caps[(instance, name)] = passive(core[name], side * distance[name], y_caps, flip_x=side < 0)

    # drop and bias the gate nets
    bias = Pair("VBB", "", y_vbb, y_vbb), Pair("VBT", "", y_vbt, y_vbt)
    for side, instance in ((-1, "xmain"), (1, "xcomp")):
        this = cores[instance]
        drops = {}
        for name in CAP_ORDER:
            gate = core[name]["nodes"][1]
            strip = min(lo_caps[(instance, name)].boxes("met4"), key=lambda box: box.width())
            pair = this["pairs"]["gb" if gate.startswith("GB") else "gt"]
            x = strip.center().x
            y_to = pair.connect(gate, x)
            sheet.vwire(4, x, y_to, strip.bottom + 0.5, 0.5)
            sheet.via(x, y_to, 3, 4)
            drops[gate] = x
        outer = max(drops.values(), key=lambda x: side * x)

        # Run both GT tracks out past the outer GB drop, so both GB drops cross them alike.
        for gate in this["pairs"]["gt"].nets:
            this["pairs"]["gt"].connect(gate, outer + side * 0.6)

        names = [name for name in core if core[name]["model"].endswith("res_high_po")]
        cell = kit[kit_cell(core[names[0]])[0]]
        offset = min(box.center().y for box in shapes_of(cell, "met1")) - cell.dbbox().center().y
        for k, name in enumerate(names):
            x = outer - side * (1.5 + cell.dbbox().width() / 2 + k * (cell.dbbox().width() + 1.0))
            resistor = passive(core[name], x, (y_vbb + y_vbt) / 2 - offset)
            low, high = resistor_pads(resistor)
            gate, level = core[name]["nodes"][:2]
            line = bias[0] if level == "VBB" else bias[1]
            sheet.via(low.center().x, line.connect(level, low.center().x), 1, 3)
            pair = this["pairs"]["gb" if gate.startswith("GB") else "gt"]
            sheet.stub(high.center().x, high.center().y, pair.connect(gate, high.center().x), gate)

    # run the axis trunks
    x_supply, x_output = 1.8, 3.7
    y_lo = y_caps + cap_height / 2 + 2.0
    y_load = y_lo + (len(LO_ORDER) - 1) * LO_PITCH + 2.0
    y_pbleed = y_load + RING + 0.85
    y_collector = y_pbleed + PITCH
    for side, net in ((-1, "SP"), (1, "SN")):
        x = side * x_supply
        sheet.via(x, supply.connect(net, x), 3, 4)
        sheet.vwire(4, x, supply.y(net, x), y_collector, TRUNK)
        sheet.via(x, y_collector, 3, 4)
    for side, net in ((-1, "OUTP"), (1, "OUTN")):
        x = side * x_output
        sheet.via(x, outputs.connect(net, x), 3, 4)

    print("nuklo_mixer: placing the loads and bleed sources")

    # draw the bleed sources upside down
    bleed_unit = unit(layout, "p", matched(load, "xmbp", "xmbn"))
    box_width = bleed_unit.box[2] - bleed_unit.box[0]
    box_height = bleed_unit.box[3] - bleed_unit.box[1]
    x_bleed = 5.0
    y0 = y_collector + 0.85
    sources = [Placed(sheet, bleed_unit, -x_bleed - box_width, y0, flip_y=True),
               Placed(sheet, bleed_unit, x_bleed, y0, flip_x=True, flip_y=True)]
    PLAN.row("bleed sources", 0.0)
    for device, this in zip(("xload.xmbp", "xload.xmbn"), sources):
        PLAN.transistor("bleed sources", device, this)
    pbleed = Pair("PBLEED", "", y_pbleed, y_pbleed)
    y_bleed = y0 + box_height + 0.85
    collectors = {-1: Pair("SP", "", y_collector, y_collector), 1: Pair("SN", "", y_collector, y_collector)}
    degenerated = {-1: Pair("BSP", "", y_bleed, y_bleed), 1: Pair("BSN", "", y_bleed, y_bleed)}
    # place the bleed resistors
    vdd_pads = []
    for side, this in zip((-1, 1), sources):
        names = bleed[side]
        cell = kit[kit_cell(load[names[0]])[0]]
        spacing = cell.dbbox().width() + 1.0
        offset = min(box.bottom for box in shapes_of(cell, "met1")) - cell.dbbox().center().y
        centre = (this.x0 + this.x1) / 2
        for k, name in enumerate(names):
            x = centre + (k - (len(names) - 1) / 2) * spacing
            resistor = passive(load[name], x, y_bleed + 0.85 - offset)
            PLAN.row("bleed resistors", 0.0)
            PLAN.passive("bleed resistors", f"xload.{name}", resistor, load[name]["w"])
            low, high = resistor_pads(resistor)
            net = degenerated[side].nets[0]
            sheet.stub(low.center().x, low.center().y, degenerated[side].connect(net, low.center().x), net)
            vdd_pads.append(high)

    # wire the bleed sources
    for side in (-1, 1):
        collectors[side].connect(collectors[side].nets[0], side * x_supply)
    left, right = sources
    hook(sheet, "d", round(box_width / 5), (left, collectors[-1], "SP"), (right, collectors[1], "SN"))
    hook(sheet, "g", None, (left, pbleed, "PBLEED"), (right, pbleed, "PBLEED"))
    hook(sheet, "s", round(box_width / 2.5), (left, degenerated[-1], "BSP"), (right, degenerated[1], "BSN"))

    # place the load resistors
    for side, name in ((-1, "xrlp"), (1, "xrln")):
        cell = kit[kit_cell(load[name])[0]]
        offset = min(box.bottom for box in shapes_of(cell, "met1")) - cell.dbbox().center().y
        resistor = passive(load[name], side * x_output, y_bleed + 0.85 - offset)
        PLAN.row("load resistors", 0.0)
        PLAN.passive("load resistors", f"xload.{name}", resistor, load[name]["w"])
        low, high = resistor_pads(resistor)
        x = side * x_output
        sheet.via(x, low.center().y, 1, 4)
        sheet.vwire(4, x, outputs.y_high, low.center().y, TRUNK)
        vdd_pads.append(high)

    # tie the loads to VDD
    y_vdd = max(pad.top for pad in vdd_pads) + 0.85
    vdd = Pair("VDD", "", y_vdd, y_vdd)
    for pad in vdd_pads:
        sheet.stub(pad.center().x, pad.center().y, vdd.connect("VDD", pad.center().x), "VDD")
    x0 = min(sources[0].x0, min(pad.left for pad in vdd_pads)) - 1.0
    x1 = max(sources[1].x1, max(pad.right for pad in vdd_pads)) + 1.0
    y1 = y_vdd + 0.25 + 0.6
    sheet.ring(x0, y_load + RING, x1, y1, "n")
    sheet.box("nwell", x0 - RING - 0.18, y_load - 0.18, x1 + RING + 0.18, y1 + RING + 0.18)
    for x in (x0 - RING / 2, x1 + RING / 2):
        sheet.stub(x, y1 + RING / 2, vdd.connect("VDD", x), "VDD")

    # Run each LO line above the capacitor row, from its own capacitors' drops only, so that no line passes
    # over another phase's plate. Every drop reaches the top line, so that all phases see the same drops
    # and the same six crossings.
    lines = {net: y_lo + k * LO_PITCH for k, net in enumerate(LO_ORDER)}
    drops = {net: [] for net in LO_ORDER}
    for (instance, name), cap in lo_caps.items():
        net = cores[instance]["ports"][core[name]["nodes"][0]]
        if net not in lines:
            fail(f"{instance}.{name} hangs on {net}, which is no LO line")
        plate = max(cap.boxes("met4"), key=lambda box: box.width())
        x = plate.center().x
        sheet.vwire(4, x, plate.top - 0.5, lines[LO_ORDER[-1]] + 0.6, LO_SPUR)
        sheet.via(x, lines[net], 4, 5)
        drops[net].append(x)

    # draw the LO lines
    for net, y in lines.items():
        sheet.hwire(5, min(drops[net]), max(drops[net]), y, 1.6)
        sheet.label(5, net, 0, y)

    # draw the tracks and labels
    tracks = [rail, ntail, *tail_nets.values(), *gates.values(), *bias, supply, outputs, pbleed,
              *collectors.values(), *degenerated.values(), vdd]
    for this in cores.values():
        tracks += this["pairs"].values()
    for pair in tracks:
        pair.draw(sheet)
    for pair, net, side in ((rail, "VSS", -1), (ntail, "NTAIL", -1), (bias[0], "VBB", -1), (bias[1], "VBT", -1),
                            (supply, "SP", -1), (supply, "SN", 1), (outputs, "OUTP", -1), (outputs, "OUTN", 1),
                            (pbleed, "PBLEED", -1), (vdd, "VDD", -1)):
        pair.label(sheet, net, side)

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
