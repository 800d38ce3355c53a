"""Datasheets of the cells, one page each, made after signoff from this run's report."""
import argparse
import json
import math
import os
import re
import sys

from opal_slice import libread, logic, tech, template
from opal_slice.char import setup
from opal_slice.compare.area import source_commit
from opal_slice.cells.table import CELLS
from opal_slice.views import units

WRITER = "opal_slice/views/datasheet.py"
REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(REPO, "signoff", "opal.limits.toml")
SUPPLY_USES = ("POWER", "GROUND")

# (label, input transition in ns, load in fF)
POINTS = (("a", 0.1, 10.0), ("b", 0.1, 50.0), ("c", 0.5, 50.0))
ENERGY_POINT = POINTS[0]

# output edge of each delay or transition table, by timing_type family
EDGES = {
    "combinational": {"rise": "rise", "fall": "fall"},
    "three_state_enable": {"rise": "Z to 1", "fall": "Z to 0"},
    "three_state_disable": {"rise": "0 to Z", "fall": "1 to Z"},
}
# tables each arc without a when must give, by timing_type family
REQUIRED = {
    "combinational": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "three_state_enable": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
    "three_state_disable": ("cell_rise", "cell_fall"),
}
THRESHOLDS = ("input_threshold_pct_rise", "output_threshold_pct_rise",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise")
PICTURE_WIDTH = 800


class DatasheetError(RuntimeError):
    pass


# --- numbers -----------------------------------------------------------------------------------

def sig3(value):
    """A number to 3 significant figures with its trailing zeros: 0.0450, 1.23, 246."""
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    rounded = round(value, 2 - exponent)
    if rounded != 0 and math.floor(math.log10(abs(rounded))) != exponent:
        exponent += 1
        rounded = round(value, 2 - exponent)
    return f"{rounded:.{max(0, 2 - exponent)}f}"


def cell_text(text):
    """Text for a markdown table cell."""
    return str(text).replace("|", "\\|")


def table_rows(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell_text(c) for c in row) + " |" for row in rows]
    return lines


# --- inputs ------------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """Corner names in the order of the locked specification."""
    try:
        return [corner.name for corner in setup.corners(limits)]
    except setup.SetupError as exc:
        raise DatasheetError(str(exc)) from exc


def read_report(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"signoff report missing: {path} (run signoff first)")
    try:
        report = json.load(open(path))
    except ValueError as exc:
        raise DatasheetError(f"{path}: not readable as JSON ({exc})") from exc
    for key in ("name", "verdict", "figures", "checks"):
        if not isinstance(report, dict) or key not in report:
            raise DatasheetError(f"{path}: no {key} in the report")
    return report


def area(report, path, name):
    key = f"{name}.area_um2"
    if key not in report["figures"]:
        raise DatasheetError(f"{path}: figure {key} missing")
    return float(report["figures"][key])


def signoff_items(report, path, name):
    """[(check, item, status)] of the items the report gives for this cell, in its order."""
    rows = []
    for check, body in report["checks"].items():
        if not isinstance(body, dict) or not isinstance(body.get("items"), list):
            raise DatasheetError(f"{path}: check {check} has no items list")
        for item in body["items"]:
            item_name = item.get("name", "")
            if item_name != name and not item_name.startswith(name + "/"):
                continue
            if "status" not in item:
                raise DatasheetError(f"{path}: item {check}:{item_name} has no status")
            status = item["status"] + (", on the pending list" if item.get("pending") else "")
            rows.append((check, item_name, status))
    return rows


def load_corners(lib_dir, names, cell_name):
    """{corner: (library, cell, unit scales)} for each corner's opal_CORNER.lib."""
    found = {}
    for corner in names:
        path = os.path.join(lib_dir, f"opal_{corner}.lib")
        try:
            library = libread.load(path, cells=[cell_name])
            found[corner] = (library, library.cell(cell_name), units.scales(library))
        except (libread.LibertyError, units.UnitError) as exc:
            raise DatasheetError(str(exc)) from exc
    return found


def at(table, slew_ns, load_ff, scale, what):
    """A table's value at (input transition in ns, load in fF), in the library's unit."""
    slew = slew_ns * 1e-9 / scale["time"]
    load = load_ff * 1e-15 / scale["capacitance"]
    try:
        return table.at(slew, load)
    except libread.LibertyError as exc:
        raise DatasheetError(f"{what}: {exc}") from exc


def family(kind, what):
    for name in EDGES:
        if kind == name or kind.startswith(name + "_"):
            return name
    raise DatasheetError(f"{what}: timing_type {kind} is not shown on a datasheet yet")


