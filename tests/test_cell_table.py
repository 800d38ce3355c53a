"""Functions of the cell table, as the networks of the cells compute them."""
import pytest

from opal_slice import logic
from opal_slice.cells.table import CELLS


def value(cell, **inputs):
    (node,) = [n for _, n in logic.outputs(CELLS[cell].function).values()]
    names = sorted(logic.variables(node))
    env = {name: inputs.get(name, 0) for name in names}
    return logic.evaluate(node, env)


@pytest.mark.parametrize("cell", ["opal_dmuxn2_1", "opal_dmuxn4_1"])
def test_n_type_precharges_high_and_falls_on_a_selected_one(cell):
    assert value(cell, CK=0, S0=1, D0=1) == 1          # precharge, whatever the inputs
    assert value(cell, CK=1, S0=1, D0=1) == 0          # finding 14's case
    assert value(cell, CK=1, S0=1, D0=0) == 1          # nothing selected conducts
    assert value(cell, CK=1, S0=0, D0=1, S1=1, D1=1) == 0


@pytest.mark.parametrize("cell", ["opal_dmuxp2_1", "opal_dmuxp4_1"])
def test_p_type_predischarges_low_and_rises_on_low_terms(cell):
    assert value(cell, CKB=1) == 0                     # predischarge
    assert value(cell, CKB=0, S0=0, D0=0, S1=1, D1=1, S2=1, D2=1, S3=1, D3=1) == 1
    assert value(cell, CKB=0, S0=1, D0=1, S1=1, D1=1, S2=1, D2=1, S3=1, D3=1) == 0
    assert value(cell, CKB=0, S0=0, D0=1, S1=1, D1=0, S2=1, D2=1, S3=1, D3=1) == 0


def test_static_mux_selects():
    assert value("opal_mux2_1", S=0, A0=1, A1=0) == 1
    assert value("opal_mux2_1", S=1, A0=1, A1=0) == 0
