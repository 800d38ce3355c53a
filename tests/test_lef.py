"""The LEF writer (opal_slice/views/lef.py) on small GDS cells that these tests draw themselves."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # plain `pytest` finds the package as `python3 -m pytest` does

from opal_slice import tech, template  # noqa: E402
from opal_slice.views import lef  # noqa: E402

RAIL = template.RAIL_WIDTH
H = template.SLICE_HEIGHT
TAP_W = round(2 * template.SITE_WIDTH, 3)
MUX_W = template.width_of(1)


def num(value_um):
    """A number as the LEF writes it."""
    return lef.um(tech.to_dbu(round(value_um, 3)))


def rect(x0, y0, x1, y1):
    return f"RECT {num(x0)} {num(y0)} {num(x1)} {num(y1)} ;"


# --- drawing test cells ------------------------------------------------------------------------

def rails(width, height=H):
    """Metal1 rails centred on the bottom and top edges, each with its pin rectangle and label."""
    vss = (0, -RAIL / 2, width, RAIL / 2)
    vdd = (0, height - RAIL / 2, width, height + RAIL / 2)
    shapes = [("Metal1", vss), ("Metal1.pin", vss), ("Metal1", vdd), ("Metal1.pin", vdd)]
    labels = [("Metal1.text", "VSS", (width / 2, 0)), ("Metal1.text", "VDD", (width / 2, height))]
    return shapes, labels


def tap_cell():
    """opal_tap (pins VDD, VSS) with one obstruction: a Metal2 strap on no pin."""
    shapes, labels = rails(TAP_W)
    shapes.append(("Metal2", (0.38, 1.0, 0.58, 3.2)))
    return dict(name="opal_tap", width=TAP_W, height=H, shapes=shapes, labels=labels)


def mux_cell():
    """opal_mux2_1 with all its pins: data on Metal2 tracks, S on its Metal3 track, rails."""
    shapes, labels = rails(MUX_W)
    half = 0.1  # half a Metal2 / Metal3 wire
    for pin, track in (("A0", 1), ("A1", 3), ("Y", 6)):
        x = template.DATA_TRACKS[track - 1]
        box = (x - half, 1.0, x + half, 3.2)
        shapes += [("Metal2", box), ("Metal2.pin", box)]
        labels.append(("Metal2.text", pin, (x, 2.0)))
    y = template.control_y("S")
    s_box = (0, y - half, MUX_W, y + half)
    shapes += [("Metal3", s_box), ("Metal3.pin", s_box)]
    labels.append(("Metal3.text", "S", (1.0, y)))
    return dict(name="opal_mux2_1", width=MUX_W, height=H, shapes=shapes, labels=labels)


def draw(gds_dir, name, width, height, shapes=(), labels=(), boundary=True, file_name=None):
    """Write gds_dir/<file_name or name>.gds: top cell `name`, shapes and labels in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    if boundary:
        top.shapes(layout.layer(*tech.layer("prBoundary.boundary"))).insert(
            db.DBox(0, 0, width, height))
    for layer, (x0, y0, x1, y1) in shapes:
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(x0, y0, x1, y1))
    for layer, text, (x, y) in labels:
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.DText(text, x, y))
    os.makedirs(gds_dir, exist_ok=True)
    path = Path(gds_dir) / f"{file_name or name}.gds"
    layout.write(str(path))
    return path


def run_lef(tmp_path, *cells):
    """The writer as the flow runs it."""
    gds_dir, out = tmp_path / "gds", tmp_path / "lef"
    return subprocess.run(
        [sys.executable, "-m", "opal_slice.views.lef", *cells, "--gds-dir", str(gds_dir),
         "--out", str(out)],
        cwd=REPO, capture_output=True, text=True, timeout=120)


def write_ok(tmp_path, cell):
    draw(tmp_path / "gds", **cell)
    proc = run_lef(tmp_path, cell["name"])
    assert proc.returncode == 0, proc.stderr
    assert proc.stderr == ""
    return (tmp_path / "lef" / f"{cell['name']}.lef").read_text()


def refused(tmp_path, cell, *needles):
    """The writer refuses the cell: non-zero exit, the message names the fault, no LEF left."""
    draw(tmp_path / "gds", **cell)
    proc = run_lef(tmp_path, cell["name"])
    assert proc.returncode != 0
    for needle in needles:
        assert needle in proc.stderr, proc.stderr
    assert not (tmp_path / "lef" / f"{cell['name']}.lef").exists()
    return proc.stderr


