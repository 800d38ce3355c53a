"""Tests of the kit comparison's Liberty figures (opal_slice/compare/timing.py and report.py)."""
import dataclasses
import os

import pytest

from opal_slice.cells import table
from opal_slice.compare import report, timing
from opal_slice.compare.area import CompareError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
# Both small libraries share one 3 x 3 grid, index_1 0.05 0.15 0.6 ns and index_2 0.005 0.015
# 0.06 pF, so that the comparison's points fall where interpolation is easy by hand.
OURS = os.path.join(CASES, "compare_opal_mux2_1.lib")
KIT = os.path.join(CASES, "compare_sg13g2_mux2_1.lib")
PAIR = timing.Pairing("opal_mux2_1", "sg13g2_mux2_1",
                      (("A0", "A0"), ("A1", "A1"), ("S", "S"), ("Y", "X")))


def figures(ours=OURS, kit=KIT):
    return {(f.section,) + f.label: f for f in timing.corner_figures(PAIR, ours, kit)}


def edited(tmp_path, path, old, new, count=1):
    text = open(path).read()
    assert text.count(old) >= count, old
    out = tmp_path / os.path.basename(path)
    out.write_text(text.replace(old, new, count))
    return str(out)


def test_delay_interpolated_by_hand():
    # (0.1 ns, 10 fF) is the middle of the first cell: (0.10 + 0.20 + 0.30 + 0.40) / 4 = 0.25 ns;
    # (0.5 ns, 50 fF) is 7/9 into the last cell both ways:
    # 0.40 + 7/9 * 0.60 = 0.8667 and 0.70 + 7/9 * 0.60 = 1.1667, then 0.8667 + 7/9 * 0.30 = 1.10 ns
    got = figures()
    assert got[("delay", "A0 to Y", "cell_rise", "0.1", "10")].ours == pytest.approx(250.0)
    assert got[("delay", "A0 to Y", "cell_rise", "0.1", "10")].kit == pytest.approx(500.0)
    assert got[("delay", "S to Y", "fall_transition", "0.5", "50")].ours == pytest.approx(1100.0)


def test_other_figures_by_hand():
    got = figures()
    # 0.003 pF and 0.0025 pF
    assert got[("capacitance", "A0")].ours == pytest.approx(3.0)
    assert got[("capacitance", "A0")].kit == pytest.approx(2.5)
    # states 100 and 300 pW (mean 200), stated 210; kit's 200, 200, 500 (mean 300), stated 310
    assert got[("leakage", "cell_leakage_power")].ours == pytest.approx(210.0)
    mean = got[("leakage", "mean of the states (2 ours, 3 kit's)")]
    assert (mean.ours, mean.kit) == (pytest.approx(200.0), pytest.approx(300.0))
    # 0.004 pF V2 = 4 fJ; fall 0.003 and 0.006 pJ
    assert got[("energy", "A1 to Y", "rise_power")].ours == pytest.approx(4.0)
    assert got[("energy", "A1 to Y", "fall_power")].kit == pytest.approx(6.0)
    both = got[("energy", "A1 to Y", "rise_power + fall_power")]
    assert (both.ours, both.kit) == (pytest.approx(7.0), pytest.approx(10.0))


def test_report_shows_hand_values_and_ratios(tmp_path):
    results = [(PAIR, {c: timing.corner_figures(PAIR, OURS, KIT) for c in timing.CORNERS})]
    text = report.render({"opal_mux2_1": 16.128}, {"sg13g2_mux2_1": (4.8, 3.78)}, results,
                         "abc", 2)
    lines = text.splitlines()
    assert "| A0 to Y | cell_rise | 0.1 | 10 | 250.0 | 500.0 | 0.500 | 250.0 | 500.0 | 0.500 |" \
        in lines
    assert "| A0 | 3.00 | 2.50 | 1.200 | 3.00 | 2.50 | 1.200 |" in lines
    assert any(l.startswith("| opal_mux2_1 | 3.84 | 4.20 | 16.128 |") for l in lines)
    assert "Pins by name, except that our Y is the kit's X." in lines
    assert [l for l in lines if l.startswith("Run:")] == [
        "Run: `signoff run signoff/opal.toml` then `make reports` "
        "(`python3 -m opal_slice.compare.report`), sources at commit abc, 2 cores."]


