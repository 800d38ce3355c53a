"""Tests of the area comparison (opal_slice/compare/area.py)."""
import json

import pytest

from opal_slice.cells.table import BUILT, CELLS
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


# every built cell's figure, as signoff's report gives them
FIGURES = {f"{name}.area_um2": 16.128 * CELLS[name].slices for name in BUILT
           if CELLS[name].kind != "tap"}
FIGURES["opal_tap.area_um2"] = 4.032
KIT = {"sg13g2_mux2_1": (4.8, 3.78), "sg13g2_inv_1": (1.44, 3.78),
       "sg13g2_einvn_2": (4.32, 3.78), "sg13g2_ebufn_2": (4.8, 3.78),
       "sg13g2_ebufn_4": (7.2, 3.78)}


def test_render_ratio_against_hand_figure(tmp_path):
    # hand check: 3.84 um x 4.20 um = 16.128 um2; 16.128 / 18.144 = 0.889
    report = write_report(tmp_path, FIGURES)
    text = area.render(area.our_areas(report), KIT, "abc", 2)
    row = [l for l in text.splitlines() if l.startswith("| opal_mux2_1")][0]
    assert "| 3.84 | 4.20 | 16.128 |" in row and row.endswith("| 0.889 |")


def test_chain_areas_add(tmp_path):
    # hand check: 4.80 x 3.78 + 1.44 x 3.78 = 18.144 + 5.4432 = 23.5872 um2; 16.128 / 23.5872
    # = 0.684; the einvn: 4.32 x 3.78 = 16.3296, 16.128 / 16.3296 = 0.988
    text = area.render(area.our_areas(write_report(tmp_path, FIGURES)), KIT, "abc", 2)
    assert "| opal_mux2i_1 | 3.84 | 4.20 | 16.128 | sg13g2_mux2_1 (4.80 x 3.78) then " \
        "sg13g2_inv_1 (1.44 x 3.78) | 23.587 | 0.684 |" in text
    assert "| opal_einvn_1 | 3.84 | 4.20 | 16.128 | sg13g2_einvn_2 (4.32 x 3.78) | 16.330 " \
        "| 0.988 |" in text


def test_chain_missing_a_kit_cell_fails(tmp_path):
    sizes = {name: size for name, size in KIT.items() if name != "sg13g2_inv_1"}
    with pytest.raises(area.CompareError, match="sg13g2_inv_1"):
        area.render(area.our_areas(write_report(tmp_path, FIGURES)), sizes, "abc", 2)


def test_missing_report_fails(tmp_path):
    with pytest.raises(area.CompareError, match="missing"):
        area.our_areas(str(tmp_path / "none.json"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    with pytest.raises(area.CompareError, match="no figures"):
        area.our_areas(str(path))


def test_missing_figure_fails(tmp_path):
    for name in ("opal_mux2_1", "opal_einvn_1"):
        figures = {k: v for k, v in FIGURES.items() if k != f"{name}.area_um2"}
        with pytest.raises(area.CompareError, match=f"{name}.area_um2"):
            area.our_areas(write_report(tmp_path, figures))


def test_missing_kit_cell_fails(tmp_path):
    report = write_report(tmp_path, FIGURES)
    sizes = {name: size for name, size in KIT.items() if name != "sg13g2_mux2_1"}
    with pytest.raises(area.CompareError, match="sg13g2_mux2_1"):
        area.render(area.our_areas(report), sizes, "abc", 2)


def test_garbled_kit_size_line_fails(tmp_path):
    lef = tmp_path / "kit.lef"
    lef.write_text("MACRO x\n  SIZE 4.8 3.78 ;\nEND x\n")
    with pytest.raises(area.CompareError, match="not understood"):
        area.kit_sizes(str(lef))
