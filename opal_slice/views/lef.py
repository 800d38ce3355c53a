"""LEF abstracts of the slice cells, read from their GDS."""
import argparse
import importlib
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from opal_slice import tech, template
from opal_slice.cells.table import CELLS

WRITER = "opal_slice/views/lef.py"
SITE_FILE = "opal_site.lef"
METALS = ("Metal1", "Metal2", "Metal3")
# Layers an abstract of Metal1..Metal3 cannot carry: a shape there would vanish from the LEF.
UPPER_LAYERS = ("Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2",
                "TopMetal2", "Metal4.pin", "Metal5.pin", "TopMetal1.pin", "TopMetal2.pin",
                "Metal4.text", "Metal5.text", "TopMetal1.text", "TopMetal2.text")
DBU_UM = 0.001  # our generators draw in 1 nm database units; LEF coordinates are written in um
REPO_ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
# Assemblies are blocks (architecture section 5): CLASS BLOCK, no SITE. Their pins follow from
# their rows, so their generators give their table entries.
ASSEMBLIES = {"opal_tile4x4": "opal_slice.cells.opal_tile4x4"}


class LefError(RuntimeError):
    """The GDS of a cell breaks a layout convention the abstract relies on."""


@dataclass
class Abstract:
    """What a LEF macro says about a cell, in database units (nm)."""
    name: str
    width: int
    height: int
    pins: dict = field(default_factory=dict)   # pin name -> {metal: [Box]}
    obs: dict = field(default_factory=dict)    # metal -> [Box]


def table_entry(name):
    """The cell table's entry of a cell, or an assembly's from its generator."""
    if name in ASSEMBLIES:
        return importlib.import_module(ASSEMBLIES[name]).table_entry()
    if name in CELLS:
        return CELLS[name]
    raise LefError(f"{name}: not a cell of the cell table (opal_slice/cells/table.py)")


def is_assembly(name):
    return name in ASSEMBLIES


# --- numbers -------------------------------------------------------------------------------

def um(dbu):
    """nm as a LEF number in um: at most 3 decimals, no trailing zeros, no '-0'."""
    whole, frac = divmod(abs(int(dbu)), 1000)
    text = str(whole) if frac == 0 else f"{whole}.{frac:03d}".rstrip("0")
    return "-" + text if dbu < 0 else text


def rect_key(box):
    return (box.bottom, box.left, box.top, box.right)


def rect_line(box):
    return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"


def at(box):
    """A box for a message, in um."""
    return f"({um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)})"


# --- reading the GDS -----------------------------------------------------------------------

def _index(layout, name):
    """Layer index of a kit layer in the layout, or None when the layout has no such layer."""
    layer, datatype = tech.layer(name)
    return layout.find_layer(layer, datatype)


def _region(layout, cell, name, top_only=False):
    index = _index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index) if top_only else cell.begin_shapes_rec(index))


def _texts(layout, cell, name, top_only=False):
    index = _index(layout, name)
    if index is None:
        return db.Texts()
    return db.Texts(cell.shapes(index) if top_only else cell.begin_shapes_rec(index))


def _rectangles(region, cell_name, layer_name):
    """A region cut into rectangles (horizontal bands); a non-Manhattan shape is refused."""
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            if not piece.is_box():
                raise LefError(f"{cell_name}: shape on {layer_name} at {at(polygon.bbox())} is "
                               "not Manhattan; the LEF writer writes RECTs only")
            boxes.append(piece.bbox())
    return sorted(set(boxes), key=rect_key)


def _check_grid(abstract):
    """Every LEF coordinate on the kit's manufacturing grid."""
    step = tech.to_dbu(tech.grid())
    shapes = [("boundary", db.Box(0, 0, abstract.width, abstract.height))]
    for pin, layers in abstract.pins.items():
        shapes += [(f"pin {pin} on {metal}.pin", b)
                   for metal, boxes in layers.items() for b in boxes]
    shapes += [(f"OBS on {metal}", b) for metal, boxes in abstract.obs.items() for b in boxes]
    for what, box in shapes:
        if any(v % step for v in (box.left, box.bottom, box.right, box.top)):
            raise LefError(f"{abstract.name}: {what} at {at(box)} is off the "
                           f"{um(step)} um manufacturing grid")


def _boundary(layout, cell, name):
    region = _region(layout, cell, "prBoundary.boundary", top_only=True)
    if region.is_empty():
        raise LefError(f"{name}: no rectangle on prBoundary.boundary; "
                       "the cell size is read from it")
    if region.count() != 1 or not region.is_box():
        raise LefError(f"{name}: prBoundary.boundary must hold exactly one rectangle, "
                       f"found {region.count()} shape(s) spanning {at(region.bbox())}")
    box = region.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{name}: prBoundary.boundary {at(box)} does not start at the origin 0,0")
    return box


