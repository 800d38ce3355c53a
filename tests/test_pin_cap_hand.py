"""The capacitance of pin A0 against a hand figure from the devices' gate area."""
import os

import pytest

from opal_slice import libread
from opal_slice.compare import timing

import secondsim

# Liberty over hand figure: the hand figure runs high, by about 1.9 on both cells (the
# characterisation document, "Second simulations")
LOW, HIGH = 0.38, 0.76
CORNER = "typ_1p20V_25C"
OUR_LIB = os.path.join(secondsim.REPO, "build", "lib", f"opal_{CORNER}.lib")
OUR_NETLIST = os.path.join(secondsim.REPO, "build", "extracted", "opal_mux2_1.spice")


def liberty_capacitance(path, cell, pin):
    lib = libread.load(path, cells=[cell])
    info = lib.cell(cell).pins.get(pin)
    assert info and "capacitance" in info, f"{path}: {cell} pin {pin} has no capacitance"
    return info["capacitance"] * timing.units(lib)["cap"]


def test_our_a0_capacitance_against_gate_area():
    """A0 of opal_mux2_1 gates one sg13_lv_nmos (W 0.74 um) and one sg13_lv_pmos (W 1.0 um),
    both L 0.13 um, as does A0 of the kit's sg13g2_mux2_1."""
    assert os.path.isfile(OUR_LIB), \
        f"{OUR_LIB} missing: the characteriser (opal_slice/char) writes it"
    assert os.path.isfile(OUR_NETLIST), \
        f"{OUR_NETLIST} missing: `signoff extract signoff/opal.toml opal_mux2_1` writes it"
    hand, parts = secondsim.gate_capacitance(open(OUR_NETLIST).read(), "A0")
    got = liberty_capacitance(OUR_LIB, "opal_mux2_1", "A0")
    secondsim.in_band(got / hand, LOW, HIGH,
                      f"opal_mux2_1 A0 {got * 1e15:.2f} fF over hand {hand * 1e15:.2f} fF "
                      f"({', '.join(f'{k} {v * 1e15:.2f}' for k, v in parts.items())})")


def test_kit_a0_capacitance_against_gate_area(tmp_path):
    netlist = secondsim.extract("sg13g2_mux2_1", tmp_path)
    hand, parts = secondsim.gate_capacitance(open(netlist).read(), "A0")
    got = liberty_capacitance(secondsim.kit_liberty(CORNER), "sg13g2_mux2_1", "A0")
    secondsim.in_band(got / hand, LOW, HIGH,
                      f"sg13g2_mux2_1 A0 {got * 1e15:.2f} fF over hand {hand * 1e15:.2f} fF "
                      f"({', '.join(f'{k} {v * 1e15:.2f}' for k, v in parts.items())})")


def test_hand_figure_of_the_devices():
    # nmos: 8.854e-12 * 3.9 / 2.2404e-9 = 15.41 fF/um2, times 0.74 um x 0.13 um = 1.483 fF;
    # overlaps 2 x 15.41 fF/um2 x 0.020423 um x 0.74 um = 0.466 fF (lov 29.423 nm - 9 nm)
    line = "X1 n1 A0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0\nCw0 A0 VSS 1e-15\n"
    hand, parts = secondsim.gate_capacitance(line, "A0")
    assert parts["gate"] == pytest.approx(1.483e-15, rel=1e-3)
    assert parts["overlap"] == pytest.approx(0.466e-15, rel=2e-3)
    assert parts["wiring"] == pytest.approx(1e-15)
    assert hand == pytest.approx(2.949e-15, rel=1e-3)