# --- OpenROAD read-back ------------------------------------------------------------------------

READ_BACK_TCL = """\
read_lef {tech}
read_lef {site}
read_lef {cell}
set master [[ord::get_db] findMaster {name}]
if {{$master == "NULL"}} {{
  puts "missing master {name}"
  exit 1
}}
set pins [lsort [lmap term [$master getMTerms] {{$term getName}}]]
puts "master [$master getName] site [[$master getSite] getName]\
 size [$master getWidth] [$master getHeight] pins [join $pins ,]"
"""


def openroad_reads(tmp_path, name):
    """Read the kit tech LEF, the site LEF and the cell LEF with OpenROAD; return its summary.
    Any line it prints other than its INFO lines fails, and so does a missing openroad."""
    openroad = shutil.which("openroad")
    if openroad is None:
        pytest.fail("openroad not found on PATH: the LEF read-back cannot run")
    out = tmp_path / "lef"
    script = tmp_path / "read_back.tcl"
    script.write_text(READ_BACK_TCL.format(
        tech=tech.tech_lef_file(), site=out / lef.SITE_FILE, cell=out / f"{name}.lef", name=name))
    proc = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60)
    lines = (proc.stdout + proc.stderr).splitlines()
    assert proc.returncode == 0, "\n".join(lines)
    summary = [ln for ln in lines if ln.startswith("master ")]
    others = [ln for ln in lines if not ln.startswith("master ")
              and not re.match(r"\[INFO ODB-\d+\] ", ln)]
    assert others == [], "openroad printed more than INFO lines:\n" + "\n".join(others)
    assert len(summary) == 1, "\n".join(lines)
    return summary[0]


# --- good cells --------------------------------------------------------------------------------

def test_tap_cell_lef(tmp_path):
    text = write_ok(tmp_path, tap_cell())
    assert text == "\n".join([
        "# generated by opal_slice/views/lef.py from opal_tap.gds; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO opal_tap",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        "  FOREIGN opal_tap 0 0 ;",
        f"  SIZE {num(TAP_W)} BY {num(H)} ;",  # the boundary's, though the rails stick out
        "  SYMMETRY X Y ;",
        "  SITE opal_slice ;",
        "  PIN VDD",
        "    DIRECTION INOUT ;",
        "    USE POWER ;",
        "    SHAPE ABUTMENT ;",
        "    PORT",
        "      LAYER Metal1 ;",
        f"        {rect(0, H - RAIL / 2, TAP_W, H + RAIL / 2)}",
        "    END",
        "  END VDD",
        "  PIN VSS",
        "    DIRECTION INOUT ;",
        "    USE GROUND ;",
        "    SHAPE ABUTMENT ;",
        "    PORT",
        "      LAYER Metal1 ;",
        f"        {rect(0, -RAIL / 2, TAP_W, RAIL / 2)}",
        "    END",
        "  END VSS",
        "  OBS",
        "    LAYER Metal2 ;",
        f"      {rect(0.38, 1.0, 0.58, 3.2)}",
        "  END",
        "END opal_tap",
        "",
        "END LIBRARY",
        ""])
    assert openroad_reads(tmp_path, "opal_tap") == (
        f"master opal_tap site opal_slice size {tech.to_dbu(TAP_W)} {tech.to_dbu(H)} pins VDD,VSS")


def test_site_lef(tmp_path):
    write_ok(tmp_path, tap_cell())
    assert (tmp_path / "lef" / "opal_site.lef").read_text() == "\n".join([
        "# generated by opal_slice/views/lef.py from opal_slice/template.py; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "SITE opal_slice",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {num(template.SITE_WIDTH)} BY {num(template.SITE_HEIGHT)} ;",
        "END opal_slice",
        "",
        "END LIBRARY",
        ""])