def _check_size(name, box):
    cell = table_entry(name)
    slice_height = tech.to_dbu(template.SLICE_HEIGHT)
    site_width = tech.to_dbu(template.SITE_WIDTH)
    if box.height() % slice_height:
        raise LefError(f"{name}: height {um(box.height())} um is not a whole number of "
                       f"{um(slice_height)} um slices")
    slices = box.height() // slice_height
    if slices != cell.slices:
        raise LefError(f"{name}: height {um(box.height())} um is {slices} slice(s), "
                       f"the cell table says {cell.slices}")
    if box.width() % site_width:
        raise LefError(f"{name}: width {um(box.width())} um is not a whole number of "
                       f"{um(site_width)} um {template.SITE_NAME} sites")


def _pins(layout, cell, name):
    """pin name -> {metal: [Box]} from the .pin shapes and the labels inside them, of the top
    cell only: the cells inside an assembly keep their own."""
    table = table_entry(name)
    known = {p.name: p for p in table.pins}
    shapes, names_of = {}, {}
    for metal in METALS:  # every label first: a stray label says more than the shape it missed
        shapes[metal] = list(_region(layout, cell, f"{metal}.pin", top_only=True).each())
        names_of[metal] = [set() for _ in shapes[metal]]
        labels = sorted(_texts(layout, cell, f"{metal}.text", top_only=True).each(),
                        key=lambda t: (t.string, t.position().y, t.position().x))
        for label in labels:
            point = label.position()
            where = f"({um(point.x)} {um(point.y)})"
            if label.string not in known:
                raise LefError(f"{name}: label {label.string!r} on {metal}.text at {where} is not "
                               f"a pin of {name} in the cell table "
                               f"({', '.join(table.port_order)})")
            inside = [i for i, shape in enumerate(shapes[metal]) if shape.inside(point)]
            if not inside:
                raise LefError(f"{name}: label {label.string} on {metal}.text at {where} is not "
                               f"inside any {metal}.pin shape")
            for i in inside:
                names_of[metal][i].add(label.string)
    pins = {}
    for metal in METALS:
        for shape, names in sorted(zip(shapes[metal], names_of[metal]),
                                   key=lambda sn: rect_key(sn[0].bbox())):
            if not names:
                raise LefError(f"{name}: {metal}.pin shape at {at(shape.bbox())} has no label "
                               f"on {metal}.text inside it")
            if len(names) > 1:
                raise LefError(f"{name}: {metal}.pin shape at {at(shape.bbox())} holds labels of "
                               f"several pins: {', '.join(sorted(names))}")
            pin = next(iter(names))
            if known[pin].layer != metal:
                raise LefError(f"{name}: pin {pin} is drawn on {metal}.pin, the cell table puts "
                               f"it on {known[pin].layer}")
            pins.setdefault(pin, {}).setdefault(metal, db.Region()).insert(shape)
    missing = [p for p in table.port_order if p not in pins]
    if missing:
        raise LefError(f"{name}: no pin shape for {', '.join(missing)} (the cell table's pins are "
                       f"{', '.join(table.port_order)})")
    # Pins of two nets touching on one layer would be a short in the abstract.
    for metal in METALS:
        on_layer = sorted(p for p in pins if metal in pins[p])
        for i, a in enumerate(on_layer):
            for b in on_layer[i + 1:]:
                if not pins[a][metal].interacting(pins[b][metal]).is_empty():
                    raise LefError(f"{name}: {metal}.pin shapes of {a} and {b} touch or overlap")
    return pins


