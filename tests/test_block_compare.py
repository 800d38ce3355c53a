"""Tests of the block comparison's readers (block/compare/report.py) on logs in tests/cases."""
import os

import pytest

from block.compare import report
from block.compare.report import CompareError

CASES = os.path.join(os.path.dirname(__file__), "cases", "block_compare")
OURS_SIZES = {"opal_mux2_1": (3.84, 4.2), "opal_tap": (0.96, 4.2)}
KIT_SIZES = {"sg13g2_mux2_1": (4.8, 3.78), "sg13g2_fill_2": (0.96, 3.78)}


def case(name):
    return os.path.join(CASES, name)


def test_our_figures_against_hand_figures():
    measure = report.parse_measure(case("ours.measure.txt"))
    figures = report.figures(measure, OURS_SIZES, taps={"opal_tap"})
    # hand: core (9.6 - 1.92) x (5.88 - 1.68) = 7.68 x 4.2 = 32.256 um2
    assert figures.core_area == pytest.approx(32.256)
    # hand: 2 x 3.84 x 4.2 = 32.256 um2 of logic, one tap 0.96 x 4.2 = 4.032 um2 apart
    assert figures.logic_area == pytest.approx(32.256)
    assert figures.tap_area == pytest.approx(4.032)
    assert (figures.logic, figures.taps, figures.fill, figures.instances) == (2, 1, 0, 3)
    # hand: 10.50 + 3.50 um of wire
    assert figures.wire == pytest.approx(14.0)
    path = measure.path
    assert (path.start, path.end) == ("s0", "y[1]")
    # hand: arrival 0.550 ns less the input delay 0.400 ns
    assert path.arrival == pytest.approx(0.55) and path.block_delay == pytest.approx(0.15)
    assert path.slack == pytest.approx(1.05)
    assert measure.partial == {"s0": ["m_1/S"]}


def test_kit_fill_is_not_cell_area():
    figures = report.figures(report.parse_measure(case("kit.measure.txt")), KIT_SIZES)
    # hand: 2 x 4.8 x 3.78 = 36.288 um2; the filler is counted, not added
    assert figures.cell_area == pytest.approx(36.288)
    assert (figures.logic, figures.taps, figures.fill) == (2, 0, 1)
    assert figures.wire == pytest.approx(20.0)


def test_shared_control_may_lack_parasitics_to_its_own_pin_only():
    ours = report.parse_measure(case("ours.measure.txt"))
    report.check_annotation(ours, {"s0": "S"})
    with pytest.raises(CompareError, match="net s0 has no parasitics to m_1/S"):
        report.check_annotation(ours, {})
    with pytest.raises(CompareError, match="m_1/S"):
        report.check_annotation(ours, {"s0": "A0"})


def test_unannotated_driver_fails():
    kit = report.parse_measure(case("kit.measure.txt"))
    kit.unannotated = 1
    with pytest.raises(CompareError, match="1 drivers without parasitics"):
        report.check_annotation(kit, {})


def test_missing_log_fails_naming_it():
    with pytest.raises(CompareError, match="measure log missing: .*none.measure.txt"):
        report.parse_measure(case("none.measure.txt"))


def test_log_that_stopped_early_fails():
    with pytest.raises(CompareError, match="no section worst_path"):
        report.parse_measure(case("no_path.measure.txt"))


def test_garbled_worst_path_fails():
    with pytest.raises(CompareError, match="no data arrival time"):
        report.parse_measure(case("garbled_path.measure.txt"))


def test_path_without_input_pins_fails(tmp_path):
    text = open(case("ours.measure.txt")).read().replace(
        "                   0.030    0.000    0.420 ^ m_1/S (opal_mux2_1)\n", "")
    path = tmp_path / "no_input_pins.measure.txt"
    path.write_text(text)
    with pytest.raises(CompareError, match="each cell's input and output pin"):
        report.parse_measure(str(path))


def test_garbled_wire_line_fails():
    with pytest.raises(CompareError, match="wire length line not understood: Metal3"):
        report.parse_measure(case("garbled_wire.measure.txt"))


def test_size_not_in_lef_or_not_the_routed_one_fails():
    measure = report.parse_measure(case("kit.measure.txt"))
    with pytest.raises(CompareError, match="no LEF SIZE of sg13g2_fill_2"):
        report.figures(measure, {"sg13g2_mux2_1": (4.8, 3.78)})
    with pytest.raises(CompareError, match="sg13g2_mux2_1: LEF SIZE 4.32 x 3.78"):
        report.figures(measure, dict(KIT_SIZES, sg13g2_mux2_1=(4.32, 3.78)))


def test_orfs_reports():
    assert report.orfs_slack(case("6_finish.rpt")) == pytest.approx(0.90)
    with pytest.raises(CompareError, match="no worst slack"):
        report.orfs_slack(case("garbled_6_finish.rpt"))
    with pytest.raises(CompareError, match="ORFS final report missing"):
        report.orfs_slack(case("none.rpt"))
    # the last count is the router's result
    assert report.route_violations(case("5_2_route.txt")) == 0


def test_document_rows_and_header():
    ours = report.parse_measure(case("ours.measure.txt"))
    kit = report.parse_measure(case("kit.measure.txt"))
    figures = (report.figures(ours, OURS_SIZES, {"opal_tap"}), report.figures(kit, KIT_SIZES))
    context = {
        "command": "python3 -m block.compare", "commit": "abc1234", "machine_cores": 8,
        "cores": 4, "figures": figures, "corner": "typ_1p20V_25C", "utilisation": "50",
        "buffered": False, "layers": "Metal2 to Metal4", "rules": "rules", "work": "build/x",
        "sdc": ["set_load 0.006 [all_outputs]"], "our_lib": "ours.lib", "kit_lib": "kit.lib",
        "orfs_slack": 0.9, "runs": [("kit", "ORFS", "make", "6_final.odb")], "tools": "t",
        "pictures": ["a.png", "b.png"],
    }
    text = report.render(ours, kit, context)
    assert "Generated by `make compare-block`" in text.splitlines()[2]
    # hand: 32.256 / (9.6 x 7.56 = 72.576) = 0.444; 14.0 / 20.0 = 0.700; 0.15 / 0.2 = 0.750
    assert "| core area (um2) | 32.26 | 72.58 | 0.444 |" in text
    assert "| routed signal wire length (um) | 14.00 | 20.00 | 0.700 |" in text
    assert "| input to output, input driver included (ns) | 0.150 | 0.200 | 0.750 |" in text
    assert "| cell area, taps (um2) | 4.03 | 0.00 | n/a |" in text
    assert "m_1 (opal_mux2_1, S to Y, 0.130 ns)" in text
