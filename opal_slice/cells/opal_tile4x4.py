"""opal_tile4x4: four bit pitches by four slices of central cells, slice ends at both sides."""
import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from opal_slice import tech, template as T
from opal_slice.cells.table import CELLS, VDD, VSS, Cell, Pin
from opal_slice.views import lef

NAME = "opal_tile4x4"
BITS = 4
SLICES = 4
TAP = "opal_tap"

# The rows from the bottom, one cell name each; a row of a cell two slices high takes two
# slices. Slice 0 is unflipped and the slices alternate, as a placer keeps them. The schematic
# xschem/opal_tile4x4.sch and its symbol follow this list.
ROWS = ["opal_mux2_1", "opal_mux2i_1", "opal_ebufn_4"]


class TileError(RuntimeError):
    """The rows cannot make the tile, or a cell it is made of is missing or broken."""


@dataclass(frozen=True)
class Placed:
    """One instance: lower left corner of its boundary in nm, flipped rows mirrored in y."""
    name: str
    cell: str
    x: int
    y: int
    flipped: bool
    row: int          # the slice the row starts in, which names its ports
    bit: int | None   # None for a slice end
    height: int

    def trans(self):
        # mirrored about the row's middle: x axis mirror, then up by the cell's height
        if self.flipped:
            return db.Trans(0, True, self.x, self.y + self.height)
        return db.Trans(0, False, self.x, self.y)


def dbu(um):
    return tech.to_dbu(round(um, 3))


def row_starts(rows):
    """(first slice, cell) of each row; refuses what a placer would refuse."""
    starts, slice_index = [], 0
    for cell in rows:
        if cell not in CELLS:
            raise TileError(f"{cell}: not a cell of the cell table (opal_slice/cells/table.py)")
        entry = CELLS[cell]
        if entry.kind == "tap":
            raise TileError(f"{cell}: a slice end is no row of the tile; the tile adds {TAP}")
        if entry.bits != 1:
            raise TileError(f"{cell}: {entry.bits} bit pitches wide; the tile's rows are of "
                            "central cells one bit pitch wide")
        if entry.slices > 1 and slice_index % 2:
            raise TileError(f"{cell} is {entry.slices} slices high and would start on flipped "
                            f"slice {slice_index}; a double-height cell starts on an unflipped "
                            "slice")
        starts.append((slice_index, cell))
        slice_index += entry.slices
    if slice_index != SLICES:
        raise TileError(f"the rows {rows} fill {slice_index} slices, the tile has {SLICES}")
    return starts


def plan(rows=ROWS):
    """Every instance of the tile, and its size (width, height) in nm."""
    slice_height = dbu(T.SLICE_HEIGHT)
    tap_width = 2 * dbu(T.SITE_WIDTH)
    bit_width = dbu(T.BIT_PITCH)
    placed = []
    for start, cell in row_starts(rows):
        height = CELLS[cell].slices * slice_height
        y = start * slice_height
        for bit in range(BITS):
            placed.append(Placed(f"{cell}_r{start}_b{bit}", cell, tap_width + bit * bit_width, y,
                                 start % 2 == 1, start, bit, height))
        # a slice end at both ends of every slice, the double-height row's too
        for k in range(CELLS[cell].slices):
            s = start + k
            for side, x in (("left", 0), ("right", tap_width + BITS * bit_width)):
                placed.append(Placed(f"{TAP}_s{s}_{side}", TAP, x, s * slice_height, s % 2 == 1,
                                     start, None, slice_height))
    size = (2 * tap_width + BITS * bit_width, SLICES * slice_height)
    # origins on the site grid and the slice grid
    for p in placed:
        if p.x % dbu(T.SITE_WIDTH) or p.y % slice_height:
            raise TileError(f"{p.name} at ({p.x} nm, {p.y} nm) is off the site grid")
    return placed, size


def _kinds(cell):
    """Pins of a cell table entry by role: data (Metal2), control (Metal3), rails (Metal1)."""
    pins = CELLS[cell].pins
    return ([p for p in pins if p.layer == "Metal2"], [p for p in pins if p.layer == "Metal3"],
            [p for p in pins if p.layer == "Metal1"])


def port_name(pin, row, bit=None):
    return f"{pin}_r{row}" if bit is None else f"{pin}_r{row}_b{bit}"


def ports(rows=ROWS):
    """The tile's ports in the order of its symbol: row by row from the bottom, the data pins
    of bits 0 to 3, then the row's control lines; VDD and VSS last."""
    found = []
    for start, cell in row_starts(rows):
        data, control, _ = _kinds(cell)
        for bit in range(BITS):
            found += [Pin(port_name(p.name, start, bit), p.direction, p.layer) for p in data]
        found += [Pin(port_name(p.name, start), p.direction, p.layer) for p in control]
    return found + [VDD, VSS]