def test_kit_mux2_figure_by_hand():
    # the kit's A0 -> X cell_rise at (0.1 ns, 10 fF), between slews 0.0966 and 0.174 and loads
    # 0.001 and 0.0234 pF: rows 0.112718 0.182556 and 0.136505 0.207222;
    # tx = 0.0034 / 0.0774 = 0.04393, ty = 0.009 / 0.0224 = 0.40179;
    # 0.113763 + 0.40179 * (0.183640 - 0.113763) = 0.141838 ns
    corner = timing.CORNERS[0]
    got = {f.label: f for f in timing.corner_figures(PAIR, OURS, timing.kit_lib(corner))}
    assert got[("A0 to Y", "cell_rise", "0.1", "10")].kit == pytest.approx(141.838, abs=0.01)


def test_pairing_maps_the_kit_output():
    kit = timing._load(KIT, "sg13g2_mux2_1", "kit").cell("sg13g2_mux2_1")
    assert timing.pair("opal_mux2_1", kit) == PAIR


def test_pairing_missing_kit_input_fails(tmp_path):
    path = edited(tmp_path, KIT, "pin (A1)", "pin (B1)")
    kit = timing._load(path, "sg13g2_mux2_1", "kit").cell("sg13g2_mux2_1")
    with pytest.raises(CompareError, match="no input pin A1"):
        timing.pair("opal_mux2_1", kit)


def test_chain_of_kit_cells_is_refused(monkeypatch):
    cell = dataclasses.replace(table.CELLS["opal_mux2i_1"],
                               compared_with=(("sg13g2_mux2_1", "sg13g2_inv_1"),), built=True)
    monkeypatch.setitem(table.CELLS, "opal_mux2i_1", cell)
    with pytest.raises(CompareError, match="sg13g2_mux2_1 then sg13g2_inv_1"):
        timing.targets("opal_mux2i_1")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CompareError, match="our Liberty file missing"):
        timing.corner_figures(PAIR, str(tmp_path / "opal_typ_1p20V_25C.lib"), KIT)
    with pytest.raises(CompareError, match="kit Liberty file missing"):
        timing.corner_figures(PAIR, OURS, str(tmp_path / "nokit.lib"))


def test_missing_lib_folder_names_the_file(tmp_path):
    with pytest.raises(CompareError, match="opal_typ_1p20V_25C.lib"):
        timing.compare(str(tmp_path), kit_paths={c: KIT for c in timing.CORNERS})


def test_missing_cell_fails(tmp_path):
    path = edited(tmp_path, OURS, "cell (opal_mux2_1)", "cell (opal_mux2_2)")
    with pytest.raises(CompareError, match="no cell opal_mux2_1"):
        timing.corner_figures(PAIR, path, KIT)


def test_missing_arc_fails(tmp_path):
    path = edited(tmp_path, OURS, 'related_pin : "S";\n        timing_sense',
                  'related_pin : "A1";\n        timing_sense')
    with pytest.raises(CompareError, match="no arc S -> Y"):
        timing.corner_figures(PAIR, path, KIT)


def test_kit_arc_with_when_only_fails(tmp_path):
    path = edited(tmp_path, KIT, 'related_pin : "A0";\n        timing_sense',
                  'related_pin : "A0";\n        when : "!S";\n        timing_sense')
    with pytest.raises(CompareError, match="no arc A0 -> X"):
        timing.corner_figures(PAIR, OURS, path)


def test_missing_table_fails(tmp_path):
    path = edited(tmp_path, OURS, "rise_transition (delay_3x3)",
                  "rise_capacitance_range (delay_3x3)")
    with pytest.raises(CompareError, match="no rise_transition table"):
        timing.corner_figures(PAIR, path, KIT)


