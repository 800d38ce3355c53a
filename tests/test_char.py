"""The characteriser: arcs from functions, worst side states, ramps, energies and failures."""
import os

import pytest

from opal_slice import logic
from opal_slice.cells.table import CELLS, Cell, Pin
from opal_slice.char import arcs, setup, spice, tables

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TYP = setup.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_derate_from_library": 1.0}


# arcs from the cell table

def test_mux2_arcs_and_senses():
    plans = {p.related: p for p in arcs.plan(CELLS["opal_mux2_1"])}
    assert set(plans) == {"A0", "A1", "S"}
    assert plans["A0"].sense == "positive_unate"
    assert [s.when for s in plans["A0"].sides] == ["!A1&!S", "A1&!S"]
    assert plans["S"].sense == "non_unate"
    assert {(s.when, s.sense) for s in plans["S"].sides} == {
        ("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")}


def test_inverting_function_gives_negative_sense():
    cell = Cell("inv", "Y = !A", (Pin("A", "input", "Metal2"), Pin("Y", "output", "Metal2")))
    (plan,) = arcs.plan(cell)
    assert plan.sense == "negative_unate" and plan.sides[0].values == ()


def test_function_reading_an_unknown_pin_fails():
    cell = Cell("bad", "Y = A & B", (Pin("A", "input", "Metal2"), Pin("Y", "output", "Metal2")))
    with pytest.raises(arcs.ArcError, match="B"):
        arcs.plan(cell)


def test_dynamic_cells_are_refused_until_built():
    with pytest.raises(arcs.ArcError, match="dynamic_n"):
        arcs.plan(CELLS["opal_dmuxn2_1"])


# worst and mean of side states

@pytest.mark.parametrize("order", [0, 1])
def test_worst_takes_the_larger_in_either_order(order):
    slow, fast = [[2.0, 1.0]], [[1.0, 3.0]]
    pair = [slow, fast] if order == 0 else [fast, slow]
    assert arcs.worst(pair) == [[2.0, 3.0]]


def test_worst_of_nothing_or_unequal_shapes_fails():
    with pytest.raises(arcs.ArcError):
        arcs.worst([])
    with pytest.raises(arcs.ArcError):
        arcs.worst([[[1.0]], [[1.0, 2.0]]])


# input ramps

def test_ramp_runs_the_full_swing_in_slew_over_the_threshold_band():
    assert spice.Ramp(0.1, THRESHOLDS).full_ns == pytest.approx(0.1 / 0.6)
    derated = dict(THRESHOLDS, slew_derate_from_library=0.5)
    assert spice.Ramp(0.1, derated).full_ns == pytest.approx(0.1 / 0.5 / 0.6)


# tables from printed results

def one_point_plan(sense="positive_unate"):
    side = arcs.Side((("B", 1),), sense)
    return arcs.ArcPlan("A", "Y", (side,))


def result(d1=1e-10, d2=2e-10, s1=3e-11, s2=4e-11, q1=-20e-15, q2=-5e-15, e1=1.2, e2=0.0,
           t2=1e-9, stop=2e-9):
    return [d1, d2, s1, s2, q1, q2, e1, e2, t2, stop]


def test_positive_side_maps_first_edge_to_rise_and_subtracts_cv2_on_rise_only():
    plan = one_point_plan()
    found = {"leak0_0": [-1e-10], "leak0_1": [-1e-10], "0_0_0": result()}
    out = tables.side_tables(plan, 0, found, TYP, [0.1], [0.01], 1.0)
    assert out["cell_rise"][0][0] == pytest.approx(0.1)
    assert out["cell_fall"][0][0] == pytest.approx(0.2)
    assert out["rise_transition"][0][0] == pytest.approx(0.03)
    # 1.2 V x 20 fC = 24 fJ, less 0.12 fJ of leakage over 1 ns, less 10 fF x 1.44 V2
    assert out["rise_power"][0][0] == pytest.approx((24e-15 - 0.12e-18 - 14.4e-15) * 1e12)
    assert out["fall_power"][0][0] == pytest.approx((6e-15 - 0.12e-18) * 1e12)