def test_mux_pins_take_direction_and_layer_from_the_table(tmp_path):
    text = write_ok(tmp_path, mux_cell())
    pins = dict(re.findall(r"  PIN (\w+)\n(.*?)  END \1\n", text, re.S))
    assert list(pins) == ["A0", "A1", "S", "Y", "VDD", "VSS"]  # the table's order
    for name in ("A0", "A1", "S"):
        assert "DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT" in pins[name]
    assert "DIRECTION OUTPUT ;" in pins["Y"]
    assert "LAYER Metal3 ;" in pins["S"] and "LAYER Metal2 ;" in pins["Y"]
    y = template.control_y("S")
    assert rect(0, y - 0.1, MUX_W, y + 0.1) in pins["S"]
    assert "  OBS" not in text  # every drawn shape here is pin
    summary = openroad_reads(tmp_path, "opal_mux2_1")
    assert summary == (f"master opal_mux2_1 site opal_slice size {tech.to_dbu(MUX_W)} "
                       f"{tech.to_dbu(H)} pins A0,A1,S,VDD,VSS,Y")


def test_obs_is_merged_and_clipped_to_what_is_not_pin(tmp_path):
    cell = tap_cell()
    cell["shapes"] += [
        ("Metal1", (0.2, 0.0, 0.4, 1.5)),     # VSS strap off the rail: OBS above the pin only
        ("Metal3", (0.1, 1.0, 0.86, 1.2)),    # an L of two overlapping Metal3 shapes
        ("Metal3", (0.1, 1.0, 0.3, 2.5)),
        ("Metal2", (0.38, 1.0, 0.58, 3.2)),   # the Metal2 strap drawn twice: one RECT
    ]
    text = write_ok(tmp_path, cell)
    obs = text.split("  OBS\n")[1].split("  END\n")[0]
    assert obs == "\n".join([
        "    LAYER Metal1 ;",
        f"      {rect(0.2, RAIL / 2, 0.4, 1.5)}",
        "    LAYER Metal2 ;",
        f"      {rect(0.38, 1.0, 0.58, 3.2)}",
        "    LAYER Metal3 ;",
        f"      {rect(0.1, 1.0, 0.86, 1.2)}",
        f"      {rect(0.1, 1.2, 0.3, 2.5)}",
        ""])
    openroad_reads(tmp_path, "opal_tap")


def test_output_is_deterministic(tmp_path):
    """Shapes drawn in another order and a second run give the same bytes."""
    cell = tap_cell()
    first = write_ok(tmp_path / "a", cell)
    again = write_ok(tmp_path / "a", cell)
    cell = dict(cell, shapes=cell["shapes"][::-1], labels=cell["labels"][::-1])
    reordered = write_ok(tmp_path / "b", cell)
    assert first == again == reordered


def test_numbers_and_source_name():
    assert [lef.um(v) for v in (0, 4200, -220, 1005, -5, 3840, 12000)] == [
        "0", "4.2", "-0.22", "1.005", "-0.005", "3.84", "12"]
    assert lef.source_name(REPO / "build" / "gds" / "opal_tap.gds") == "build/gds/opal_tap.gds"
    assert lef.source_name("/elsewhere/gds/opal_tap.gds") == "opal_tap.gds"


# --- refusals ------------------------------------------------------------------------------------

def test_label_outside_any_pin_shape_fails(tmp_path):
    cell = tap_cell()
    cell["labels"][0] = ("Metal1.text", "VSS", (TAP_W / 2, 1.0))
    refused(tmp_path, cell, "label VSS on Metal1.text", "not inside any Metal1.pin shape")


def test_label_on_another_metal_than_its_pin_shape_fails(tmp_path):
    cell = tap_cell()
    cell["labels"][0] = ("Metal2.text", "VSS", (TAP_W / 2, 0))
    refused(tmp_path, cell, "not inside any Metal2.pin shape")


def test_pin_shape_without_label_fails(tmp_path):
    cell = tap_cell()
    cell["shapes"].append(("Metal1.pin", (0.2, 1.0, 0.4, 1.5)))
    refused(tmp_path, cell, "Metal1.pin shape at (0.2 1 0.4 1.5) has no label")


def test_missing_gds_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    proc = run_lef(tmp_path, "opal_tap")
    assert proc.returncode != 0
    assert "GDS missing" in proc.stderr and "opal_tap.gds" in proc.stderr
    assert not (tmp_path / "lef" / "opal_tap.lef").exists()


def test_height_not_whole_slices_fails(tmp_path):
    height = round(1.5 * H, 3)
    cell = tap_cell()
    shapes, labels = rails(TAP_W, height)
    cell.update(height=height, shapes=shapes, labels=labels)
    refused(tmp_path, cell, f"height {num(height)} um is not a whole number of {num(H)} um slices")


