"""The Liberty reader: cells, arcs by kind, tables and their interpolation, and failures."""
import pytest

from opal_slice import libread

LIB = """library (t) {
  time_unit : "1ns";
  lu_table_template (d) { variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2"); index_2 ("0.01, 0.03"); }
  cell (c) {
    area : 2.5;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (E) { direction : input; capacitance : 0.003; }
    pin (Z) { direction : output; function : "A"; three_state : "E";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (d) { values ("1.0, 3.0", "2.0, 6.0"); } }
      timing () { related_pin : "E"; timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (d) { values ("7.0, 7.0", "7.0, 7.0"); } }
    }
  }
}
"""


def write(tmp_path, text=LIB):
    path = tmp_path / "t.lib"
    path.write_text(text)
    return str(path)


def test_table_interpolates_between_points(tmp_path):
    cell = libread.load(write(tmp_path)).cell("c")
    table = cell.arc("A", "Z").tables["cell_rise"]
    # halfway in slew (1.0 -> 2.0 and 3.0 -> 6.0), halfway in load: (1.5 + 4.5) / 2
    assert table.at(0.15, 0.02) == pytest.approx(3.0)
    assert table.at(0.1, 0.01) == pytest.approx(1.0)


def test_point_just_past_the_table_fails(tmp_path):
    table = libread.load(write(tmp_path)).cell("c").arc("A", "Z").tables["cell_rise"]
    with pytest.raises(libread.LibertyError, match="outside the table"):
        table.at(0.2001, 0.02)
    with pytest.raises(libread.LibertyError, match="outside the table"):
        table.at(0.15, 0.0099)


def test_arcs_are_found_by_kind(tmp_path):
    cell = libread.load(write(tmp_path)).cell("c")
    assert cell.arc("E", "Z", kind="three_state_enable").sense == "negative_unate"
    with pytest.raises(libread.LibertyError, match="no combinational arc E -> Z"):
        cell.arc("E", "Z")


def test_missing_leakage_is_none_not_zero(tmp_path):
    cell = libread.load(write(tmp_path)).cell("c")
    assert cell.area == 2.5 and cell.leakage is None


def test_missing_garbled_or_without_the_cell_fails(tmp_path):
    with pytest.raises(libread.LibertyError, match="missing"):
        libread.load(str(tmp_path / "none.lib"))
    with pytest.raises(libread.LibertyError, match="not readable"):
        libread.load(write(tmp_path, LIB.replace("cell (c) {", "cell (c) {{")))
    with pytest.raises(libread.LibertyError, match="no cell d"):
        libread.load(write(tmp_path), cells=["d"])
