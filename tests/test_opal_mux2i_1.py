"""opal_mux2i_1 in ngspice on its extracted netlist: every input state against the cell table."""
import re
import sys
from collections import Counter
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import logic  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402

import cellsim  # noqa: E402

CELL = "opal_mux2i_1"
DECK = REPO / "tests" / "cases" / f"{CELL}_states.cir"
TOLERANCE = 0.1          # of VDD
MAX_DELAY_S = 1e-9       # an edge into 5 fF settles far inside this
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# (model, drain, gate, source, bulk): the select inverter, then the two clocked-inverter
# branches with the select devices next to Y
DEVICES = Counter([
    (PMOS, "s_b", "S", "VDD", "VDD"), (NMOS, "s_b", "S", "VSS", "VSS"),
    (PMOS, "p1", "A0", "VDD", "VDD"), (PMOS, "Y", "S", "p1", "VDD"),
    (NMOS, "Y", "s_b", "n1", "VSS"), (NMOS, "n1", "A0", "VSS", "VSS"),
    (PMOS, "p3", "A1", "VDD", "VDD"), (PMOS, "Y", "s_b", "p3", "VDD"),
    (NMOS, "Y", "S", "n3", "VSS"), (NMOS, "n3", "A1", "VSS", "VSS"),
])
PARAMS = {NMOS: {"w": "0.74u", "l": "0.13u", "ng": "1", "m": "1"},
          PMOS: {"w": "1.0u", "l": "0.13u", "ng": "1", "m": "1"}}
# The deck's edge section: each input rises alone from these states, in this order
EDGES = [("A0", {"S": 0, "A1": 0, "A0": 0}),
         ("S", {"S": 0, "A1": 0, "A0": 1}),
         ("A1", {"S": 1, "A1": 0, "A0": 1})]
# a .meas result: its name, then its value (a trig/targ pair may follow)
MEAS = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(\s|$)")


# --- the schematic -----------------------------------------------------------------------------

def test_symbol_pin_order():
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{CELL}.sym")
    assert pins == CELLS[CELL].port_order == ["A0", "A1", "S", "Y", "VDD", "VSS"]


def test_schematic_devices(tmp_path):
    """The exported schematic: first card in the symbol's pin order, ten devices as specified."""
    assert cellsim.exported_devices(CELL, tmp_path, lambda words: PARAMS[words[5]]) == DEVICES


# --- function in ngspice ------------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The deck beside the extracted netlist, with the kit's models by absolute path and a
    .spiceinit that loads the kit's OSDI files; its .meas values by name, and the log."""
    values, log = cellsim.run_deck(DECK, CELL, tmp_path_factory.mktemp(CELL), MEAS)
    assert "vdd_level" in values, f"no vdd_level in the ngspice output:\n{log}"
    assert values["vdd_level"] > 1.0, f"supply {values['vdd_level']} V"
    return values, log


def function():
    outputs = logic.outputs(CELLS[CELL].function)
    assert list(outputs) == ["Y"], f"{CELL}: outputs {list(outputs)}"
    node = outputs["Y"][1]
    assert logic.variables(node) == {"S", "A1", "A0"}
    return node


def check_level(values, log, name, want):
    assert name in values, f"{name} not measured:\n{log}"
    vdd = values["vdd_level"]
    assert abs(values[name] - vdd * want) <= TOLERANCE * vdd, \
        f"{name} = {values[name]:.4f} V, expected {want} ({vdd * want:.3f} V)"


def test_every_state_against_the_cell_table(measured):
    """Y within 10% of VDD of the rail that the cell table's function gives, in all 8 states."""
    values, log = measured
    node = function()
    states = list(logic.vectors(["S", "A1", "A0"]))   # the deck's counting order, S slowest
    assert len(states) == 8
    for env in states:
        check_level(values, log, f"y_s{env['S']}_a1{env['A1']}_a0{env['A0']}",
                    logic.evaluate(node, env))


@pytest.mark.parametrize("pin,before", EDGES, ids=[pin for pin, _ in EDGES])
def test_one_edge_per_input(measured, pin, before):
    """Each input rising alone switches Y through 50% of VDD, in the direction and to the
    levels that the cell table's function gives, within a nanosecond."""
    values, log = measured
    node = function()
    after = dict(before, **{pin: 1})
    old, new = logic.evaluate(node, before), logic.evaluate(node, after)
    assert old != new, f"the deck's {pin} edge does not switch Y in the cell table"
    check_level(values, log, f"y_before_{pin.lower()}", old)
    check_level(values, log, f"y_after_{pin.lower()}", new)
    name = f"tpd_{pin.lower()}_{'rise' if new else 'fall'}"
    assert name in values, f"{name} not measured (no 50% crossing of Y):\n{log}"
    assert 0 < values[name] < MAX_DELAY_S, f"{name} = {values[name]:.4g} s"
