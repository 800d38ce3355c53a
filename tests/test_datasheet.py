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


# --- a three-state cell --------------------------------------------------------------------------
# Every table of tests/cases/views/three_state is a + b * slew + c * load (ns, pF), times 1.5 at
# the slow corner, so interpolation is exact.
THREE = CASES / "three_state"


def three_page(lib_dir=THREE):
    return datasheet.make_page("opal_einvn_1", str(THREE / "report.json"), str(lib_dir), "abc1234")


def three_copy(tmp_path, old, new, corners=("typ_1p20V_25C", "slow_1p08V_125C"), anchor=""):
    """The case libraries with old replaced by new (the first after anchor) at these corners."""
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        text = (THREE / f"opal_{corner}.lib").read_text()
        if corner in corners:
            at = text.index(anchor)
            assert old in text[at:], old
            text = text[:at] + text[at:].replace(old, new, 1)
        (tmp_path / f"opal_{corner}.lib").write_text(text)
    return tmp_path


def test_three_state_delays_by_output_edge():
    text = three_page()
    # Z to 1 at a, b, c: 0.03 + 0.02 + 0.03, 0.03 + 0.02 + 0.15, 0.03 + 0.1 + 0.15; slow x 1.5
    assert delay_rows(text, "TE_B to Z", "Z to 1") == ["0.0800", "0.200", "0.280",
                                                       "0.120", "0.300", "0.420"]
    # Z to 0 at a: 0.025 + 0.02 + 0.02
    assert delay_rows(text, "TE_B to Z", "Z to 0")[0] == "0.0650"
    # 0 to Z: 0.015 + 0.1 * slew, the same at a and b; 1 to Z: 0.004 + 0.02 * slew
    assert delay_rows(text, "TE_B to Z", "0 to Z") == ["0.0250", "0.0250", "0.0650",
                                                       "0.0375", "0.0375", "0.0975"]
    assert delay_rows(text, "TE_B to Z", "1 to Z")[:3] == ["0.00600", "0.00600", "0.0140"]
    assert delay_rows(text, "A to Z", "rise")[0] == "0.0700"
    # the disable arc's transition tables repeat its delay: not shown
    transitions = [r[2] for r in rows(text, "### Transition (ns)")[2:]]
    assert transitions == ["rise", "fall", "Z to 1", "Z to 0"]
    assert "falls to a tenth" in text and "does not depend on the load" in text


def test_three_state_output_pin_and_notes():
    text = three_page()
    assert row(text, "## Pins", "Z")[1:] == ["output (three-state)", "Metal2", "1.80", "1.90"]
    assert row(text, "## Pins", "A")[1] == "input"
    assert ("Z floats while TE_B = 1 (Liberty three_state \"TE_B\"). Its capacitance is that of "
            "the output with the driver off, the mean of rising and falling: typ 1.70 and "
            "1.90 fF, slow 1.80 and 2.00 fF.") in text
    assert row(text, "## Internal energy", "TE_B to Z", "")[2:4] == ["5.00", "4.00"]
    assert "The energy of TE_B is that of enabling the output: rise is Z to 1" in text
    assert "Z floats in the states with TE_B = 1." in text
    # a cell without a three-state output says none of it
    mux = page()
    assert "three-state)" not in mux and "floats" not in mux and "a tenth" not in mux


def test_three_state_disable_arc_missing_fails(tmp_path):
    lib_dir = three_copy(tmp_path, "timing_type : three_state_disable;",
                         "timing_type : combinational_rise;")
    with pytest.raises(datasheet.DatasheetError,
                       match="three_state_disable arc TE_B to Z without a when missing"):
        three_page(lib_dir)


def test_three_state_enable_table_missing_at_one_corner_fails(tmp_path):
    lib_dir = three_copy(tmp_path, "fall_transition (delay_3x3)", "fall_transitions (delay_3x3)",
                         corners=("slow_1p08V_125C",), anchor="three_state_enable;")
    with pytest.raises(datasheet.DatasheetError,
                       match="slow_1p08V_125C.lib: opal_einvn_1 three_state_enable arc TE_B to Z "
                             "without a when has no fall_transition"):
        three_page(lib_dir)


def test_three_state_output_not_three_state_in_liberty_fails(tmp_path):
    lib_dir = three_copy(tmp_path, '      three_state : "TE_B";\n', "")
    with pytest.raises(datasheet.DatasheetError, match="pin Z has three_state 'none'"):
        three_page(lib_dir)


@pytest.mark.parametrize("key", ["capacitance", "fall_capacitance"])
def test_three_state_output_capacitance_missing_fails(tmp_path, key):
    lib_dir = three_copy(tmp_path, f"      {key} : ", "      max_transition : ",
                         anchor="pin (Z)")
    with pytest.raises(datasheet.DatasheetError, match=f"pin Z has no {key}"):
        three_page(lib_dir)


def test_combinational_arc_missing_at_both_corners_fails(tmp_path):
    # the mux's S to Y without a when given a when in both files: only arcs under a when are left
    old = 'related_pin : "S";\n        timing_sense : non_unate;\n        timing_type : combinational;'
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        text = (CASES / f"opal_{corner}.lib").read_text()
        assert text.count(old) == 1
        (tmp_path / f"opal_{corner}.lib").write_text(
            text.replace(old, old + '\n        when : "A0&A1";'))
    with pytest.raises(datasheet.DatasheetError,
                       match="combinational arc S to Y without a when missing"):
        page(lib_dir=tmp_path)


@pytest.mark.parametrize("values", ['"0.02, 0.03, 0.05"', '"0.03, 0.02, 0.01"'])
def test_disable_delay_that_depends_on_the_load_fails(tmp_path, values):
    # the first row of 0 to Z rising with the load or falling with it: the page's note would lie
    lib_dir = three_copy(tmp_path, '"0.02, 0.02, 0.02"', values, corners=("typ_1p20V_25C",),
                         anchor="three_state_disable;")
    with pytest.raises(datasheet.DatasheetError, match="disable delay that depends on the load"):
        three_page(lib_dir)