def read_abstract(name, gds_path):
    """The abstract of cell `name` from its GDS; LefError for every broken convention.

    The conventions of our generators that the GDS must keep:

    - a cell named `name` whose size is the one rectangle on prBoundary.boundary of its top
      cell, lower left at 0,0; rails and wells may stick out of it, SIZE is the boundary's;
    - the height the cell table's number of slices, the width a whole number of sites;
    - per pin, rectangles on Metal1.pin, Metal2.pin or Metal3.pin of the top cell (the layer
      the cell table gives), each with a label of the pin name on the same metal's .text layer
      inside it;
    - nothing on the layers above Metal3, which this abstract does not carry.
    """
    table_entry(name)
    if not os.path.isfile(gds_path):
        raise LefError(f"{name}: GDS missing: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as exc:
        raise LefError(f"{name}: cannot read {gds_path}: {exc}") from exc
    if abs(layout.dbu - DBU_UM) > 1e-9:
        raise LefError(f"{name}: {gds_path} has a database unit of {layout.dbu} um, "
                       f"the generators draw in {DBU_UM} um")
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{name}: {gds_path} has no cell named {name}")
    for upper in UPPER_LAYERS:
        region = _region(layout, cell, upper)
        texts = _texts(layout, cell, upper)
        if not region.is_empty() or not texts.is_empty():
            raise LefError(f"{name}: shapes on {upper}, above the Metal1..Metal3 this abstract "
                           "carries")
    box = _boundary(layout, cell, name)
    _check_size(name, box)
    pin_regions = _pins(layout, cell, name)

    abstract = Abstract(name, box.width(), box.height())
    for pin, layers in pin_regions.items():
        abstract.pins[pin] = {}
        for metal, region in layers.items():
            # each .pin rectangle as drawn; a .pin polygon is cut into rectangles
            boxes = set()
            for polygon in region.each():
                boxes.update(_rectangles(db.Region(polygon), name, f"{metal}.pin"))
            abstract.pins[pin][metal] = sorted(boxes, key=rect_key)
    # OBS: all other drawn Metal1..Metal3, pin nets' own wires included, merged per layer,
    # less the pin rectangles, cut into rectangles
    for metal in METALS:
        pins_here = db.Region()
        for layers in pin_regions.values():
            if metal in layers:
                pins_here += layers[metal]
        # merged() again: a boolean against an empty pin region hands back the shapes as drawn
        obs = (_region(layout, cell, metal) - pins_here).merged()
        if not obs.is_empty():
            abstract.obs[metal] = _rectangles(obs, name, metal)
    _check_grid(abstract)
    return abstract


# --- writing LEF -------------------------------------------------------------------------------

def _header(source):
    return [f"# generated by {WRITER} from {source}; do not edit",
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            ""]


def source_name(gds_path):
    """The GDS path for the header: relative to the repository, else the file name alone, so no
    machine's directories end up in a LEF."""
    path = os.path.abspath(gds_path)
    rel = os.path.relpath(path, REPO_ROOT)
    if rel.startswith(os.pardir + os.sep) or rel == os.pardir or os.path.isabs(rel):
        return os.path.basename(path)
    return rel.replace(os.sep, "/")


def macro_lef(abstract, source):
    """The macro's LEF text: pins as drawn, DIRECTION and USE from the cell table. Rectangles
    are sorted, so a rebuild is byte-equal."""
    cell = table_entry(abstract.name)
    block = is_assembly(abstract.name)
    lines = _header(source) + [
        f"MACRO {abstract.name}",
        "  CLASS BLOCK ;" if block else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {abstract.name} 0 0 ;",
        f"  SIZE {um(abstract.width)} BY {um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    if not block:
        lines.append(f"  SITE {template.SITE_NAME} ;")
    for pin in cell.pins:  # the table's order, which is the symbol's and the netlist's
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction.upper()} ;",
                  f"    USE {pin.use.upper()} ;"]
        if pin.use.upper() in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal in METALS:
            boxes = abstract.pins[pin.name].get(metal)
            if boxes:
                lines.append(f"      LAYER {metal} ;")
                lines += [f"        {rect_line(b)}" for b in boxes]
        lines += ["    END", f"  END {pin.name}"]
    if abstract.obs:
        lines.append("  OBS")
        for metal in METALS:
            if metal in abstract.obs:
                lines.append(f"    LAYER {metal} ;")
                lines += [f"      {rect_line(b)}" for b in abstract.obs[metal]]
        lines.append("  END")
    lines += [f"END {abstract.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def site_lef():
    width = tech.to_dbu(template.SITE_WIDTH)
    height = tech.to_dbu(template.SITE_HEIGHT)
    lines = _header("opal_slice/template.py") + [
        f"SITE {template.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        f"END {template.SITE_NAME}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def _write(path, text):
    # write then rename: a failed or interrupted run leaves no half-written LEF behind
    tmp = path + ".tmp"
    with open(tmp, "w", encoding="ascii", newline="\n") as f:
        f.write(text)
    os.replace(tmp, path)


def write_cell(name, gds_dir, out_dir):
    """Write OUT/CELL.lef; on a LefError, remove any older CELL.lef so none is mistaken for it."""
    gds_path = os.path.join(gds_dir, name + ".gds")
    lef_path = os.path.join(out_dir, name + ".lef")
    try:
        abstract = read_abstract(name, gds_path)
    except LefError:
        if os.path.exists(lef_path):
            os.remove(lef_path)
        raise
    _write(lef_path, macro_lef(abstract, source_name(gds_path)))
    return lef_path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m opal_slice.views.lef",
        description="Write LEF abstracts of slice cells from their GDS.",
        epilog="Reads GDS_DIR/CELL.gds and writes OUT/CELL.lef for each CELL, and "
               "OUT/opal_site.lef with the SITE of the slice template unless every CELL is an "
               "assembly (CLASS BLOCK, no SITE). A cell that breaks a layout convention gets "
               "no LEF, and the run exits non-zero naming it.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--gds-dir", default=os.path.join("build", "gds"))
    parser.add_argument("--out", default=os.path.join("build", "lef"))
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    # assemblies have no SITE: a run of assemblies alone leaves the site file, and what make
    # builds from it, as they are
    if not all(is_assembly(name) for name in args.cells):
        _write(os.path.join(args.out, SITE_FILE), site_lef())
    failed = 0
    for name in args.cells:
        try:
            path = write_cell(name, args.gds_dir, args.out)
        except (LefError, tech.TechError) as exc:
            print(f"lef: error: {exc}", file=sys.stderr)
            failed += 1
        else:
            print(f"lef: wrote {path}")
    if failed:
        print(f"lef: {failed} of {len(args.cells)} cell(s) failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
