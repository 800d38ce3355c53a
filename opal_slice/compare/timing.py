"""Delay, transition, pin capacitance, leakage and energy of the built cells beside the kit's."""
import os
import re
from dataclasses import dataclass

from opal_slice import libread, tech
from opal_slice.cells.table import BUILT, CELLS
from opal_slice.compare.area import CompareError

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
# Delay and transition points: input slew (ns), output load (pF)
DELAY_POINTS = ((0.1, 0.010), (0.1, 0.050), (0.5, 0.050))
ENERGY_POINT = (0.1, 0.010)
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")
# Both libraries must measure delay and slew alike, or their tables do not compare.
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
# Display units: ps, fF, pW, fJ
SHOW = {"time": 1e-12, "cap": 1e-15, "leakage": 1e-12, "energy": 1e-15}


def our_lib(lib_dir, corner):
    return os.path.join(lib_dir, f"opal_{corner}.lib")


def kit_lib(corner, kit=tech.KIT):
    return os.path.join(tech.kit_dir(kit), "libs.ref", "sg13g2_stdcell", "lib",
                        f"sg13g2_stdcell_{corner}.lib")


# --- pairing --------------------------------------------------------------------------

@dataclass(frozen=True)
class Pairing:
    """One built cell beside one kit cell, with our pin names mapped to the kit's."""
    ours: str
    kit: str
    pins: tuple          # ((our pin, kit pin), ...), inputs first, in our pin order


def targets(name):
    """The kit cells a built cell is compared with; a tuple entry is a chain of kit cells."""
    cell = CELLS[name]
    found = []
    for entry in cell.compared_with:
        chain = (entry,) if isinstance(entry, str) else tuple(entry)
        if len(chain) > 1:
            # opal_mux2i_1 against sg13g2_mux2_1 then sg13g2_inv_1 comes when it is drawn
            raise CompareError(f"{name}: a chain of kit cells ({' then '.join(chain)}) is "
                               "not compared yet")
        found.append(chain[0])
    return found


def pair(name, kit_cell):
    """Map our signal pins to the kit cell's: inputs by name, the one output to the one output."""
    ours = CELLS[name]
    kit_dirs = {pin: info["direction"] for pin, info in kit_cell.pins.items()}
    inputs = [p.name for p in ours.pins if p.direction == "input"]
    outputs = [p.name for p in ours.pins if p.direction == "output"]
    pins = []
    for pin in inputs:
        if kit_dirs.get(pin) != "input":
            raise CompareError(f"kit cell {kit_cell.name} has no input pin {pin} for {name}")
        pins.append((pin, pin))
    kit_outputs = [pin for pin, d in kit_dirs.items() if d == "output"]
    for pin in outputs:
        if pin in kit_outputs:
            pins.append((pin, pin))
        elif len(outputs) == 1 and len(kit_outputs) == 1:
            pins.append((pin, kit_outputs[0]))
        else:
            raise CompareError(f"{name} output {pin}: no matching output on {kit_cell.name} "
                               f"(it has {', '.join(kit_outputs) or 'none'})")
    return Pairing(name, kit_cell.name, tuple(pins))


# --- units ----------------------------------------------------------------------------

def _scale(text, base, what, path):
    """Size of a unit such as 1ns, 1pW or 1V, in seconds, watts or volts."""
    m = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]*)\s*", str(text).strip('"'))
    word = m.group(2).lower() if m else ""
    prefix = word[:-len(base)] if word.endswith(base) else None
    if prefix not in PREFIX:
        raise CompareError(f"{path}: {what} {text!r} not understood")
    return float(m.group(1)) * PREFIX[prefix]


def units(lib):
    """Seconds, farads, volts and watts of one unit of the library."""
    h = lib.header
    for key in ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit"):
        if key not in h:
            raise CompareError(f"{lib.path}: no {key} in the library header")
    cap = h["capacitive_load_unit"]
    if not isinstance(cap, (list, tuple)) or len(cap) != 2:
        raise CompareError(f"{lib.path}: capacitive_load_unit {cap!r} not understood")
    return {
        "time": _scale(h["time_unit"], "s", "time_unit", lib.path),
        "cap": float(cap[0]) * _scale(f"1{cap[1]}", "f", "capacitive_load_unit", lib.path),
        "volt": _scale(h["voltage_unit"], "v", "voltage_unit", lib.path),
        "leakage": _scale(h["leakage_power_unit"], "w", "leakage_power_unit", lib.path),
    }


def same_thresholds(ours, kit):
    for key in THRESHOLDS:
        for lib in (ours, kit):
            if key not in lib.header:
                raise CompareError(f"{lib.path}: no {key} in the library header")
        if float(ours.header[key]) != float(kit.header[key]):
            raise CompareError(f"{key} differs: {ours.header[key]} in {ours.path}, "
                               f"{kit.header[key]} in {kit.path}")


