"""Cell netlists, device lookup and known offsets."""

import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


@dataclass
class Device:
    cell: str
    name: str
    nets: list
    model: str
    params: dict

    @property
    def kind(self):
        if "nfet" in self.model or "pfet" in self.model:
            return "mos"
        if self.model.startswith("sky130_fd_pr__res_high_po"):
            return "resistor"
        return "other"

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        if self.kind == "mos":
            return [self.nets[0], self.nets[2]]
        if self.kind == "resistor":
            return self.nets[:2]
        return self.nets

    def touches(self, *nets):
        return all(net in self.channel for net in nets)


@dataclass
class Cell:
    name: str
    ports: list
    devices: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


def number(text):
    try:
        return float(text)
    except ValueError:
        return text


def parse(text):
    """Subcircuits of a netlist, with their devices and subcircuit instances."""
    cells = {}
    cell = None
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            cell = Cell(words[1], [word for word in words[2:] if "=" not in word])
            cells[cell.name] = cell
        elif words[0] == ".ends":
            cell = None
        elif cell is not None and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not nets:
                raise NetlistError(f"{cell.name}: instance without a subcircuit: {line}")
            model = nets.pop()
            if model.startswith("sky130_fd_pr__"):
                cell.devices[words[0]] = Device(cell.name, words[0], nets, model,
                                                {key: number(value) for key, value in params.items()})
            else:
                cell.instances.append((words[0], nets, model))
    if not cells:
        raise NetlistError("the netlist holds no subcircuit")
    return cells


class Design:
    """The bench's instance xdut of a top cell over the configured cells."""

    def __init__(self, cells, top_text, bench_nets):
        self.cells = dict(cells)
        top = parse(top_text)
        self.cells.update(top)
        self.top = next(iter(top))
        ports = self.cells[self.top].ports
        if len(bench_nets) != len(ports):
            raise NetlistError(f"the bench gives {len(bench_nets)} nets for the {len(ports)} ports of {self.top}")
        self.bench = dict(zip(ports, (net.lower() for net in bench_nets)))
        self.paths = {}
        for name, nets, model in self.cells[self.top].instances:
            if model not in self.cells:
                raise NetlistError(f"{self.top} instantiates {model}, which no netlist defines")
            self.paths.setdefault(model, []).append((f"xdut.{name}", nets))

    def path_of(self, cell):
        """Instance paths of a cell placed in the top cell."""
        try:
            return [path for path, _ in self.paths[cell]]
        except KeyError:
            raise NetlistError(f"{cell} is not placed in {self.top}") from None

    def node(self, cell, path, net):
        """Name of a cell's net at one instance path, as ngspice knows it from the bench."""
        ports = self.cells[cell].ports
        if net not in ports:
            return f"{path}.{net}"
        nets = dict(self.paths[cell])[path]
        outer = nets[ports.index(net)]
        if outer in self.cells[self.top].ports:
            return self.bench[outer]
        return f"xdut.{outer}"


# Known offsets

@dataclass
class Offset:
    """A source in series with one terminal of one device, at every instance of its cell."""

    device: Device
    terminal: int
    kind: str          # "gate" (volts of delvto) or "series" (ohms)
    tag: str

    @property
    def inner(self):
        return f"{self.device.nets[self.terminal]}__{self.tag}"


def edit_device(lines, cell, device, edit):
    """Replace the one line of a device inside its cell by edit(line, words)."""
    inside = False
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower() == device:
            lines[index] = edit(line, words)
            found += 1
    if found != 1:
        raise NetlistError(f"{cell}.{device} is found {found} times, not once")


def insert_offsets(text, offsets):
    """Reroute each offset terminal through a net of its own in the cell's text."""
    lines = text.splitlines()
    for offset in offsets:
        cell, device = offset.device.cell, offset.device.name

        def reroute(line, words):
            if words[1 + offset.terminal].lower() != offset.device.nets[offset.terminal]:
                raise NetlistError(f"{cell}.{device}: terminal {offset.terminal} is {words[1 + offset.terminal]}")
            words[1 + offset.terminal] = offset.inner
            return " ".join(words)

        edit_device(lines, cell, device, reroute)
    return "\n".join(lines) + "\n"


def offset_sources(design, offsets, values=None):
    """Top-level sources that close each rerouted terminal, one per instance path."""
    values = values or {}
    lines = []
    for offset in offsets:
        cell = offset.device.cell
        net = offset.device.nets[offset.terminal]
        for index, path in enumerate(design.path_of(cell)):
            name = source_name(offset, index)
            inner = f"{path}.{offset.inner}"
            outer = design.node(cell, path, net)
            value = values.get(name, 0.0)
            if offset.kind == "gate":
                # A gate held lower by the offset is a threshold raised by it
                lines.append(f"v{name} {inner} {outer} dc {-value:.9g}")
            else:
                lines.append(f"r{name} {inner} {outer} {SERIES_FLOOR + value:.9g}")
    return "\n".join(lines) + "\n"


# A series element of zero ohms would short the nodes, so the floor stays in every run
SERIES_FLOOR = 1e-3


def source_name(offset, index):
    return f"{offset.tag}_{index}"


def element(offset, index):
    return ("v" if offset.kind == "gate" else "r") + source_name(offset, index)


def alter_line(offset, index, value):
    if offset.kind == "gate":
        return f"alter {element(offset, index)} dc = {-value:.9g}"
    return f"alter {element(offset, index)} = {SERIES_FLOOR + value:.9g}"


def find(cell, predicate, what, count=1):
    """Devices of a cell that match, exactly count of them."""
    matches = [device for device in cell.devices.values() if predicate(device)]
    if count is not None and len(matches) != count:
        raise NetlistError(f"{cell.name}: found {len(matches)} {what}, not {count}")
    return matches


def other(device, *nets):
    """The channel terminal of a MOS that is not among the given nets."""
    channel = [device.nets[0], device.nets[2]]
    rest = [net for net in channel if net not in nets]
    if len(rest) != 1:
        raise NetlistError(f"{device.cell}.{device.name}: channel {channel} does not touch exactly one of {nets}")
    return rest[0]


def valid_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())
