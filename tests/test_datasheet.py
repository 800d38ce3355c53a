"""The datasheet writer (opal_slice/views/datasheet.py) on the small files of tests/cases/views."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # plain `pytest` finds the package as `python3 -m pytest` does

from opal_slice import libread, tech  # noqa: E402
from opal_slice.views import datasheet  # noqa: E402

CASES = REPO / "tests" / "cases" / "views"
REPORT = CASES / "report.json"


def page(report=REPORT, lib_dir=CASES):
    return datasheet.make_page("opal_mux2_1", str(report), str(lib_dir), "abc1234")


def rows(text, heading):
    """Table rows, as lists of cells, of the section under a heading."""
    section = text.split(heading + "\n", 1)[1].split("\n#", 1)[0]
    return [[c.strip() for c in line.strip("|").split("|")]
            for line in section.splitlines() if line.startswith("|")]


def row(text, heading, *first):
    """The first row of a section whose first cells are these."""
    for cells in rows(text, heading):
        if cells[:len(first)] == list(first):
            return cells
    raise AssertionError(f"no row {first} under {heading}")


def delay_rows(text, arc, edge, when=""):
    return row(text, "### Delay (ns)", arc, when, edge)[3:]


def test_page_numbers_at_the_three_points():
    text = page()
    # hand check, A0 to Y cell_rise at typ (table A0_RISE_TYP of the case file):
    # a (0.1 ns, 10 fF): slew and load both 1/3 into their cells,
    #   0.030*4/9 + 0.060*2/9 + 0.045*2/9 + 0.075*1/9 = 0.0450
    # b (0.1 ns, 50 fF): load halfway from 0.02 to 0.08, rows 0.0725 and 0.1025, 2/3 : 1/3 = 0.0825
    # c (0.5 ns, 50 fF): slew halfway from 0.2 to 0.8, rows 0.1025 and 0.2000 = 0.15125 -> 0.151
    assert delay_rows(text, "A0 to Y", "rise")[:3] == ["0.0450", "0.0825", "0.151"]

    # every other figure is the table's own interpolation at the same points
    typ = libread.load(str(CASES / "opal_typ_1p20V_25C.lib")).cell("opal_mux2_1")
    slow = libread.load(str(CASES / "opal_slow_1p08V_125C.lib")).cell("opal_mux2_1")
    fall = [datasheet.sig3(cell.arc("S", "Y").tables["cell_fall"].at(slew, load / 1000))
            for cell in (typ, slow) for _, slew, load in datasheet.POINTS]
    assert delay_rows(text, "S to Y", "fall") == fall
    assert delay_rows(text, "S to Y", "rise", when="!A0&A1")  # arcs with a when are listed too

    assert row(text, "## Pins", "A0")[3:] == ["2.10", "1.99"]          # fF at typ and slow
    assert row(text, "## Pins", "VDD")[3:] == ["supply", "supply"]
    # fJ at a: 0.0012 + 0.002 * 0.1 + 0.01 * 0.01 = 0.0015 pJ rising, 0.00128 pJ falling
    assert row(text, "## Internal energy", "A0 to Y", "")[2:4] == ["1.50", "1.28"]
    assert row(text, "## Leakage", "mean of the states")[1] == "0.246"  # nW: 246.35 pW
    assert "| 1 x 1 | 3.84 | 4.20 | 16.128 |" in text                   # area from the report
    items = "## Signoff items of this cell"
    assert row(text, items, "lvs")[1] == "2 pass"
    assert row(text, items, "arcs")[1] == "1 error, on the pending list"
    assert "opal_mux2_10" not in text


def test_page_is_the_same_on_a_rebuild_but_for_the_run_line():
    first, second = page(), datasheet.make_page("opal_mux2_1", str(REPORT), str(CASES), "def5678")
    assert first != second
    assert [l for l in first.splitlines() if not l.startswith("Run:")] == \
        [l for l in second.splitlines() if not l.startswith("Run:")]


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="signoff report missing"):
        page(report=tmp_path / "report.json")


def test_missing_area_figure_fails(tmp_path):
    report = json.loads(REPORT.read_text())
    del report["figures"]["opal_mux2_1.area_um2"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="figure opal_mux2_1.area_um2 missing"):
        page(report=path)


def test_report_without_checks_fails(tmp_path):
    report = json.loads(REPORT.read_text())
    del report["checks"]
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no checks"):
        page(report=path)


def test_missing_liberty_file_fails(tmp_path):
    shutil.copy(CASES / "opal_typ_1p20V_25C.lib", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="opal_slow_1p08V_125C.lib"):
        page(lib_dir=tmp_path)


def test_cell_missing_from_liberty_fails():
    with pytest.raises(datasheet.DatasheetError, match="no cell opal_mux2_1"):
        page(lib_dir=CASES / "no_cells")


def test_command_fails_naming_the_missing_input(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "opal_slice.views.datasheet", "--report", str(REPORT),
         "--lib-dir", str(CASES), "--gds-dir", str(tmp_path / "nokit"), "--out",
         str(tmp_path / "out"), "opal_mux2_1"], cwd=REPO, capture_output=True, text=True)
    assert result.returncode != 0
    assert "GDS missing" in result.stderr and "opal_mux2_1.gds" in result.stderr
    assert not (tmp_path / "out").exists()


def test_picture_of_a_small_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opal_picture")
    for name, box in (("Metal1", (0, 0, 3840, 440)), ("Metal2", (460, 0, 500, 4200)),
                      ("Activ", (300, 600, 3500, 1300))):
        layer, datatype = tech.layer(name)
        top.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    gds = tmp_path / "opal_picture.gds"
    layout.write(str(gds))
    png = tmp_path / "opal_picture.png"
    datasheet.render_picture(str(gds), str(png), "opal_picture")
    assert png.stat().st_size > 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_picture_of_a_missing_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    gds = tmp_path / "other.gds"
    layout.write(str(gds))
    with pytest.raises(datasheet.DatasheetError, match="no cell opal_picture"):
        datasheet.render_picture(str(gds), str(tmp_path / "x.png"), "opal_picture")
