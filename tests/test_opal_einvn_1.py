"""opal_einvn_1: its schematic, and every input state in ngspice on its extracted netlist."""
import re
import sys
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import logic  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402

import cellsim  # noqa: E402

CELL = "opal_einvn_1"
DECK = REPO / "tests" / "cases" / f"{CELL}_states.cir"
TOLERANCE = 0.1          # of VDD, for driven and for floating levels
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# (model, drain, gate, source, bulk): the enable inverter, then the stacks with the enable
# devices next to Z
DEVICES = Counter([
    (PMOS, "te", "TE_B", "VDD", "VDD"), (NMOS, "te", "TE_B", "VSS", "VSS"),
    (PMOS, "p1", "A", "VDD", "VDD"), (PMOS, "Z", "TE_B", "p1", "VDD"),
    (NMOS, "Z", "te", "n1", "VSS"), (NMOS, "n1", "A", "VSS", "VSS"),
])
PARAMS = {NMOS: {"w": "0.74u", "l": "0.13u", "ng": "1", "m": "1"},
          PMOS: {"w": "1.0u", "l": "0.13u", "ng": "1", "m": "1"}}
MEAS = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


# --- the schematic -----------------------------------------------------------------------------

def test_symbol_pin_order():
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{CELL}.sym")
    assert pins == CELLS[CELL].port_order == ["A", "TE_B", "Z", "VDD", "VSS"]


def test_schematic_devices(tmp_path):
    """The exported schematic: first card in the symbol's pin order, six devices as specified."""
    assert cellsim.exported_devices(CELL, tmp_path, lambda words: PARAMS[words[5]]) == DEVICES


# --- function in ngspice ------------------------------------------------------------------------

def run_deck(folder):
    return cellsim.run_deck(DECK, CELL, folder, MEAS)


def test_every_state_against_the_cell_table(tmp_path):
    """Driven states within 10% of VDD of their rail against the 100 kohm pull; with TE_B = 1
    Z floats and follows the pull source within 10% of VDD, whatever A is."""
    outputs = logic.outputs(CELLS[CELL].function)
    assert list(outputs) == ["Z"], f"{CELL}: outputs {list(outputs)}"
    node = outputs["Z"][1]
    names = ["TE_B", "A"]          # the deck's counting order, TE_B slowest
    assert logic.variables(node) == set(names)

    values, log = run_deck(tmp_path)
    for key in ("vdd_level", "pull_level"):
        assert key in values, f"no {key} in the ngspice output:\n{log}"
    vdd, pull = values["vdd_level"], values["pull_level"]
    assert vdd > 1.0, f"supply {vdd} V"
    assert abs(pull - vdd / 2) < 0.01, f"pull source at {pull} V, not VDD/2"

    states = list(logic.vectors(names))
    assert len(states) == 4
    floating = 0
    for env in states:
        name = f"z_teb{env['TE_B']}_a{env['A']}"
        assert name in values, f"{name} not measured:\n{log}"
        want = logic.evaluate(node, env)
        if want == logic.Z:
            target = pull
            floating += 1
        else:
            target = vdd * want
        assert abs(values[name] - target) <= TOLERANCE * vdd, \
            f"{name} = {values[name]:.4f} V, expected {want} ({target:.3f} V)"
    assert floating == 2, "the cell table's function floats Z in other than the two TE_B = 1 states"