# --- figures --------------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    section: str      # delay, capacitance, leakage, energy
    label: tuple      # the columns that name the figure
    ours: float       # in display units
    kit: float


_LOADED = {}


def _load(path, cell, what):
    if not os.path.isfile(path):
        raise CompareError(f"{what} Liberty file missing: {path}")
    key = (os.path.abspath(path), os.path.getmtime(path), cell)
    if key not in _LOADED:
        try:
            _LOADED[key] = libread.load(path, cells=[cell])
        except libread.LibertyError as exc:
            raise CompareError(str(exc)) from exc
        except (ValueError, TypeError, KeyError) as exc:
            # a table of the wrong size, a value that is no number, a group with no name
            raise CompareError(f"{path}: {cell} not understood ({exc!r})") from exc
    return _LOADED[key]


@dataclass
class Side:
    """One library's view of a pairing: its cell, units and pin names."""
    lib: libread.Library
    cell: libread.Cell
    units: dict
    names: dict       # our pin -> this side's pin

    def arc(self, pin, out):
        try:
            return self.cell.arc(self.names[pin], self.names[out])
        except libread.LibertyError as exc:
            raise CompareError(f"{self.lib.path}: {exc} (the arc without a when)") from exc

    def energy(self, pin, out):
        try:
            return self.cell.energy(self.names[pin], self.names[out])
        except libread.LibertyError as exc:
            raise CompareError(f"{self.lib.path}: {exc} (the one without a when)") from exc

    def at(self, group, key, pin, out, slew_ns, load_pf):
        where = f"{self.lib.path}: {self.cell.name} {self.names[pin]} -> {self.names[out]}"
        if key not in group.tables:
            raise CompareError(f"{where}: no {key} table")
        try:
            return group.tables[key].at(slew_ns * 1e-9 / self.units["time"],
                                        load_pf * 1e-12 / self.units["cap"])
        except libread.LibertyError as exc:
            raise CompareError(f"{where} {key}: {exc}") from exc

    def delay(self, pin, out, key, slew_ns, load_pf):
        value = self.at(self.arc(pin, out), key, pin, out, slew_ns, load_pf)
        return value * self.units["time"] / SHOW["time"]

    def internal_energy(self, pin, out, key, slew_ns, load_pf):
        value = self.at(self.energy(pin, out), key, pin, out, slew_ns, load_pf)
        # Liberty's energy unit is voltage_unit squared times capacitive_load_unit
        return value * self.units["volt"] ** 2 * self.units["cap"] / SHOW["energy"]

    def capacitance(self, pin):
        info = self.cell.pins.get(self.names[pin])
        if info is None or "capacitance" not in info:
            raise CompareError(f"{self.lib.path}: {self.cell.name} pin {self.names[pin]} "
                               "has no capacitance")
        return info["capacitance"] * self.units["cap"] / SHOW["cap"]

    def leakage(self):
        if not self.cell.leakage:
            raise CompareError(f"{self.lib.path}: {self.cell.name} has no cell_leakage_power "
                               "(or zero)")
        return self.cell.leakage * self.units["leakage"] / SHOW["leakage"]

    def leakage_mean(self):
        states = list(self.cell.leakage_states.values())
        if not states:
            raise CompareError(f"{self.lib.path}: {self.cell.name} has no leakage_power states")
        return sum(states) / len(states) * self.units["leakage"] / SHOW["leakage"]


