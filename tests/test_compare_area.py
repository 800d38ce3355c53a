"""Tests of the area comparison (opal_slice/compare/area.py)."""
import json

import pytest

from opal_slice.compare import area


def write_report(tmp_path, figures):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": figures}))
    return str(path)


def test_kit_mux2_size_matches_hand_figure():
    # hand check: the kit's sg13g2_mux2_1 is 4.80 um x 3.78 um = 18.144 um2
    w, h = area.kit_sizes(area.kit_cell_lef())["sg13g2_mux2_1"]
    assert (w, h) == (4.8, 3.78)
    assert w * h == pytest.approx(18.144)


def test_render_ratio_against_hand_figure(tmp_path):
    # hand check: 3.84 um x 4.20 um = 16.128 um2; 16.128 / 18.144 = 0.889
    report = write_report(tmp_path, {"opal_mux2_1.area_um2": 16.128, "opal_tap.area_um2": 4.032})
    text = area.render(area.our_areas(report), {"sg13g2_mux2_1": (4.8, 3.78)}, "abc", 2)
    row = [l for l in text.splitlines() if l.startswith("| opal_mux2_1")][0]
    assert "| 3.84 | 4.20 | 16.128 |" in row and row.endswith("| 0.889 |")


def test_missing_report_fails(tmp_path):
    with pytest.raises(area.CompareError, match="missing"):
        area.our_areas(str(tmp_path / "none.json"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(area.CompareError, match="no figures"):
        area.our_areas(str(path))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(area.CompareError, match="opal_mux2_1.area_um2"):
        area.our_areas(write_report(tmp_path, {"opal_tap.area_um2": 4.032}))


def test_missing_kit_cell_fails(tmp_path):
    report = write_report(tmp_path, {"opal_mux2_1.area_um2": 16.128})
    with pytest.raises(area.CompareError, match="sg13g2_mux2_1"):
        area.render(area.our_areas(report), {}, "abc", 2)


def test_garbled_kit_size_line_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO x\n  SIZE 4.8 3.78 ;\nEND x\n")
    with pytest.raises(area.CompareError, match="not understood"):
        area.kit_sizes(str(lef))
