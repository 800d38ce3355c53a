"""A kit figure of the comparison against a second simulation of the kit cell."""
import os

from opal_slice import libread
from opal_slice.compare import timing

import secondsim

DECK = os.path.join(secondsim.CASES, "sg13g2_mux2_1_a0_delay.sp")
CORNER = "typ_1p20V_25C"
# The kit's tables come from another extraction and another tool; swept over all 49 grid points
# this deck came within -7.2% and +5.4% (the characterisation document, "Second simulations").
TOLERANCE = 0.10


def test_kit_a0_delay_agrees_with_second_simulation(tmp_path):
    """sg13g2_mux2_1's A0 -> X cell_rise and cell_fall at one grid point of the kit's typical
    table (tests/cases/sg13g2_mux2_1_a0_delay.sp), on the cell as `signoff extract` extracts
    it."""
    text = open(DECK).read()
    params = secondsim.deck_params(text)
    slew, load = params["slew"], params["load"]

    # the deck's corner is the library's
    lib = libread.load(secondsim.kit_liberty(CORNER), cells=["sg13g2_mux2_1"])
    assert params["vdd"] == float(lib.header["nom_voltage"])
    assert f".temp {lib.header['nom_temperature']:g}" in text

    unit = timing.units(lib)
    slew, load = slew / unit["time"], load / unit["cap"]

    # the point is a grid point of both tables
    arc = lib.cell("sg13g2_mux2_1").arc("A0", "X")
    table = {key: arc.tables[key] for key in ("cell_rise", "cell_fall")}
    for t in table.values():
        assert any(abs(s / slew - 1) < 1e-6 for s in t.slews), (slew, t.slews)
        assert any(abs(c / load - 1) < 1e-6 for c in t.loads), (load, t.loads)
    want = {key: t.at(slew, load) * unit["time"] for key, t in table.items()}

    # extract and simulate
    netlist = secondsim.extract("sg13g2_mux2_1", tmp_path / "extracted")
    deck = secondsim.prepare(DECK, tmp_path / "run", {"sg13g2_mux2_1.spice": netlist})
    got = secondsim.measures(secondsim.run(deck), secondsim.meas_names(text))
    rise = secondsim.slowest({k: v for k, v in got.items() if k.startswith("rise")})
    fall = secondsim.slowest({k: v for k, v in got.items() if k.startswith("fall")})

    # at this point the kit's fall is 1.25 times its rise: a swap fails both checks
    secondsim.agree(rise, want["cell_rise"], TOLERANCE, "A0 -> X cell_rise")
    secondsim.agree(fall, want["cell_fall"], TOLERANCE, "A0 -> X cell_fall")
    secondsim.own_edges(rise, fall, want["cell_rise"], want["cell_fall"])