def test_negative_side_maps_first_edge_to_fall():
    plan = one_point_plan("negative_unate")
    found = {"leak0_0": [-1e-10], "leak0_1": [-1e-10], "0_0_0": result(e1=0.0, e2=1.2)}
    out = tables.side_tables(plan, 0, found, TYP, [0.1], [0.01], 1.0)
    assert out["cell_fall"][0][0] == pytest.approx(0.1)
    assert out["cell_rise"][0][0] == pytest.approx(0.2)
    assert out["fall_power"][0][0] == pytest.approx((24e-15 - 0.12e-18) * 1e12)


def test_output_not_settled_fails():
    plan = one_point_plan()
    found = {"leak0_0": [-1e-10], "leak0_1": [-1e-10], "0_0_0": result(e1=1.18)}
    with pytest.raises(tables.TableError, match="not settled"):
        tables.side_tables(plan, 0, found, TYP, [0.1], [0.01], 1.0)
    # just inside 1% of the swing still counts as settled
    found["0_0_0"] = result(e1=1.2 - 0.0119)
    tables.side_tables(plan, 0, found, TYP, [0.1], [0.01], 1.0)


def test_missing_point_fails():
    plan = one_point_plan()
    with pytest.raises(tables.TableError, match="0_0_0"):
        tables.side_tables(plan, 0, {"leak0_0": [-1e-10], "leak0_1": [-1e-10]}, TYP, [0.1],
                           [0.01], 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_non_unate_default_arc_is_the_slowest_side_in_either_order(order):
    rise = arcs.Side((("B", 0),), "positive_unate")
    fall = arcs.Side((("B", 1),), "negative_unate")
    plan = arcs.ArcPlan("A", "Y", (rise, fall) if order == 0 else (fall, rise))
    slow = {n: [[2.0]] for n in tables.TIMING + tables.POWER}
    fast = {n: [[1.0]] for n in tables.TIMING + tables.POWER}
    per_side = [slow, fast] if order == 0 else [fast, slow]
    result_arcs = tables.combine(plan, per_side)
    assert [a.when for a in result_arcs] == [s.when for s in plan.sides] + [""]
    default = result_arcs[-1]
    assert default.sense == "non_unate"
    assert default.tables["cell_rise"] == [[2.0]]
    assert default.energy["rise_power"] == [[1.5]]


def test_pin_capacitance_is_charge_over_swing():
    found = {"cap_A_0": [-3.6e-15, 3.0e-15], "cap_A_1": [-2.4e-15, 3.0e-15],
             "cap_B_0": [-1.2e-15, 1.2e-15], "cap_B_1": [-1.2e-15, 1.2e-15]}
    rise, fall = tables.pin_capacitance(found, ["A", "B"], 1.2)["A"]
    assert rise == pytest.approx(2.5e-3)
    assert fall == pytest.approx(2.5e-3)
    with pytest.raises(tables.TableError, match="cap_A_1"):
        tables.pin_capacitance({"cap_A_0": [-1e-15, 1e-15]}, ["A", "B"], 1.2)
    with pytest.raises(tables.TableError, match="not positive"):
        tables.pin_capacitance({"cap_A_0": [1e-15, 1e-15]}, ["A"], 1.2)


def test_leakage_states_in_counting_order_and_none_negative():
    found = {"leak_0": [1e-10], "leak_1": [2e-10]}
    assert tables.leakage(found, ["A"]) == [("!A", pytest.approx(100.0)),
                                            ("A", pytest.approx(200.0))]
    with pytest.raises(tables.TableError, match="not positive"):
        tables.leakage({"leak_0": [-1e-10], "leak_1": [2e-10]}, ["A"])


# ngspice output

def test_parse_reads_every_key():
    log = "noise\nopal a 1.0 2e-3\nopal b 3\n"
    assert spice.parse(log, {"a": 2, "b": 1}) == {"a": [1.0, 2e-3], "b": [3.0]}


def test_parse_fails_on_a_failed_measure():
    # ngspice echoes nothing for a measure that failed, and says so on its own line
    log = "Error: measure  d1  trig : out of interval\nopal a  2e-3\n"
    with pytest.raises(spice.SimulationError, match="out of interval"):
        spice.parse(log, {"a": 2})
    with pytest.raises(spice.SimulationError, match="not understood"):
        spice.parse("opal a 2e-3\n", {"a": 2})
    with pytest.raises(spice.SimulationError, match="not understood"):
        spice.parse("opal a 2e-3 nan\n", {"a": 2})


def test_parse_fails_on_a_missing_or_repeated_key():
    with pytest.raises(spice.SimulationError, match="no result for b"):
        spice.parse("opal a 1\n", {"a": 1, "b": 1})
    with pytest.raises(spice.SimulationError, match="twice"):
        spice.parse("opal a 1\nopal a 1\n", {"a": 1})


def test_missing_netlist_fails_naming_it(tmp_path):
    plan = arcs.plan(CELLS["opal_mux2_1"])[0]
    missing = tmp_path / "opal_mux2_1.spice"
    with pytest.raises(spice.SimulationError, match="netlist missing"):
        spice.arc_deck(CELLS["opal_mux2_1"], TYP, plan, str(missing), [0.1], [0.01], THRESHOLDS)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(setup.SetupError, match="cornerMOSlv.lib"):
        setup.model_library()
    with pytest.raises(setup.SetupError, match=".spiceinit"):
        setup.osdi_files()


def test_wrong_kit_fails():
    from opal_slice import tech
    with pytest.raises(tech.TechError, match="nokit"):
        setup.model_library(kit="nokit")


def test_corners_come_from_the_locked_limits():
    names = [c.name for c in setup.corners()]
    assert names == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert setup.corners()[1].section == "mos_ss"


def test_corners_missing_or_garbled_fail(tmp_path):
    with pytest.raises(setup.SetupError, match="missing"):
        setup.corners(str(tmp_path / "none.toml"))
    bad = tmp_path / "bad.toml"
    bad.write_text("[[corner]]\nname = 'x'\n")
    with pytest.raises(setup.SetupError, match="process"):
        setup.corners(str(bad))
    bad.write_text("[[corner\n")
    with pytest.raises(setup.SetupError, match="not readable"):
        setup.corners(str(bad))


def test_grid_is_the_kits_delay_template():
    slews, loads = setup.grid("typ_1p20V_25C")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] < slews[-1] and loads[0] < loads[-1]