# --- sections ----------------------------------------------------------------------------------

def functions(cell):
    """{output: (three_state condition or '', data inputs, enable inputs)} from the cell table."""
    found = {}
    try:
        for out, (_, node) in logic.outputs(cell.function).items():
            data, enables = logic.roles(node)
            found[out] = (logic.three_state(node), data, enables)
    except logic.LogicError as exc:
        raise DatasheetError(f"{cell.name}: function not understood ({exc})") from exc
    return found


def condition_text(cond):
    """A Liberty condition in words: 'TE_B = 1' for TE_B, 'EN = 0' for !EN."""
    words = cond.replace(" ", "")
    if re.fullmatch(r"!?\w+", words):
        return f"{words.lstrip('!')} = {0 if words.startswith('!') else 1}"
    return f"{cond} holds"


def pins_section(cell, libs, labels):
    three = {out: cond for out, (cond, _, _) in functions(cell).items() if cond}
    rows, off = [], []
    for pin in cell.pins:
        direction = pin.direction + (" (three-state)" if pin.name in three else "")
        row = [pin.name, direction, pin.layer]
        for corner, (library, lib_cell, scale) in libs.items():
            if pin.use in SUPPLY_USES:
                row.append("supply")
                continue
            if pin.name not in lib_cell.pins:
                raise DatasheetError(f"{library.path}: {cell.name} has no pin {pin.name}")
            info = lib_cell.pins[pin.name]
            if bool(info.get("three_state")) != (pin.name in three):
                raise DatasheetError(f"{library.path}: {cell.name} pin {pin.name} has three_state "
                                     f"{info.get('three_state', 'none')!r}, the cell table's "
                                     f"function {three.get(pin.name, 'none')!r}")
            value = info.get("capacitance")
            if value is None:
                if pin.direction == "input" or pin.name in three:
                    raise DatasheetError(f"{library.path}: {cell.name} pin {pin.name} "
                                         "has no capacitance")
                row.append("-")
            else:
                row.append(sig3(value * scale["capacitance"] / 1e-15))
            if pin.name in three:
                edges = []
                for key in ("rise_capacitance", "fall_capacitance"):
                    if key not in info:
                        raise DatasheetError(f"{library.path}: {cell.name} pin {pin.name} "
                                             f"has no {key}")
                    edges.append(sig3(info[key] * scale["capacitance"] / 1e-15))
                off.append((pin.name, labels[corner], edges))
        rows.append(row)
    header = ["pin", "direction", "layer"] + [f"capacitance {labels[c]} (fF)" for c in libs]
    lines = (["## Pins", ""] + table_rows(header, rows)
             + ["", "Supplies are the Metal1 rails. An output shows a capacitance only where the "
                "Liberty gives one (a three-state output).", ""])
    for out, cond in three.items():
        figures = ", ".join(f"{label} {rise} and {fall} fF" for name, label, (rise, fall) in off
                            if name == out)
        lines += [f"{out} floats while {condition_text(cond)} (Liberty three_state \"{cond}\"). "
                  "Its capacitance is "
                  f"that of the output with the driver off, the mean of rising and falling: "
                  f"{figures}.", ""]
    return lines


def check_arcs(cell, libs):
    """Every arc the cell table's function calls for, without a when and with its tables, at
    every corner: a combinational arc from each data input, enable and disable arcs from each
    enable input."""
    wanted = []
    for out, (_, data, enables) in functions(cell).items():
        wanted += [(pin, out, "combinational") for pin in sorted(data)]
        wanted += [(pin, out, name) for pin in sorted(enables)
                   for name in ("three_state_enable", "three_state_disable")]
    for library, lib_cell, _ in libs.values():
        for related, output, name in wanted:
            tables = set()
            for arc in lib_cell.arcs:
                if (arc.related, arc.output, arc.when) == (related, output, "") and \
                        family(arc.kind, f"{library.path}: {cell.name}") == name:
                    tables |= set(arc.tables)
            what = f"{library.path}: {cell.name} {name} arc {related} to {output} without a when"
            if not tables:
                raise DatasheetError(f"{what} missing")
            missing = [key for key in REQUIRED[name] if key not in tables]
            if missing:
                raise DatasheetError(f"{what} has no {', '.join(missing)}")


