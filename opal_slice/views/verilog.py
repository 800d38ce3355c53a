"""Verilog models: the function from the cell table, delays from the typical Liberty."""
import argparse
import os
import sys

from opal_slice import libread, logic
from opal_slice.cells.table import CELLS
from opal_slice.views import units

WRITER = "opal_slice/views/verilog.py"
REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SLEW_NS = 0.1
LOAD_PF = 0.01
SUPPLY_USES = ("POWER", "GROUND")
KINDS = ("static", "tristate")

# timing_type -> the path delay each of its tables gives. Liberty's three-state convention:
# enable cell_rise is Z to 1, cell_fall Z to 0; disable cell_rise is 0 to Z, cell_fall 1 to Z.
SLOTS = {
    "combinational": {"cell_rise": "01", "cell_fall": "10"},
    "combinational_rise": {"cell_rise": "01"},
    "combinational_fall": {"cell_fall": "10"},
    "three_state_enable": {"cell_rise": "z1", "cell_fall": "z0"},
    "three_state_enable_rise": {"cell_rise": "z1"},
    "three_state_enable_fall": {"cell_fall": "z0"},
    "three_state_disable": {"cell_rise": "0z", "cell_fall": "1z"},
    "three_state_disable_rise": {"cell_rise": "0z"},
    "three_state_disable_fall": {"cell_fall": "1z"},
}
SIX = ("01", "10", "0z", "z1", "1z", "z0")


class VerilogError(RuntimeError):
    pass


def ports(cell):
    """Signal pins in the cell table's order; supplies are left out as in the kit's models."""
    return [p for p in cell.pins if p.use not in SUPPLY_USES]


def delay_text(value, what):
    if value < 0:
        raise VerilogError(f"{what}: negative delay {value:.6f} ns at the specify point")
    return f"{value:.3f}"


def paths(cell, lib_cell, scale):
    """[(related, output, delays)] in pin order, one for each input and output, from the arcs
    without a `when` at SLEW_NS and LOAD_PF; delays are (rise, fall) or the six of a
    three-state path (01, 10, 0z, z1, 1z, z0), in ns, where 01 and 10 repeat z1 and z0."""
    slew = SLEW_NS * 1e-9 / scale["time"]
    load = LOAD_PF * 1e-12 / scale["capacitance"]
    order = {p.name: k for k, p in enumerate(cell.pins)}
    found = {}
    pairs = set()
    for arc in lib_cell.arcs:
        what = f"{cell.name}: arc {arc.related} -> {arc.output}"
        if arc.related not in order or arc.output not in order:
            raise VerilogError(f"{what}: pin not in the cell table")
        pairs.add((arc.related, arc.output))
        if arc.when:
            continue
        if arc.kind not in SLOTS:
            raise VerilogError(f"{what}: timing_type {arc.kind} has no specify path here")
        slots = found.setdefault((arc.related, arc.output), {})
        for table, slot in SLOTS[arc.kind].items():
            if table not in arc.tables:
                raise VerilogError(f"{what} ({arc.kind}): no {table} table")
            if slot in slots:
                raise VerilogError(f"{what}: two arcs give the {slot} delay")
            try:
                value = arc.tables[table].at(slew, load) * scale["time"] / 1e-9
            except libread.LibertyError as exc:
                raise VerilogError(f"{what} {table}: {exc}") from exc
            slots[slot] = value
    result = []
    for related, output in sorted(pairs, key=lambda pair: (order[pair[1]], order[pair[0]])):
        what = f"{cell.name}: {related} -> {output}"
        if (related, output) not in found:
            raise VerilogError(f"{what}: no timing arc without a when")
        slots = found[(related, output)]
        if any(slot in slots for slot in ("0z", "z1", "1z", "z0")):
            slots.setdefault("01", slots.get("z1"))
            slots.setdefault("10", slots.get("z0"))
            missing = [slot for slot in SIX if slots.get(slot) is None]
            names = SIX
        else:
            missing = [slot for slot in ("01", "10") if slot not in slots]
            names = ("01", "10")
        if missing:
            raise VerilogError(f"{what}: no delay for output edge {', '.join(missing)}")
        result.append((related, output, tuple(delay_text(slots[s], what) for s in names)))
    return result


def module_text(cell, lib_cell, scale, lib_label):
    """The module in pin order with fixed number formats, so that a rebuild is byte-equal."""
    if cell.kind not in KINDS:
        raise VerilogError(f"{cell.name}: kind {cell.kind} needs a model this writer does not "
                           "make (a dynamic cell holds its evaluated output, architecture "
                           "section 5)")
    try:
        functions = logic.outputs(cell.function)
    except logic.LogicError as exc:
        raise VerilogError(f"{cell.name}: function {cell.function!r} does not parse: {exc}") \
            from exc
    pins = ports(cell)
    names = [p.name for p in pins]
    inputs = {p.name for p in pins if p.direction == "input"}
    for output, (_, node) in functions.items():
        if output not in names or cell.pin(output).direction == "input":
            raise VerilogError(f"{cell.name}: function output {output} is not an output pin")
        unknown = sorted(logic.variables(node) - inputs)
        if unknown:
            raise VerilogError(f"{cell.name}: {output} reads {', '.join(unknown)}, "
                               "which are not inputs")

    lines = [
        f"// Generated by {WRITER} from opal_slice/cells/table.py and {lib_label}; do not edit.",
        f"// Specify delays: timing arcs without a when, at input transition {SLEW_NS} ns and "
        f"load {LOAD_PF} pF.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {cell.name} ({', '.join(names)});",
    ]
    lines += [f"  {p.direction} {p.name};" for p in pins]

    # function: `1'bz` in a branch makes a three-state output
    lines.append("")
    for output in sorted(functions, key=names.index):
        lines.append(f"  assign {output} = {functions[output][0]};")

    # timing
    lines += ["", "  specify"]
    for related, output, delays in paths(cell, lib_cell, scale):
        lines.append(f"    ({related} => {output}) = ({', '.join(delays)});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def label(path):
    """The Liberty path as the header names it: relative to the repository when inside it."""
    full = os.path.abspath(path)
    if full.startswith(REPO + os.sep):
        return os.path.relpath(full, REPO)
    return path


def write_cells(names, lib_path, out):
    for name in names:
        if name not in CELLS:
            raise VerilogError(f"{name} is not in the cell table")
        cell = CELLS[name]
        if not cell.built:
            raise VerilogError(f"{name} is not built yet (cell table)")
        if cell.kind == "tap" or not cell.function:
            raise VerilogError(f"{name} has no logic, so no Verilog model")
    library = libread.load(lib_path, cells=list(names))
    scale = units.scales(library)
    texts = {name: module_text(CELLS[name], library.cell(name), scale, label(lib_path))
             for name in names}
    os.makedirs(out, exist_ok=True)
    written = []
    for name, text in texts.items():
        path = os.path.join(out, f"{name}.v")
        with open(path, "w") as f:
            f.write(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m opal_slice.views.verilog", description=__doc__,
        epilog="Writes OUT/CELL.v for each named cell of the cell table that is built and has "
               "logic. A missing Liberty file, a cell missing from it, a function that does not "
               "parse, a missing table or a point outside a table exits non-zero naming it.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", required=True, help="the typical corner's Liberty file")
    parser.add_argument("--out", default=os.path.join("build", "verilog"))
    args = parser.parse_args(argv)
    try:
        written = write_cells(args.cells, args.lib, args.out)
    except (VerilogError, libread.LibertyError, units.UnitError) as exc:
        print(f"verilog: error: {exc}", file=sys.stderr)
        return 1
    for path in written:
        print(f"verilog: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