def test_when_text_is_libertys():
    assert logic.when({"A0": 0, "A1": 1}) == "!A0&A1"


# three-state outputs

def test_einvn_enable_plan():
    plans = arcs.plan(CELLS["opal_einvn_1"])
    data = [p for p in plans if isinstance(p, arcs.ArcPlan)]
    (enable,) = [p for p in plans if isinstance(p, arcs.EnablePlan)]
    assert [(p.related, p.sense) for p in data] == [("A", "negative_unate")]
    assert data[0].sides[0].values == (("TE_B", 0),)
    assert (enable.related, enable.level) == ("TE_B", 0)
    assert [(s.values, s.driven) for s in enable.sides] == [((("A", 0),), 1), ((("A", 1),), 0)]


def enable_results(k_values):
    """Results of an enable plan of one point: {side: (delay, disable time)}."""
    found = {}
    for k, (d1, t_off) in k_values.items():
        found[f"leak{k}_off"] = [-1e-10]
        found[f"leak{k}_on"] = [-1e-10]
        e1 = 1.2 if k == 0 else 0.0
        for j in (0, 1):
            found[f"{k}_0_{j}"] = [d1, 3e-11, -20e-15, e1, 1e-9, 2e-9]
        found[f"off{k}_0"] = [1e-5, 1.0e-10, 1.0e-10 + t_off]
    return found