def arc_keys(cell, libs):
    """Timing arcs of every corner, keyed (related, output, when, kind), in pin order."""
    order = {p.name: k for k, p in enumerate(cell.pins)}
    keys = {}
    for library, lib_cell, _ in libs.values():
        for arc in lib_cell.arcs:
            key = (arc.related, arc.output, arc.when, arc.kind)
            for pin in key[:2]:
                if pin not in order:
                    raise DatasheetError(f"{library.path}: {cell.name} arc names pin {pin}, "
                                         "which the cell table does not have")
            keys[key] = family(arc.kind, f"{library.path}: {cell.name} arc "
                                         f"{arc.related} to {arc.output}")
    families = list(EDGES)

    def place(item):
        (related, output, when, kind), name = item
        return (order[output], order[related], families.index(name), when != "", when, kind)

    return sorted(keys.items(), key=place)


def timing_section(cell, libs, labels):
    keys = arc_keys(cell, libs)
    arcs = {corner: {(a.related, a.output, a.when, a.kind): a for a in lib_cell.arcs}
            for corner, (_, lib_cell, _) in libs.items()}
    sections = []
    for title, tables in (("Delay (ns)", ("cell_rise", "cell_fall")),
                          ("Transition (ns)", ("rise_transition", "fall_transition"))):
        rows = []
        for key, arc_family in keys:
            related, output, when, kind = key
            # a released output makes no edge; the Liberty repeats the delay as its transition
            if arc_family == "three_state_disable" and title.startswith("Transition"):
                continue
            name = (f"{cell.name} arc {related} to {output}"
                    + (f" when {when}" if when else "") + f" ({kind})")
            for corner, (library, _, _) in libs.items():
                if key not in arcs[corner]:
                    raise DatasheetError(f"{library.path}: {name} missing")
            for table_name in tables:
                present = [c for c in libs if table_name in arcs[c][key].tables]
                if not present:
                    continue
                if len(present) != len(libs):
                    absent = [c for c in libs if c not in present]
                    raise DatasheetError(f"{name}: no {table_name} at {', '.join(absent)}")
                edge = EDGES[arc_family]["rise" if "rise" in table_name else "fall"]
                row = [f"{related} to {output}", when, edge]
                for corner, (library, _, scale) in libs.items():
                    table = arcs[corner][key].tables[table_name]
                    what = f"{library.path}: {name} {table_name}"
                    values = [at(table, slew, load, scale, what) for _, slew, load in POINTS]
                    # the page says a disable delay does not depend on the load
                    if arc_family == "three_state_disable" and \
                            abs(values[0] - values[1]) > 1e-6 * max(abs(values[0]), 1e-12):
                        raise DatasheetError(f"{what}: a disable delay that depends on the load "
                                             f"({values[0]:g} at a, {values[1]:g} at b)")
                    row += [sig3(value * scale["time"] / 1e-9) for value in values]
                rows.append(row)
        header = ["arc", "when", "output"] + [f"{labels[c]} {p[0]}" for c in libs for p in POINTS]
        sections += [f"### {title}", ""] + table_rows(header, rows) + [""]
    return three_state_notes(keys) + sections


def three_state_notes(keys):
    """How the enable and disable delays are taken, for a cell with such arcs."""
    enables = sorted({(related, output) for (related, output, _, _), name in keys
                      if name == "three_state_disable"})
    if not enables:
        return []
    pins = ", ".join(related for related, _ in enables)
    return [
        f"An enable delay (Z to 1, Z to 0) runs from {pins} at 50% to the output at 50%, the "
        "output starting from the other rail. A disable delay (0 to Z, 1 to Z) runs from "
        f"{pins} at 50% until the current the cell drives into an output held at half VDD "
        "falls to a tenth of its value before the edge. It does not depend on the load, so "
        "points a and b are equal, and it may be negative when a slow edge turns the driver "
        "off before it crosses 50%. The Liberty repeats it in the disable arc's transition "
        "tables; a released output makes no edge, so the transition table leaves it out.",
        ""]


