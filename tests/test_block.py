"""The block flow: description, placer and the Metal2 tracks of the placed and routed DEF."""
import os
import shutil

import pytest

from block import description, netlist, place, tracks
from opal_slice.cells.table import CELLS

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DP4 = os.path.join(REPO, "block", "opal_dp4.toml")
LEF = os.path.join(REPO, "lef")
ROUTED = os.path.join(REPO, "build", "block", "opal_dp4.def")
# Metal2 pins of opal_dp4: 4 bits of mux2 (3), mux2 (3), mux2i (3), einvn (2) and ebufn_4 (2)
# pins, and 24 block pins (a, b, c, d in; y and bus out)
PIN_SHAPES = 4 * (3 + 3 + 3 + 2 + 2) + 24

GOOD = """name = "t"
bits = 2
inputs = ["a", "b", "s"]
outputs = ["y"]
[[row]]
name = "r0"
cell = "opal_mux2_1"
data = { A0 = "a[{b}]", A1 = "b[{b}]", Y = "y[{b}]" }
control = { S = "s" }
"""


def write(tmp_path, text):
    path = tmp_path / "block.toml"
    path.write_text(text)
    return str(path)


# description

def test_dp4_nets_and_netlist():
    design = description.load(DP4)
    assert design.connections["sel_c_3"] == {"A0": "ab[3]", "A1": "c[3]", "Y": "y[3]", "S": "s1"}
    text = netlist.verilog(design, "block/opal_dp4.toml")
    assert "opal_mux2_1 sel_ab_0 (.A0(a[0]), .A1(b[0]), .S(s0), .Y(ab[0]));" in text
    assert "  wire [3:0] ab;" in text


def test_unknown_cell_fails_naming_it(tmp_path):
    with pytest.raises(description.DescriptionError, match="unknown cell opal_nand9"):
        description.load(write(tmp_path, GOOD.replace('"opal_mux2_1"', '"opal_nand9"')))


def test_net_with_no_driver_fails_naming_it(tmp_path):
    text = GOOD.replace('A1 = "b[{b}]"', 'A1 = "q[{b}]"')
    with pytest.raises(description.DescriptionError, match=r"net q\[0\] has no driver"):
        description.load(write(tmp_path, text))


def test_two_drivers_and_unread_input_fail(tmp_path):
    two = GOOD + GOOD[GOOD.index("[[row]]"):].replace('"r0"', '"r1"').replace(
        'A0 = "a[{b}]"', 'A0 = "y[{b}]"')
    with pytest.raises(description.DescriptionError, match="more than one driver"):
        description.load(write(tmp_path, two))
    unread = GOOD.replace('inputs = ["a", "b", "s"]', 'inputs = ["a", "b", "s", "z"]')
    with pytest.raises(description.DescriptionError, match="z is read by no cell"):
        description.load(write(tmp_path, unread))


def test_missing_or_garbled_description_fails(tmp_path):
    with pytest.raises(description.DescriptionError, match="missing"):
        description.load(str(tmp_path / "none.toml"))
    with pytest.raises(description.DescriptionError, match="not readable"):
        description.load(write(tmp_path, "[[row\n"))
    with pytest.raises(description.DescriptionError, match="no outputs"):
        description.load(write(tmp_path, GOOD.replace('outputs = ["y"]\n', "")))


# placer

def test_dp4_placement_rows_taps_and_flips():
    placement = place.place(description.load(DP4), LEF)
    by_name = {p.name: p for p in placement.components}
    assert by_name["sel_ab_1"].x - by_name["sel_ab_0"].x == 3840
    assert by_name["sel_c_0"].y - by_name["sel_ab_0"].y == 4200
    assert by_name["sel_c_0"].orient == "FS" and by_name["sel_ab_0"].orient == "N"
    assert {p.cell for p in placement.components if p.name.startswith("tap_")} == {"opal_tap"}
    # a tap at both ends of each of the six slices (opal_ebufn_4's row is two high)
    assert len([p for p in placement.components if p.cell == "opal_tap"]) == 12
    assert by_name["buffer_0"].orient == "N" and by_name["buffer_0"].y - by_name["sel_ab_0"].y == 4 * 4200
    assert placement.core[0] % 480 == 0 and placement.core[1] % 420 == 0


def test_missing_lef_fails_naming_it(tmp_path):
    for name in os.listdir(LEF):
        if name != "opal_mux2i_1.lef":
            shutil.copy(os.path.join(LEF, name), tmp_path)
    with pytest.raises(place.PlacementError, match="no LEF of opal_mux2i_1"):
        place.place(description.load(DP4), str(tmp_path))


def component(name, x, y, orient="N", cell="opal_mux2_1", width=3840, height=4200):
    return place.Placed(name, cell, x, y, orient, width, height)


def test_check_refuses_an_overlap():
    core = (1920, 1680)
    place.check([component("a", 1920, 1680), component("b", 1920 + 3840, 1680)], core)
    with pytest.raises(place.PlacementError, match="a and b overlap"):
        place.check([component("a", 1920, 1680), component("b", 1920 + 3360, 1680)], core)


def test_check_refuses_off_the_site_grid():
    core = (1920, 1680)
    with pytest.raises(place.PlacementError, match="off the site grid"):
        place.check([component("a", 1925, 1680)], core)
    with pytest.raises(place.PlacementError, match="off the row grid"):
        place.check([component("a", 1920, 1685)], core)


def test_check_refuses_a_wrong_orientation():
    with pytest.raises(place.PlacementError, match="N on a flipped row"):
        place.check([component("a", 1920, 1680 + 4200)], (1920, 1680))