def test_height_other_than_the_tables_slices_fails(tmp_path):
    cell = tap_cell()
    shapes, labels = rails(TAP_W, 2 * H)
    cell.update(height=2 * H, shapes=shapes, labels=labels)
    refused(tmp_path, cell, "is 2 slice(s), the cell table says 1")


def test_width_not_whole_sites_fails(tmp_path):
    cell = tap_cell()
    width = TAP_W + 0.2
    shapes, labels = rails(width)
    cell.update(width=width, shapes=shapes, labels=labels)
    refused(tmp_path, cell, "is not a whole number of", "opal_slice sites")


def test_boundary_missing_fails(tmp_path):
    cell = tap_cell()
    cell["boundary"] = False
    refused(tmp_path, cell, "no rectangle on prBoundary.boundary")


def test_boundary_off_origin_fails(tmp_path):
    cell = tap_cell()
    cell["shapes"] = [(layer, (x0 + 0.48, y0, x1 + 0.48, y1))
                      for layer, (x0, y0, x1, y1) in cell["shapes"]]
    draw(tmp_path / "gds", **cell)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "opal_tap.gds"))
    layout.top_cell().transform(db.Trans(480, 0))  # boundary and all moved off 0,0
    layout.write(str(tmp_path / "gds" / "opal_tap.gds"))
    proc = run_lef(tmp_path, "opal_tap")
    assert proc.returncode != 0 and "does not start at the origin" in proc.stderr


def test_pin_not_in_cell_table_fails(tmp_path):
    cell = tap_cell()
    cell["shapes"].append(("Metal2.pin", (0.38, 1.0, 0.58, 3.2)))
    cell["labels"].append(("Metal2.text", "X", (0.48, 2.0)))
    refused(tmp_path, cell, "label 'X' on Metal2.text", "not a pin of opal_tap in the cell table")


def test_table_pin_not_drawn_fails(tmp_path):
    cell = tap_cell()
    cell["shapes"] = [s for s in cell["shapes"] if s[0] != "Metal1.pin" or s[1][1] > 0]
    cell["labels"] = [lb for lb in cell["labels"] if lb[1] != "VSS"]
    refused(tmp_path, cell, "no pin shape for VSS")


def test_pin_on_other_layer_than_the_table_fails(tmp_path):
    cell = mux_cell()
    y = template.control_y("S")
    cell["shapes"] = [(("Metal2.pin" if layer == "Metal3.pin" else layer), box)
                      for layer, box in cell["shapes"]]
    cell["labels"] = [(("Metal2.text" if text == "S" else layer), text, at)
                      for layer, text, at in cell["labels"]]
    assert any(box[1] < y < box[3] for layer, box in cell["shapes"] if layer == "Metal2.pin")
    refused(tmp_path, cell, "pin S is drawn on Metal2.pin, the cell table puts it on Metal3")


def test_one_pin_shape_with_two_names_fails(tmp_path):
    cell = tap_cell()
    cell["labels"].append(("Metal1.text", "VDD", (0.1, 0)))
    refused(tmp_path, cell, "holds labels of several pins: VDD, VSS")


def test_pins_of_two_nets_touching_fail(tmp_path):
    cell = tap_cell()
    cell["shapes"].append(("Metal1.pin", (0.2, RAIL / 2, 0.4, 1.5)))  # on top of the VSS rail
    cell["labels"].append(("Metal1.text", "VDD", (0.3, 1.0)))
    refused(tmp_path, cell, "Metal1.pin shapes of VDD and VSS touch or overlap")


def test_shapes_above_metal3_fail(tmp_path):
    cell = tap_cell()
    cell["shapes"].append(("Metal4", (0.1, 1.0, 0.86, 1.2)))
    refused(tmp_path, cell, "shapes on Metal4")


def test_no_cell_of_that_name_fails(tmp_path):
    draw(tmp_path / "gds", **dict(tap_cell(), name="other"), file_name="opal_tap")
    proc = run_lef(tmp_path, "opal_tap")
    assert proc.returncode != 0 and "has no cell named opal_tap" in proc.stderr


def test_one_bad_cell_fails_the_run_but_not_the_others(tmp_path):
    draw(tmp_path / "gds", **tap_cell())
    proc = run_lef(tmp_path, "opal_mux2_1", "opal_tap")
    assert proc.returncode != 0 and "opal_mux2_1: GDS missing" in proc.stderr
    assert (tmp_path / "lef" / "opal_tap.lef").exists()
