"""Liberty files read with liberty-parser: our own and the kit's, tables and their interpolation."""
import os
import re
from dataclasses import dataclass, field

import numpy as np


class LibertyError(RuntimeError):
    pass


@dataclass
class Table:
    slews: tuple        # index_1, ns
    loads: tuple        # index_2, pF
    values: np.ndarray  # [slew][load]

    def at(self, slew, load):
        """Bilinear interpolation inside the grid; a point outside it is an error."""
        return float(_interpolate(self.slews, self.loads, self.values, slew, load))


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    when: str = ""
    kind: str = "combinational"
    tables: dict = field(default_factory=dict)   # cell_rise, rise_transition, cell_fall, ...


@dataclass
class Energy:
    related: str
    output: str
    when: str = ""
    tables: dict = field(default_factory=dict)   # rise_power, fall_power


@dataclass
class Cell:
    name: str
    area: float                   # None where the Liberty gives none
    leakage: float                # cell_leakage_power, None where the Liberty gives none
    leakage_states: dict          # when -> value in the library's leakage unit
    pins: dict                    # name -> {direction, function, capacitance, ...}
    arcs: list
    energies: list

    def arc(self, related, output, when="", kind="combinational"):
        for arc in self.arcs:
            if (arc.related, arc.output, arc.when, arc.kind) == (related, output, when, kind):
                return arc
        raise LibertyError(f"{self.name}: no {kind} arc {related} -> {output}"
                           + (f" when {when}" if when else ""))

    def energy(self, related, output, when=""):
        for energy in self.energies:
            if energy.related == related and energy.output == output and energy.when == when:
                return energy
        raise LibertyError(f"{self.name}: no internal_power of {related} on {output}"
                           + (f" when {when}" if when else ""))


@dataclass
class Library:
    path: str
    name: str
    header: dict
    cells: dict
    templates: dict = field(default_factory=dict)   # name -> {index_1: (...), index_2: (...)}

    def cell(self, name):
        if name not in self.cells:
            raise LibertyError(f"{self.path}: no cell {name}")
        return self.cells[name]


def _interpolate(xs, ys, values, x, y):
    xs, ys = np.asarray(xs, float), np.asarray(ys, float)
    if not (xs[0] - 1e-12 <= x <= xs[-1] + 1e-12 and ys[0] - 1e-12 <= y <= ys[-1] + 1e-12):
        raise LibertyError(f"point ({x}, {y}) outside the table ({xs[0]}..{xs[-1]}, "
                           f"{ys[0]}..{ys[-1]})")
    i = int(np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)) if len(xs) > 1 else 0
    j = int(np.clip(np.searchsorted(ys, y) - 1, 0, len(ys) - 2)) if len(ys) > 1 else 0
    if len(xs) == 1 and len(ys) == 1:
        return values[0][0]
    if len(ys) == 1:
        tx = (x - xs[i]) / (xs[i + 1] - xs[i])
        return values[i][0] * (1 - tx) + values[i + 1][0] * tx
    if len(xs) == 1:
        ty = (y - ys[j]) / (ys[j + 1] - ys[j])
        return values[0][j] * (1 - ty) + values[0][j + 1] * ty
    tx = (x - xs[i]) / (xs[i + 1] - xs[i])
    ty = (y - ys[j]) / (ys[j + 1] - ys[j])
    return (values[i][j] * (1 - tx) * (1 - ty) + values[i + 1][j] * tx * (1 - ty)
            + values[i][j + 1] * (1 - tx) * ty + values[i + 1][j + 1] * tx * ty)


def _text(value):
    return str(getattr(value, "value", value)).strip('"')


def _cell_blocks(text, names):
    """The header and the text of the named cells, so that a large kit file parses quickly."""
    starts = [m.start() for m in re.finditer(r"^\s*cell\s*\(", text, re.M)]
    if not starts:
        return text
    header, blocks = text[:starts[0]], []
    for start in starts:
        m = re.match(r"\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", text[start:])
        if not m or m.group(1) not in names:
            continue
        depth, k = 0, text.index("{", start)
        while True:
            ch = text[k]
            depth += ch == "{"
            depth -= ch == "}"
            k += 1
            if depth == 0:
                break
        blocks.append(text[start:k])
    return header + "\n".join(blocks) + "\n}\n"


def _table(group, templates):
    values = np.atleast_2d(np.array(group.get_array("values"), dtype=float))
    template = templates.get(group.args[0] if group.args else "", {})
    index = {}
    for key in ("index_1", "index_2"):
        if group.get(key) is not None:
            index[key] = tuple(float(v) for v in np.ravel(group.get_array(key)))
        elif key in template:
            index[key] = template[key]
    slews = index.get("index_1", (0.0,))
    loads = index.get("index_2", (0.0,))
    if values.shape != (len(slews), len(loads)):
        values = values.reshape(len(slews), len(loads))
    return Table(slews, loads, values)


def load(path, cells=None):
    """Read a Liberty file; with cells, only those cells are parsed."""
    from liberty.parser import parse_liberty

    if not os.path.isfile(path):
        raise LibertyError(f"Liberty file missing: {path}")
    text = open(path).read()
    if cells is not None:
        text = _cell_blocks(text, set(cells))
    try:
        lib = parse_liberty(text)
    except Exception as exc:  # the parser raises its own lark errors
        raise LibertyError(f"{path}: not readable as Liberty ({exc})") from exc
    header = {a.name: a.value for a in lib.attributes}
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in lib.get_groups(kind):
            templates[group.args[0]] = {
                key: tuple(float(v) for v in np.ravel(group.get_array(key)))
                for key in ("index_1", "index_2") if group.get(key) is not None}
    found = {}
    for group in lib.get_groups("cell"):
        name = _text(group.args[0])
        found[name] = _cell(group, templates)
    if cells is not None:
        missing = sorted(set(cells) - set(found))
        if missing:
            raise LibertyError(f"{path}: no cell {', '.join(missing)}")
    return Library(path, _text(lib.args[0]) if lib.args else "", header, found, templates)


def _cell(group, templates):
    name = _text(group.args[0])
    states = {_text(lp["when"]): float(lp["value"]) for lp in group.get_groups("leakage_power")
              if lp.get("when") is not None}
    pins, arcs, energies = {}, [], []
    for pin in group.get_groups("pin"):
        pname = _text(pin.args[0])
        info = {"direction": _text(pin["direction"])}
        for key in ("function", "three_state"):
            if pin.get(key) is not None:
                info[key] = _text(pin[key])
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
                    "max_transition"):
            if pin.get(key) is not None:
                info[key] = float(pin[key])
        pins[pname] = info
        for timing in pin.get_groups("timing"):
            arc = Arc(_text(timing["related_pin"]), pname,
                      _text(timing.get("timing_sense") or ""),
                      _text(timing.get("when") or ""),
                      _text(timing.get("timing_type") or "combinational"))
            for sub in timing.groups:
                arc.tables[sub.group_name] = _table(sub, templates)
            arcs.append(arc)
        for power in pin.get_groups("internal_power"):
            if power.get("related_pin") is None:
                continue
            energy = Energy(_text(power["related_pin"]), pname, _text(power.get("when") or ""))
            for sub in power.groups:
                energy.tables[sub.group_name] = _table(sub, templates)
            energies.append(energy)
    area = group.get("area")
    leakage = group.get("cell_leakage_power")
    return Cell(name, float(area) if area is not None else None,
                float(leakage) if leakage is not None else None, states, pins, arcs, energies)