@pytest.mark.parametrize("slice_index,refused", [(0, False), (1, True), (2, False), (3, True)])
def test_check_refuses_a_double_height_cell_on_a_flipped_row(monkeypatch, slice_index, refused):
    # opal_ebufn_4 is two slices high; the check reads the height from the cell table
    tall = component("t", 1920, 1680 + slice_index * 4200, "FS" if slice_index % 2 else "N",
                     cell="opal_ebufn_4", height=8400)
    if refused:
        with pytest.raises(place.PlacementError, match="double-height"):
            place.check([tall], (1920, 1680))
    else:
        place.check([tall], (1920, 1680))
    assert CELLS["opal_ebufn_4"].slices == 2


# Metal2 tracks of the DEF

def test_placed_dp4_pins_on_tracks(tmp_path):
    design = description.load(DP4)
    placement = place.place(design, LEF)
    path = tmp_path / "placed.def"
    path.write_text(place.write_def(design, placement, place.pins(design, placement), "test"))
    bad, count = tracks.off_track(str(path), LEF)
    assert bad == [] and count == PIN_SHAPES


def test_routed_dp4_pins_on_tracks():
    assert os.path.isfile(ROUTED), f"{ROUTED} missing: `make block` first"
    bad, count = tracks.off_track(ROUTED, LEF)
    assert bad == [] and count == PIN_SHAPES


def test_a_pin_5nm_off_its_track_fails(tmp_path):
    assert os.path.isfile(ROUTED), f"{ROUTED} missing: `make block` first"
    text = open(ROUTED).read()
    moved = text.replace("+ FIXED ( 3360 240 ) N", "+ FIXED ( 3365 240 ) N", 1)
    assert moved != text
    (tmp_path / "moved.def").write_text(moved)
    bad, _ = tracks.off_track(str(tmp_path / "moved.def"), LEF)
    assert bad == [("PIN a[0]", 3.365)]


def test_a_cell_5nm_off_the_grid_fails(tmp_path):
    text = open(ROUTED).read()
    moved = text.replace("- sel_c_2 opal_mux2_1 + FIXED ( 10560 5880 ) FS",
                         "- sel_c_2 opal_mux2_1 + FIXED ( 10555 5880 ) FS", 1)
    assert moved != text, "the routed DEF no longer has sel_c_2 where the placer put it"
    (tmp_path / "moved.def").write_text(moved)
    bad, _ = tracks.off_track(str(tmp_path / "moved.def"), LEF)
    assert [what for what, _ in bad] == ["sel_c_2/A0", "sel_c_2/A1", "sel_c_2/Y"]


def test_garbled_or_missing_def_fails(tmp_path):
    with pytest.raises(tracks.TrackError, match="DEF missing"):
        tracks.off_track(str(tmp_path / "none.def"), LEF)
    (tmp_path / "bad.def").write_text("DESIGN x ;\n")
    with pytest.raises(tracks.TrackError, match="no UNITS or DIEAREA"):
        tracks.off_track(str(tmp_path / "bad.def"), LEF)


def test_a_bus_may_have_several_three_state_drivers_only(tmp_path):
    bus = GOOD.replace('outputs = ["y"]', 'outputs = ["y", "z"]').replace(
        'inputs = ["a", "b", "s"]', 'inputs = ["a", "b", "s", "e0", "e1"]') + """
[[row]]
name = "r1"
cell = "opal_einvn_1"
data = { A = "y[{b}]", Z = "z[{b}]" }
control = { TE_B = "e0" }
[[row]]
name = "r2"
cell = "opal_einvn_1"
data = { A = "y[{b}]", Z = "z[{b}]" }
control = { TE_B = "e1" }
"""
    design = description.load(write(tmp_path, bus))
    assert design.connections["r2_1"]["Z"] == "z[1]"
    # a static output on the bus beside a three-state one is a short
    mixed = bus + """
[[row]]
name = "r3"
cell = "opal_mux2_1"
data = { A0 = "a[{b}]", A1 = "b[{b}]", Y = "z[{b}]" }
control = { S = "s" }
"""
    with pytest.raises(description.DescriptionError, match=r"net z\[0\] has more than one"):
        description.load(write(tmp_path, mixed))
    static = GOOD + GOOD[GOOD.index("[[row]]"):].replace('"r0"', '"r1"')
    with pytest.raises(description.DescriptionError, match="more than one driver"):
        description.load(write(tmp_path, static))


@pytest.mark.parametrize("rows_before,refused", [(1, True), (2, False)])
def test_placer_refuses_opal_ebufn_4_starting_on_a_flipped_row(tmp_path, rows_before, refused):
    text = GOOD.replace('inputs = ["a", "b", "s"]', 'inputs = ["a", "b", "s", "e"]').replace(
        'outputs = ["y"]', 'outputs = ["y", "z"]')
    for k in range(1, rows_before):
        text += GOOD[GOOD.index("[[row]]"):].replace('"r0"', f'"r{k}"').replace(
            'Y = "y[{b}]"', f'Y = "x{k}[{{b}}]"')
        text = text.replace('outputs = ["y", "z"', f'outputs = ["y", "z", "x{k}"')
    text += """
[[row]]
name = "bus"
cell = "opal_ebufn_4"
data = { A = "y[{b}]", Z = "z[{b}]" }
control = { TE_B = "e" }
"""
    design = description.load(write(tmp_path, text))
    if refused:
        with pytest.raises(place.PlacementError, match="would start on flipped slice 1"):
            place.place(design, LEF)
    else:
        placement = place.place(design, LEF)
        assert {p.orient for p in placement.components if p.cell == "opal_ebufn_4"} == {"N"}