def energy_section(cell, libs, labels):
    order = {p.name: k for k, p in enumerate(cell.pins)}
    keys = set()
    for library, lib_cell, _ in libs.values():
        for energy in lib_cell.energies:
            if energy.related not in order or energy.output not in order:
                raise DatasheetError(f"{library.path}: {cell.name} internal_power of "
                                     f"{energy.related} on {energy.output}: pin not in the "
                                     "cell table")
            keys.add((energy.related, energy.output, energy.when))
    if not keys:
        raise DatasheetError(f"{cell.name}: no internal_power in the Liberty files")
    _, slew, load = ENERGY_POINT
    rows = []
    for related, output, when in sorted(keys, key=lambda k: (order[k[1]], order[k[0]],
                                                            k[2] != "", k[2])):
        row = [f"{related} to {output}", when]
        for corner, (library, lib_cell, scale) in libs.items():
            try:
                energy = lib_cell.energy(related, output, when)
            except libread.LibertyError as exc:
                raise DatasheetError(f"{library.path}: {exc}") from exc
            for table_name in ("rise_power", "fall_power"):
                what = (f"{library.path}: {cell.name} internal_power of {related} on {output}"
                        + (f" when {when}" if when else "") + f" {table_name}")
                if table_name not in energy.tables:
                    raise DatasheetError(f"{what}: missing")
                table = energy.tables[table_name]
                value = table.values.flat[0] if table.values.size == 1 else \
                    at(table, slew, load, scale, what)
                row.append(sig3(value * scale["energy"] / 1e-15))
        rows.append(row)
    header = ["arc", "when"] + [f"{labels[c]} {edge} (fJ)" for c in libs
                                for edge in ("rise", "fall")]
    enables = sorted({pin for _, (_, _, pins) in functions(cell).items() for pin in pins})
    note = [f"Energy drawn inside the cell per output edge at point {ENERGY_POINT[0]} "
            f"({ENERGY_POINT[1]} ns, {ENERGY_POINT[2]:g} fF), the load's own charge left out "
            "as Liberty defines it.", ""]
    if enables:
        note += [f"The energy of {', '.join(enables)} is that of enabling the output: rise is "
                 "Z to 1, fall is Z to 0.", ""]
    return ["## Internal energy", ""] + note + table_rows(header, rows) + [""]


def leakage_section(cell, libs, labels):
    states = []
    for library, lib_cell, _ in libs.values():
        if not lib_cell.leakage_states:
            raise DatasheetError(f"{library.path}: {cell.name} has no leakage_power states")
        states += [s for s in lib_cell.leakage_states if s not in states]
    per_corner = {}
    for corner, (library, lib_cell, scale) in libs.items():
        missing = [s for s in states if s not in lib_cell.leakage_states]
        if missing:
            raise DatasheetError(f"{library.path}: {cell.name} has no leakage state "
                                 f"{', '.join(missing)}")
        per_corner[corner] = {s: lib_cell.leakage_states[s] * scale["leakage"] / 1e-9
                              for s in states}
    rows = [["mean of the states"] + [sig3(sum(v.values()) / len(v)) for v in per_corner.values()]]
    rows += [[state] + [sig3(per_corner[c][state]) for c in libs] for state in states]
    header = ["state"] + [f"{labels[c]} (nW)" for c in libs]
    lines = ["## Leakage", ""] + table_rows(header, rows) + [""]
    for out, (cond, _, _) in functions(cell).items():
        if cond:
            lines += [f"{out} floats in the states with {condition_text(cond)}.", ""]
    return lines


def signoff_section(items, report_path):
    """One row a check: how many of the cell's items have each status."""
    lines = ["## Signoff items of this cell", ""]
    if not items:
        return lines + [f"{report_path} gives no item of this cell.", ""]
    counts = {}
    for check, _, status in items:
        counts.setdefault(check, {}).setdefault(status, 0)
        counts[check][status] += 1
    rows = [(check, ", ".join(f"{n} {status}" for status, n in sorted(statuses.items())))
            for check, statuses in counts.items()]
    return lines + table_rows(["check", "items of this cell"], rows) + [""]


# --- the page ----------------------------------------------------------------------------------

def check_cell(name):
    if name not in CELLS:
        raise DatasheetError(f"{name} is not in the cell table")
    cell = CELLS[name]
    if not cell.built:
        raise DatasheetError(f"{name} is not built yet (cell table)")
    if cell.kind == "tap" or not cell.function:
        raise DatasheetError(f"{name} has no logic, so no datasheet")
    return cell