ENABLE = arcs.EnablePlan("TE_B", "Z", 0, (arcs.EnableSide((("A", 0),), 1),
                                         arcs.EnableSide((("A", 1),), 0)))


def test_enable_rise_is_the_side_that_drives_one_and_disable_swaps_the_edges():
    found = enable_results({0: (1e-10, 5e-12), 1: (2e-10, 4.5e-11)})
    enable, disable = tables.enable_tables(ENABLE, found, TYP, [0.1], [0.01, 0.02], THRESHOLDS)
    assert (enable.kind, enable.sense) == ("three_state_enable", "negative_unate")
    assert (disable.kind, disable.sense) == ("three_state_disable", "positive_unate")
    assert enable.tables["cell_rise"] == [[pytest.approx(0.1), pytest.approx(0.1)]]
    # the second load adds 10 fF of C V^2 to subtract on the rise
    assert enable.tables["cell_fall"] == [[pytest.approx(0.2), pytest.approx(0.2)]]
    # disabling the side that drives 1 is 1 to Z, a fall table; the load does not matter
    assert disable.tables["cell_fall"] == [[pytest.approx(0.005), pytest.approx(0.005)]]
    assert disable.tables["cell_rise"] == [[pytest.approx(0.045), pytest.approx(0.045)]]
    assert disable.tables["rise_transition"] == disable.tables["cell_rise"]
    # 24 fJ from VDD, less leakage over 1 ns, less 10 fF x 1.44 V2 on the rise only
    assert enable.energy["rise_power"][0][0] == pytest.approx((24e-15 - 0.12e-18 - 14.4e-15) * 1e12)
    assert enable.energy["rise_power"][0][1] == pytest.approx((24e-15 - 0.12e-18 - 28.8e-15) * 1e12)
    assert enable.energy["fall_power"][0][0] == pytest.approx((24e-15 - 0.12e-18) * 1e12)


def test_enable_before_the_edge_or_without_current_fails():
    ramp = spice.Ramp(0.1, THRESHOLDS).full_ns * 1e-9
    found = enable_results({0: (-ramp * 0.99, 5e-12), 1: (2e-10, 4.5e-11)})
    tables.enable_tables(ENABLE, found, TYP, [0.1], [0.01], THRESHOLDS)
    found = enable_results({0: (-ramp * 1.01, 5e-12), 1: (2e-10, 4.5e-11)})
    with pytest.raises(tables.TableError, match="before the edge"):
        tables.enable_tables(ENABLE, found, TYP, [0.1], [0.01], THRESHOLDS)
    found = enable_results({0: (1e-10, 5e-12), 1: (2e-10, 4.5e-11)})
    found["off1_0"][0] = 0.0
    with pytest.raises(tables.TableError, match="drives no current"):
        tables.enable_tables(ENABLE, found, TYP, [0.1], [0.01], THRESHOLDS)


def test_output_capacitance_is_charge_over_swing():
    found = {"outcap_0": [-2.4e-15, 2.4e-15], "outcap_1": [-2.4e-15, 2.4e-15]}
    assert tables.output_capacitance(found, 2, 1.2) == (pytest.approx(2e-3), pytest.approx(2e-3))
    with pytest.raises(tables.TableError, match="outcap_1"):
        tables.output_capacitance({"outcap_0": [-1e-15, 1e-15]}, 2, 1.2)


def test_enable_deck_takes_leakage_with_the_hold_switch_open(tmp_path):
    # with the switch closed, the enabled state's "leakage" was the driver fighting the hold
    # source (about 98 uA), and the energy of the enable arc came out negative
    netlist = tmp_path / "opal_einvn_1.spice"
    netlist.write_text("* stand-in\n")
    deck, _ = spice.enable_deck(CELLS["opal_einvn_1"], TYP, ENABLE, str(netlist), [0.1], [0.01],
                                THRESHOLDS)
    (release,) = [line for line in deck.splitlines() if line.startswith("v_release ")]
    assert " dc 0 pwl(0 1 " in release