def table_entry(rows=ROWS):
    """The tile as a cell table entry: an assembly, with no function of its own."""
    return Cell(NAME, "", tuple(ports(rows)), bits=BITS, slices=SLICES, kind="assembly",
                built=True)


# --- reading the cells ----------------------------------------------------------------------

def read_cell(cell, gds_dir):
    """The cell's GDS as a layout, and its pins {name: [Box]}. The LEF writer's reader takes
    them, so a cell that breaks the template's conventions is refused here too."""
    path = os.path.join(gds_dir, f"{cell}.gds")
    if not os.path.isfile(path):
        raise TileError(f"{NAME}: GDS of {cell} missing: {path}")
    try:
        abstract = lef.read_abstract(cell, path)
    except lef.LefError as exc:
        raise TileError(f"{NAME}: {exc}") from exc
    layout = db.Layout()
    layout.read(path)
    pins = {pin: [box for boxes in layers.values() for box in boxes]
            for pin, layers in abstract.pins.items()}
    return layout, pins


# --- drawing ------------------------------------------------------------------------------

class PinShapes:
    """Pin shapes and labels of the tile's top cell, gathered per port."""

    def __init__(self):
        self.shapes = {}    # port -> (metal, Region)

    def add(self, port, metal, box):
        self.shapes.setdefault(port, (metal, db.Region()))[1].insert(box)

    def draw(self, layout, top):
        for port, (metal, region) in self.shapes.items():
            pin_layer = layout.layer(*tech.layer(f"{metal}.pin"))
            text_layer = layout.layer(*tech.layer(f"{metal}.text"))
            # one label on every separate piece: a rail of each slice boundary is its own piece
            for piece in region.merged().each():
                top.shapes(pin_layer).insert(piece)
                box = piece.bbox()
                top.shapes(text_layer).insert(db.Text(port, box.center().x, box.center().y))


def build(out_dir, gds_dir=os.path.join("build", "gds"), rows=ROWS):
    placed, (width, height) = plan(rows)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(NAME)

    # the cells, each read once and copied in under its own name
    cells, pins = {}, {}
    for cell in sorted({p.cell for p in placed}):
        source, pins[cell] = read_cell(cell, gds_dir)
        found = source.cell(cell)
        target = layout.create_cell(cell)
        target.copy_tree(found)
        cells[cell] = target.cell_index()

    # the instances, and their pins as the tile's ports
    pin_shapes = PinShapes()
    control_lines = set()
    for p in placed:
        trans = p.trans()
        top.insert(db.CellInstArray(cells[p.cell], trans))
        data, control, rails = _kinds(p.cell)
        for pin in data:
            for box in pins[p.cell][pin.name]:
                pin_shapes.add(port_name(pin.name, p.row, p.bit), pin.layer,
                               box.transformed(trans))
        for pin in control:
            for box in pins[p.cell][pin.name]:
                pin_shapes.add(port_name(pin.name, p.row), pin.layer, box.transformed(trans))
            control_lines.add(port_name(pin.name, p.row))
        for pin in rails:
            for box in pins[p.cell][pin.name]:
                pin_shapes.add(pin.name, pin.layer, box.transformed(trans))

    # a row's control line must be one piece from its first cell to its last
    x0, x1 = 2 * dbu(T.SITE_WIDTH), width - 2 * dbu(T.SITE_WIDTH)
    for port in sorted(control_lines):
        metal, region = pin_shapes.shapes[port]
        for piece in region.merged().each():
            box = piece.bbox()
            if box.left > x0 or box.right < x1:
                raise TileError(f"{NAME}: control line {port} on {metal} spans x = "
                                f"{box.left / 1000} to {box.right / 1000} um, not the row's "
                                f"cells from {x0 / 1000} to {x1 / 1000} um: not joined by "
                                "abutment")

    # boundary, pins and labels
    boundary = layout.layer(*tech.layer("prBoundary.boundary"))
    top.shapes(boundary).insert(db.Box(0, 0, width, height))
    pin_shapes.draw(layout, top)
    missing = [p.name for p in ports(rows) if p.name not in pin_shapes.shapes]
    if missing:
        raise TileError(f"{NAME}: no pin shape for {', '.join(missing)}")

    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{NAME}.gds")
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m opal_slice.cells.opal_tile4x4",
        description="Write OUT/opal_tile4x4.gds from the cells' GDS in GDS_DIR.")
    parser.add_argument("out", nargs="?", default=os.path.join("build", "gds"))
    parser.add_argument("--gds-dir", default=None, help="the cells' GDS (default: OUT)")
    args = parser.parse_args(argv)
    try:
        path = build(args.out, args.gds_dir or args.out)
    except (TileError, tech.TechError) as exc:
        print(f"{NAME}: error: {exc}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