def corner_figures(pairing, our_path, kit_path):
    """Every figure of one pairing at one corner, ours beside the kit's, in display units."""
    ours_lib = _load(our_path, pairing.ours, "our")
    kit_lib_ = _load(kit_path, pairing.kit, "kit")
    same_thresholds(ours_lib, kit_lib_)
    mapped = dict(pairing.pins)
    ours = Side(ours_lib, ours_lib.cell(pairing.ours), units(ours_lib), {a: a for a in mapped})
    kit = Side(kit_lib_, kit_lib_.cell(pairing.kit), units(kit_lib_), mapped)
    table = CELLS[pairing.ours]
    inputs = [p.name for p in table.pins if p.direction == "input"]
    outputs = [p.name for p in table.pins if p.direction == "output"]
    figures = []

    # delay and transition
    for out in outputs:
        for pin in inputs:
            for key in DELAY_TABLES:
                for slew, load in DELAY_POINTS:
                    label = (f"{pin} to {out}", key, f"{slew:g}", f"{load * 1e3:g}")
                    figures.append(Figure("delay", label,
                                          ours.delay(pin, out, key, slew, load),
                                          kit.delay(pin, out, key, slew, load)))

    # input pin capacitance
    for pin in inputs:
        figures.append(Figure("capacitance", (pin,), ours.capacitance(pin),
                              kit.capacitance(pin)))

    # leakage
    figures.append(Figure("leakage", ("cell_leakage_power",), ours.leakage(), kit.leakage()))
    states = f"mean of the states ({len(ours.cell.leakage_states)} ours, " \
             f"{len(kit.cell.leakage_states)} kit's)"
    figures.append(Figure("leakage", (states,), ours.leakage_mean(), kit.leakage_mean()))

    # internal energy
    slew, load = ENERGY_POINT
    for out in outputs:
        for pin in inputs:
            ours_energy, kit_energy = ([side.internal_energy(pin, out, key, slew, load)
                              for key in ENERGY_TABLES] for side in (ours, kit))
            for key, a, b in zip(ENERGY_TABLES, ours_energy, kit_energy):
                figures.append(Figure("energy", (f"{pin} to {out}", key), a, b))
            # libraries may book the load's charge to either edge; the sum compares
            figures.append(Figure("energy", (f"{pin} to {out}", " + ".join(ENERGY_TABLES)),
                                  sum(ours_energy), sum(kit_energy)))
    return figures


def pairings(kit_paths):
    """Every built cell with each kit cell it is compared with, pins read from the kit's Liberty."""
    found = []
    for name in BUILT:
        for kit_name in targets(name):
            kit_cell = _load(kit_paths[CORNERS[0]], kit_name, "kit").cell(kit_name)
            found.append(pair(name, kit_cell))
    return found


def compare(lib_dir, kit_paths=None, corners=CORNERS):
    """[(pairing, {corner: [Figure]})] for every built cell and kit cell it is compared with.

    Ours from the characteriser's lib_dir/opal_CORNER.lib, the kit's from its own Liberty files
    of the same corner names, both read with libread and interpolated alike (Table.at). A
    missing Liberty file, cell, pin, arc or table fails, naming it."""
    if kit_paths is None:
        kit_paths = {corner: kit_lib(corner) for corner in corners}
    return [(p, {corner: corner_figures(p, our_lib(lib_dir, corner), kit_paths[corner])
                 for corner in corners})
            for p in pairings(kit_paths)]


# --- rendering ------------------------------------------------------------------------

SECTIONS = (
    ("delay", "Delay and transition (ps)",
     "Each arc without a `when` (ours: the slowest side state), at input slew and output load.",
     ("arc", "table", "slew (ns)", "load (fF)"), "{:.1f}"),
    ("capacitance", "Input pin capacitance (fF)", "", ("pin",), "{:.2f}"),
    ("leakage", "Leakage (pW)", "", ("figure",), "{:.1f}"),
    ("energy", "Internal energy at 0.1 ns and 10 fF (fJ)",
     "Each arc's internal_power without a `when`, per output edge and for both edges. The sum\n"
     "is the one to compare, since libraries may book the load's charge to different edges.",
     ("arc", "table"), "{:.2f}"),
)


def ratio(ours, kit, where):
    if kit == 0:
        raise CompareError(f"{where}: the kit's figure is zero, no ratio")
    return ours / kit


def render(results, corners=CORNERS):
    """Markdown sections, one per pairing, corners side by side."""
    lines = []
    for pairing, by_corner in results:
        renamed = [f"our {a} is the kit's {b}" for a, b in pairing.pins if a != b]
        lines += ["", f"## {pairing.ours} beside {pairing.kit}", ""]
        if renamed:
            lines += [f"Pins by name, except that {', '.join(renamed)}.", ""]
        for section, title, note, columns, fmt in SECTIONS:
            lines += [f"### {title}", ""]
            if note:
                lines += [note, ""]
            head = list(columns)
            for corner in corners:
                short = corner.split("_")[0]
                head += [f"{short} ours", f"{short} kit", f"{short} ours / kit"]
            lines += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            rows = {}
            for corner in corners:
                for fig in by_corner[corner]:
                    if fig.section == section:
                        where = f"{pairing.ours} {' '.join(fig.label)} at {corner}"
                        rows.setdefault(fig.label, []).extend([
                            fmt.format(fig.ours), fmt.format(fig.kit),
                            f"{ratio(fig.ours, fig.kit, where):.3f}"])
            for label, cells in rows.items():
                if len(cells) != 3 * len(corners):
                    raise CompareError(f"{pairing.ours}: {' '.join(label)} missing at a corner")
                lines.append("| " + " | ".join(list(label) + cells) + " |")
            lines.append("")
    return lines
