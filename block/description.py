"""A datapath block described by rows: each row one cell, its nets by bit and its shared controls."""
import os
import re
import tomllib
from dataclasses import dataclass, field

from opal_slice.cells.table import CELLS


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    data: dict          # pin -> net pattern with {b}
    control: dict       # pin -> shared net


@dataclass
class Design:
    name: str
    bits: int
    inputs: list        # port names; a data port is a bus of `bits`
    outputs: list
    rows: list
    connections: dict = field(default_factory=dict)   # instance -> {pin: net}

    def instance(self, row, bit):
        return f"{row.name}_{bit}"

    def cell_of(self, instance):
        for row in self.rows:
            if instance.startswith(f"{row.name}_") and instance[len(row.name) + 1:].isdigit():
                return row.cell
        raise DescriptionError(f"no row makes instance {instance}")

    def data_ports(self):
        return [p for p in self.inputs + self.outputs if self.is_bus(p)]

    def is_bus(self, port):
        return any(_base(pattern) == port for row in self.rows for pattern in row.data.values())


def _base(pattern):
    return pattern.split("[", 1)[0]


def load(path):
    if not os.path.isfile(path):
        raise DescriptionError(f"block description missing: {path}")
    with open(path, "rb") as f:
        try:
            data = tomllib.load(f)
        except tomllib.TOMLDecodeError as exc:
            raise DescriptionError(f"{path}: not readable ({exc})") from exc
    for key in ("name", "bits", "inputs", "outputs", "row"):
        if key not in data:
            raise DescriptionError(f"{path}: no {key}")
    rows = []
    for entry in data["row"]:
        for key in ("name", "cell", "data", "control"):
            if key not in entry:
                raise DescriptionError(f"{path}: a row has no {key}")
        rows.append(Row(entry["name"], entry["cell"], dict(entry["data"]),
                        dict(entry["control"])))
    design = Design(data["name"], int(data["bits"]), list(data["inputs"]),
                    list(data["outputs"]), rows)
    check(design)
    return design


def check(design):
    """Known built cells, every cell pin connected, every net driven once and read."""
    names = set()
    for row in design.rows:
        if row.name in names:
            raise DescriptionError(f"row {row.name} named twice")
        names.add(row.name)
        if row.cell not in CELLS:
            raise DescriptionError(f"row {row.name}: unknown cell {row.cell}")
        cell = CELLS[row.cell]
        if not cell.built:
            raise DescriptionError(f"row {row.name}: cell {row.cell} is not built yet")
        signal_pins = {p.name for p in cell.pins if p.use == "SIGNAL"}
        given = set(row.data) | set(row.control)
        if given != signal_pins:
            raise DescriptionError(f"row {row.name}: pins {sorted(given)} do not match the pins "
                                   f"of {row.cell} {sorted(signal_pins)}")
        for pin in row.control:
            if cell.pin(pin).layer != "Metal3":
                raise DescriptionError(f"row {row.name}: {pin} is not a control pin of {row.cell}")
        for pin, pattern in row.data.items():
            if cell.pin(pin).layer != "Metal2":
                raise DescriptionError(f"row {row.name}: {pin} is not a data pin of {row.cell}")
            if not re.fullmatch(r"[A-Za-z_]\w*\[\{b\}\]", pattern):
                raise DescriptionError(f"row {row.name}: data net {pattern!r} is not NAME[{{b}}]")
    design.connections = {}
    drivers, readers = {}, {}
    for row in design.rows:
        cell = CELLS[row.cell]
        for bit in range(design.bits):
            inst = design.instance(row, bit)
            pins = {pin: pattern.format(b=bit) for pin, pattern in row.data.items()}
            pins.update(row.control)
            design.connections[inst] = pins
            for pin, net in pins.items():
                role = drivers if cell.pin(pin).direction == "output" else readers
                role.setdefault(net, []).append(f"{inst}/{pin}")
    ports_in = set(port_nets(design, design.inputs))
    ports_out = set(port_nets(design, design.outputs))
    for net, pins in sorted(drivers.items()):
        # a bus may have several drivers if every one of them is a three-state output
        shared = all(CELLS[design.cell_of(pin.split("/")[0])].kind == "tristate" for pin in pins)
        if len(pins) > 1 and not shared:
            raise DescriptionError(f"net {net} has more than one driver: {', '.join(pins)}")
        if net in ports_in:
            raise DescriptionError(f"net {net} is a block input and driven by {pins[0]}")
    for net, pins in sorted(readers.items()):
        if net not in drivers and net not in ports_in:
            raise DescriptionError(f"net {net} has no driver (read by {pins[0]})")
    for net in sorted(ports_out):
        if net not in drivers:
            raise DescriptionError(f"output {net} has no driver")
    for net in sorted(ports_in):
        if net not in readers:
            raise DescriptionError(f"input {net} is read by no cell")
    return design


def port_nets(design, ports):
    nets = []
    for port in ports:
        if design.is_bus(port):
            nets += [f"{port}[{b}]" for b in range(design.bits)]
        else:
            nets.append(port)
    return nets