def test_missing_capacitance_fails(tmp_path):
    path = edited(tmp_path, OURS, "capacitance : 0.006;", "")
    with pytest.raises(CompareError, match="pin S has no capacitance"):
        timing.corner_figures(PAIR, path, KIT)


def test_missing_leakage_fails(tmp_path):
    path = edited(tmp_path, OURS, "cell_leakage_power : 210;", "")
    with pytest.raises(CompareError, match="no cell_leakage_power"):
        timing.corner_figures(PAIR, path, KIT)


def test_missing_energy_fails(tmp_path):
    path = edited(tmp_path, KIT, 'internal_power () {\n        related_pin : "S";',
                  'internal_power () {\n        related_pin : "S";\n        when : "A0";')
    with pytest.raises(CompareError, match="no internal_power of S on X"):
        timing.corner_figures(PAIR, OURS, path)


def test_garbled_liberty_fails(tmp_path):
    path = edited(tmp_path, OURS, "area : 16.128;", "area : 16.128 {")
    with pytest.raises(CompareError, match="not readable as Liberty"):
        timing.corner_figures(PAIR, path, KIT)


def test_table_of_the_wrong_size_fails(tmp_path):
    path = edited(tmp_path, OURS, '"0.9, 1, 1.3"', '"0.9, 1"')
    with pytest.raises(CompareError, match="opal_mux2_1 not understood"):
        timing.corner_figures(PAIR, path, KIT)


def test_other_thresholds_fail(tmp_path):
    path = edited(tmp_path, OURS, "slew_lower_threshold_pct_rise : 20;",
                  "slew_lower_threshold_pct_rise : 10;")
    with pytest.raises(CompareError, match="slew_lower_threshold_pct_rise differs"):
        timing.corner_figures(PAIR, path, KIT)


def test_point_just_past_the_grid_fails(tmp_path):
    # the last slew index at 0.5 ns holds the point (0.5 ns, 50 fF); at 0.4999 ns it is outside
    at_edge = edited(tmp_path, KIT, 'index_1 ("0.05, 0.15, 0.6");', 'index_1 ("0.05, 0.15, 0.5");')
    timing.corner_figures(PAIR, OURS, at_edge)
    past = edited(tmp_path, KIT, 'index_1 ("0.05, 0.15, 0.6");', 'index_1 ("0.05, 0.15, 0.4999");')
    with pytest.raises(CompareError, match="outside the table"):
        timing.corner_figures(PAIR, OURS, past)


def test_zero_kit_figure_fails(tmp_path):
    path = edited(tmp_path, KIT, "capacitance : 0.004;", "capacitance : 0;")
    results = [(PAIR, {c: timing.corner_figures(PAIR, OURS, path) for c in timing.CORNERS})]
    with pytest.raises(CompareError, match="zero"):
        timing.render(results)


def test_units_read_and_converted():
    lib = timing.libread.Library("x.lib", "x", {
        "time_unit": '"1ps"', "capacitive_load_unit": [1, "ff"], "voltage_unit": '"1mV"',
        "leakage_power_unit": '"1nW"'}, {})
    assert timing.units(lib) == {"time": pytest.approx(1e-12), "cap": pytest.approx(1e-15),
                                 "volt": pytest.approx(1e-3), "leakage": pytest.approx(1e-9)}


def test_garbled_unit_fails():
    lib = timing.libread.Library("x.lib", "x", {
        "time_unit": '"1 furlong"', "capacitive_load_unit": [1, "pf"], "voltage_unit": '"1V"',
        "leakage_power_unit": '"1pW"'}, {})
    with pytest.raises(CompareError, match="time_unit"):
        timing.units(lib)
    del lib.header["leakage_power_unit"]
    with pytest.raises(CompareError, match="no leakage_power_unit"):
        timing.units(lib)
