"""opal_tile4x4: its generator's refusals, its size, instances and flipped rows, its views."""
import shutil
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import tech, template as T  # noqa: E402
from opal_slice.cells import opal_tile4x4 as tile  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.views import lef, xschem_export  # noqa: E402

GDS = REPO / "build" / "gds"
SLICE = tech.to_dbu(T.SLICE_HEIGHT)
WIDTH = round(4 * T.BIT_PITCH + 2 * 2 * T.SITE_WIDTH, 3)      # 4 x 3.84 + 2 x 0.96 um


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The tile drawn from the cells' GDS in build/gds, as `make` draws them."""
    for cell in set(tile.ROWS) | {tile.TAP}:
        assert (GDS / f"{cell}.gds").is_file(), f"no {cell}.gds in build/gds: run make gds first"
    out = tmp_path_factory.mktemp("tile")
    path = tile.build(str(out), str(GDS))
    layout = db.Layout()
    layout.read(path)
    return layout, layout.cell(tile.NAME), path


def instances(layout, top):
    return [(layout.cell(i.cell_index).name, i.trans) for i in top.each_inst()]


# --- refusals ------------------------------------------------------------------------------

def test_double_height_cell_on_flipped_row_refused():
    with pytest.raises(tile.TileError, match="would start on flipped slice 1"):
        tile.plan(["opal_mux2_1", "opal_ebufn_4", "opal_mux2_1"])


def test_rows_that_do_not_fill_four_slices_refused():
    with pytest.raises(tile.TileError, match="fill 3 slices"):
        tile.plan(["opal_mux2_1", "opal_mux2i_1", "opal_einvn_1"])


def test_slice_end_as_a_row_refused():
    with pytest.raises(tile.TileError, match="slice end"):
        tile.plan(["opal_tap", "opal_mux2i_1", "opal_einvn_1", "opal_mux2_1"])


def test_missing_cell_gds_refused(tmp_path):
    """Every cell but one in the GDS folder: the error names the missing file."""
    gds_dir = tmp_path / "gds"
    gds_dir.mkdir()
    cells = sorted(set(tile.ROWS) | {tile.TAP})
    missing = cells[0]
    for cell in cells[1:]:
        shutil.copy(GDS / f"{cell}.gds", gds_dir)
    with pytest.raises(tile.TileError, match=f"GDS of {missing} missing: .*{missing}.gds"):
        tile.build(str(tmp_path / "out"), str(gds_dir))
    assert not (tmp_path / "out" / f"{tile.NAME}.gds").exists()


# --- the layout ----------------------------------------------------------------------------

def test_size(built):
    layout, top, _ = built
    boundary = db.Region(top.shapes(layout.layer(*tech.layer("prBoundary.boundary"))))
    assert boundary.count() == 1
    assert boundary.bbox() == db.Box(0, 0, tech.to_dbu(WIDTH), tile.SLICES * SLICE)
    assert WIDTH == 17.28


def test_instance_count(built):
    layout, top, _ = built
    found = Counter(name for name, _ in instances(layout, top))
    expected = Counter({tile.TAP: 2 * tile.SLICES})
    for cell in tile.ROWS:
        expected[cell] += tile.BITS
    assert found == expected


def test_flipped_rows_mirrored(built):
    """Slices alternate from an unflipped slice 0: an instance on an odd slice is mirrored about
    its row's middle, so its lower edge stays on the row's lower edge."""
    layout, top, _ = built
    for name, trans in instances(layout, top):
        height = CELLS[name].slices * SLICE
        if trans.is_mirror():
            assert trans.angle == 0 and (trans.disp.y - height) % (2 * SLICE) == SLICE, name
        else:
            assert trans.angle == 0 and trans.disp.y % (2 * SLICE) == 0, name
        assert trans.disp.x % tech.to_dbu(T.SITE_WIDTH) == 0, f"{name} off the site grid"
    for start, cell in tile.row_starts(tile.ROWS):
        placed = [t for name, t in instances(layout, top)
                  if name == cell and (t.disp.y - (CELLS[cell].slices * SLICE
                                                   if t.is_mirror() else 0)) == start * SLICE]
        assert len(placed) == tile.BITS
        assert all(t.is_mirror() == (start % 2 == 1) for t in placed), f"row {start} ({cell})"


def test_control_lines_on_their_mirrored_tracks(built):
    """A row's control port lies on its role's track, mirrored in a flipped row."""
    layout, top, _ = built
    labels = {}
    for shape in top.shapes(layout.layer(*tech.layer("Metal3.text"))).each():
        labels[shape.text.string] = shape.text.y
    for start, cell in tile.row_starts(tile.ROWS):
        if CELLS[cell].slices != 1:
            continue
        for pin in (p for p in CELLS[cell].pins if p.layer == "Metal3"):
            want = start * SLICE + tech.to_dbu(T.control_y(pin.name, flipped=start % 2 == 1))
            assert labels[tile.port_name(pin.name, start)] == want


def test_every_port_labelled_in_the_top_cell(built):
    layout, top, _ = built
    found = set()
    for metal in ("Metal1", "Metal2", "Metal3"):
        for shape in top.shapes(layout.layer(*tech.layer(f"{metal}.text"))).each():
            found.add(shape.text.string)
    assert found == {p.name for p in tile.ports()}


# --- the views -----------------------------------------------------------------------------

def test_symbol_pin_order():
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{tile.NAME}.sym")
    assert pins == [p.name for p in tile.ports()]


def test_block_lef(built, tmp_path):
    _, _, path = built
    lef_path = lef.write_cell(tile.NAME, str(Path(path).parent), str(tmp_path))
    text = Path(lef_path).read_text()
    assert "  CLASS BLOCK ;\n" in text
    assert "SITE" not in text
    assert f"  SIZE {WIDTH:g} BY {tile.SLICES * T.SLICE_HEIGHT:g} ;\n" in text
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == [p.name for p in tile.ports()]