def make_page(name, report_path, lib_dir, commit, limits=LIMITS):
    """The page of one cell: function, size and pins from the cell table; area and the status of
    the cell's own signoff items from the report (design review, finding 5); pin capacitance,
    delay, transition, internal energy and leakage from lib_dir/opal_CORNER.lib for each
    locked corner. Only its 'Run:' line differs between runs of the same sources."""
    cell = check_cell(name)
    report = read_report(report_path)
    cell_area = area(report, report_path, name)
    items = signoff_items(report, report_path, name)
    names = corners(limits)
    libs = load_corners(lib_dir, names, name)
    labels = {corner: corner.split("_")[0] for corner in names}
    if len(set(labels.values())) != len(labels):
        raise DatasheetError(f"corner names {', '.join(names)} do not have distinct first words")
    first = next(iter(libs.values()))[0]
    missing = [k for k in THRESHOLDS if k not in first.header]
    if missing:
        raise DatasheetError(f"{first.path}: no {', '.join(missing)} in the library header")
    delay_pct = float(first.header["output_threshold_pct_rise"])
    slew_low = float(first.header["slew_lower_threshold_pct_rise"])
    slew_high = float(first.header["slew_upper_threshold_pct_rise"])

    width = template.width_of(cell.bits)
    height = round(cell.slices * template.SLICE_HEIGHT, 3)
    corner_text = ", ".join(f"{labels[c]} is {c}" for c in names)
    points = ", ".join(f"{label} = ({slew} ns, {load:g} fF)" for label, slew, load in POINTS)
    lines = [
        f"# {name}",
        "",
        f"Generated by `make reports` ({WRITER}) from the cell table, the Liberty files and "
        "signoff's report; do not edit.",
        f"Run: `signoff run signoff/{report['name']}.toml` (verdict {report['verdict']}), then "
        f"`make reports`, sources at commit {commit}.",
        "",
        f"Function `{cell.function}` (Verilog, from the cell table).",
        "",
        "| bit pitches x slices | width (um) | height (um) | area (um2) |",
        "|---|---|---|---|",
        f"| {cell.bits} x {cell.slices} | {width:.2f} | {height:.2f} | {cell_area:.3f} |",
        "",
        f"Area is signoff's figure {name}.area_um2. Layout: [{name}.png](../build/datasheets/"
        f"{name}.png), drawn by KLayout in the kit's layer colours (made in build/, not "
        "committed).",
        "",
    ]
    lines += pins_section(cell, libs, labels)
    lines += [
        "## Timing",
        "",
        f"Liberty tables interpolated at three points of input transition and load: {points}. "
        f"Corners: {corner_text}. Delay from {delay_pct:g}% of the input swing to "
        f"{delay_pct:g}% of the output's, transition from {slew_low:g}% to {slew_high:g}%.",
        "",
    ]
    check_arcs(cell, libs)
    lines += timing_section(cell, libs, labels)
    lines += energy_section(cell, libs, labels)
    lines += leakage_section(cell, libs, labels)
    lines += signoff_section(items, report_path)
    return "\n".join(lines).rstrip("\n") + "\n"


# --- the picture -------------------------------------------------------------------------------

def render_picture(gds, png, cell_name, layer_props=None):
    """The cell's layout as a PNG, in the kit's layer colours, PICTURE_WIDTH pixels wide."""
    import klayout.db as db
    import klayout.lay as lay

    layer_props = layer_props or tech.layer_file()
    for path, what in ((gds, "GDS"), (layer_props, "layer properties")):
        if not os.path.isfile(path):
            raise DatasheetError(f"{what} missing: {path}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        raise DatasheetError(f"{gds}: no cell {cell_name}")
    view.cellview(index).cell_name = cell_name
    view.load_layer_props(layer_props)
    view.max_hier()
    box = layout.cell(cell_name).dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{gds}: cell {cell_name} is empty")
    box = box.enlarged(0.05 * box.width(), 0.05 * box.width())
    height = max(1, round(PICTURE_WIDTH * box.height() / box.width()))
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image_with_options(png, PICTURE_WIDTH, height, 0, 0, 0, box, False)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise DatasheetError(f"KLayout wrote no picture {png}")
    return png


# --- command -----------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m opal_slice.views.datasheet", description=__doc__,
        epilog="Writes OUT/CELL.md and OUT/CELL.png for each built cell with logic. A missing "
               "report, figure, Liberty file, cell, pin, table or GDS exits non-zero naming it; "
               "nothing is left out or written as zero in its place.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--report", default=os.path.join("build", "signoff", "opal", "report.json"))
    parser.add_argument("--lib-dir", default=os.path.join("build", "lib"))
    parser.add_argument("--gds-dir", default=os.path.join("build", "gds"))
    parser.add_argument("--out", default=os.path.join("build", "datasheets"))
    args = parser.parse_args(argv)
    commit = source_commit(("opal_slice", "xschem", "lib"), cwd=REPO)
    try:
        pages = {name: make_page(name, args.report, args.lib_dir, commit) for name in args.cells}
        for name in pages:
            gds = os.path.join(args.gds_dir, f"{name}.gds")
            if not os.path.isfile(gds):
                raise DatasheetError(f"GDS missing: {gds}")
        os.makedirs(args.out, exist_ok=True)
        for name, text in pages.items():
            path = os.path.join(args.out, f"{name}.md")
            with open(path, "w") as f:
                f.write(text)
            print(f"datasheet: wrote {path}")
            png = render_picture(os.path.join(args.gds_dir, f"{name}.gds"),
                                 os.path.join(args.out, f"{name}.png"), name)
            print(f"datasheet: wrote {png}")
    except (DatasheetError, tech.TechError) as exc:
        print(f"datasheet: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
