"""The characteriser's dynamic cells: plans, pass rules, searches, tables, a second simulation."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from opal_slice import libread, tech  # noqa: E402
from opal_slice.cells.table import CELLS, Cell, Pin  # noqa: E402
from opal_slice.char import dynamic, dynrun, liberty, setup, spice, tables  # noqa: E402
from opal_slice.char.dynbench import Bench  # noqa: E402
from opal_slice.char.session import Session  # noqa: E402

CASES = REPO / "tests" / "cases" / "dyn_char"
N, P = dynamic.STYLES["dynamic_n"], dynamic.STYLES["dynamic_p"]
VDD = 1.2
THRESHOLDS = {"input_threshold_pct_rise": 50.0, "output_threshold_pct_rise": 50.0,
              "slew_lower_threshold_pct_rise": 20.0, "slew_upper_threshold_pct_rise": 80.0,
              "slew_derate_from_library": 1.0}


def corner(process):
    (found,) = [c for c in setup.corners() if c.process == process]
    return found


def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice not found on PATH"


# arc plans

def whens(sides):
    return [s.when for s in sides]


def test_n_type_plan_arcs_edges_and_side_states():
    found_arcs, constraints = dynamic.plan(CELLS["opal_dmuxn2_1"])
    clock = found_arcs[0]
    assert (clock.related, clock.output, clock.clocked, clock.sense) == \
        ("CK", "Y", True, "negative_unate")
    # every legal state that evaluates: one select high with its data high
    assert whens(clock.sides) == ["!D0&D1&!S0&S1", "D0&!D1&S0&!S1", "D0&D1&!S0&S1",
                                  "D0&D1&S0&!S1"]
    data = {a.related: whens(a.sides) for a in found_arcs[1:]}
    assert data == {"D0": ["!D1&S0&!S1", "D1&S0&!S1"], "D1": ["!D0&!S0&S1", "D0&!S0&S1"],
                    "S0": ["D0&!D1&!S1", "D0&D1&!S1"], "S1": ["!D0&D1&!S0", "D0&D1&!S0"]}
    assert N.legal_edge == "rise" and N.out_evaluate == "fall" and N.out_precharge == "rise"
    by_pin = {}
    for c in constraints:
        by_pin.setdefault(c.pin, []).append((c.edge, c.related, c.related_edge, c.timing_type,
                                             c.table, c.legal))
    assert set(by_pin) == {"D0", "D1", "S0", "S1"}
    for found in by_pin.values():
        assert found == [("fall", "CK", "rise", "non_seq_setup_rising", "fall_constraint", False),
                         ("fall", "CK", "fall", "non_seq_hold_falling", "fall_constraint", False),
                         ("rise", "CK", "fall", "non_seq_setup_falling", "rise_constraint", True)]


def test_p_type_plan_is_the_dual():
    found_arcs, constraints = dynamic.plan(CELLS["opal_dmuxp2_1"])
    clock = found_arcs[0]
    assert clock.related == "CKB"
    assert whens(clock.sides) == ["!D0&!D1&!S0&S1", "!D0&!D1&S0&!S1", "!D0&D1&!S0&S1",
                                  "D0&!D1&S0&!S1"]
    data = {a.related: whens(a.sides) for a in found_arcs[1:]}
    assert data["D0"] == ["!D1&!S0&S1", "D1&!S0&S1"]
    assert data["S1"] == ["!D0&!D1&S0", "D0&!D1&S0"]
    assert P.legal_edge == "fall" and P.out_evaluate == "rise" and P.evaluate_edge == "fall"
    kinds = [(c.edge, c.related_edge, c.timing_type, c.table) for c in constraints
             if c.pin == "D0"]
    assert kinds == [("rise", "fall", "non_seq_setup_falling", "rise_constraint"),
                     ("rise", "rise", "non_seq_hold_rising", "rise_constraint"),
                     ("fall", "rise", "non_seq_setup_rising", "fall_constraint")]


@pytest.mark.parametrize("name", ["opal_dmuxn2_1", "opal_dmuxp2_1", "opal_dmuxn4_1",
                                  "opal_dmuxp4_1"])
def test_no_side_state_has_two_selects_active(name):
    cell = CELLS[name]
    found_arcs, constraints = dynamic.plan(cell)
    on = dynamic.style(cell).on
    for item in found_arcs + constraints:
        for side in item.sides:
            env = dict(side.values)
            if item.related != dynamic.style(cell).clock:
                env[item.related] = on       # the input at the level that evaluates
            assert sum(env.get(s) == on for s in dynamic.selects(cell)) <= 1, (item, side)
    # 4:1: a data input's side states are the other data inputs' 8 states, one select active
    if "4" in name:
        assert [len(a.sides) for a in found_arcs] == [32] + [8] * 8


def test_one_hot_counts_active_selects_of_either_type():
    n, p = CELLS["opal_dmuxn2_1"], CELLS["opal_dmuxp2_1"]
    assert dynamic.one_hot(n, {"S0": 1, "S1": 0})
    assert not dynamic.one_hot(n, {"S0": 1, "S1": 1})
    assert dynamic.one_hot(p, {"S0": 1, "S1": 0})
    assert not dynamic.one_hot(p, {"S0": 0, "S1": 0})
    assert dynamic.one_hot(n, {})      # a select left out is inactive
    assert len(dynamic.legal_vectors(n, ["D0", "D1", "S0", "S1", "CK"])) == 24


def dynamic_cell(function, clock="CK", kind="dynamic_n"):
    pins = (Pin("D0", "input", "Metal2"), Pin("S0", "input", "Metal3"),
            Pin(clock, "input", "Metal3"), Pin("Y", "output", "Metal2"))
    return Cell("trial", function, pins, kind=kind)


def test_a_function_that_does_not_precharge_or_is_not_monotonic_fails():
    with pytest.raises(dynamic.DynamicError, match="is not 1 while CK = 0"):
        dynamic.plan(dynamic_cell("Y = !(S0 & D0)"))
    with pytest.raises(dynamic.DynamicError, match="not monotonic"):
        dynamic.plan(dynamic_cell("Y = !(CK & S0 & !D0)"))
    with pytest.raises(dynamic.DynamicError, match="clock input CKB"):
        dynamic.plan(dynamic_cell("Y = !(CK & S0 & D0)", kind="dynamic_p"))
    with pytest.raises(dynamic.DynamicError, match="not a dynamic kind"):
        dynamic.style(CELLS["opal_mux2_1"])


# pass rules, just past each limit

@pytest.mark.parametrize("st, rail", [(N, 1), (P, 0)])
def test_undisturbed_is_within_a_tenth_of_vdd_of_the_precharged_rail(st, rail):
    inside = VDD * (0.9 if rail else 0.1)
    past = inside - 1e-6 if rail else inside + 1e-6
    assert dynamic.undisturbed(inside, VDD, st)
    assert not dynamic.undisturbed(past, VDD, st)


@pytest.mark.parametrize("st, rail", [(N, 0), (P, 1)])
def test_evaluated_is_within_a_tenth_of_vdd_of_the_other_rail(st, rail):
    inside = VDD * (0.9 if rail else 0.1)
    past = inside - 1e-6 if rail else inside + 1e-6
    assert dynamic.evaluated(inside, VDD, st)
    assert not dynamic.evaluated(past, VDD, st)


@pytest.mark.parametrize("st", [N, P])
def test_each_constraint_takes_its_rule(st):
    cell = CELLS["opal_dmuxn2_1" if st is N else "opal_dmuxp2_1"]
    setup_forbidden, hold, setup_legal = dynamic.plan(cell)[1][:3]
    high, low = VDD * 0.95, VDD * 0.05
    precharged, other = (high, low) if st.precharged else (low, high)
    # a forbidden setup works when the output stays precharged; the others when it evaluated
    assert dynamic.works(setup_forbidden, precharged, VDD, st)
    assert not dynamic.works(setup_forbidden, other, VDD, st)
    for constraint in (hold, setup_legal):
        assert dynamic.works(constraint, other, VDD, st)
        assert not dynamic.works(constraint, precharged, VDD, st)


# searches on a stub

def stub(edge, above=True):
    calls = []

    def trial(x):
        calls.append(x)
        return dynamic.Trial(x, x >= edge if above else x <= edge, x)
    return trial, calls


@pytest.mark.parametrize("edge", [-0.7391, 0.0004, 1.2345])
@pytest.mark.parametrize("above", [True, False])
@pytest.mark.parametrize("guess", [None, "near", "far"])
def test_boundary_brackets_the_edge_to_the_tolerance(edge, above, guess):
    trial, _ = stub(edge, above)
    start = {None: None, "near": edge + 0.003, "far": edge - 0.9}[guess]
    fail, work, tried = dynamic.boundary(trial, 0.001, -2.0, 2.0, guess=start, width=0.004,
                                         works_above=above)
    assert abs(work - fail) <= 0.001
    # just past the limit: the working end works and the failing end fails
    assert trial(work).works and not trial(fail).works
    assert (fail < edge <= work) if above else (work <= edge < fail)


@pytest.mark.parametrize("above", [True, False])
def test_boundary_without_an_edge_in_range_fails(above):
    trial, _ = stub(5.0 if above else -5.0, above)        # fails everywhere in range
    with pytest.raises(dynamic.DynamicError, match="fails still"):
        dynamic.boundary(trial, 0.001, -2.0, 2.0, works_above=above)
    with pytest.raises(dynamic.DynamicError, match="fails still"):
        dynamic.boundary(trial, 0.001, -2.0, 2.0, guess=0.0, width=0.004, works_above=above)
    trial, _ = stub(-5.0 if above else 5.0, above)        # works everywhere in range
    with pytest.raises(dynamic.DynamicError, match="works already"):
        dynamic.boundary(trial, 0.001, -2.0, 2.0, works_above=above)
    with pytest.raises(dynamic.DynamicError, match="works already"):
        dynamic.boundary(trial, 0.001, -2.0, 2.0, guess=0.0, width=0.004, works_above=above)


def test_converge_takes_the_first_steps_that_doubling_moves_under_a_picosecond():
    figures = {5: 0.1000, 10: 0.1021, 20: 0.10215, 40: 0.10216}
    steps, found, moved = dynamic.converge(lambda n: {"d": figures[n]}, 5, limit=40)
    assert steps == 10 and found == {"d": 0.1021} and moved == pytest.approx(0.00005)
    # just past the tolerance doubles again; nothing left under the limit fails
    figures = {5: 0.1000, 10: 0.1010001, 20: 0.1010002}
    assert dynamic.converge(lambda n: {"d": figures[n]}, 5, limit=40)[0] == 10
    with pytest.raises(dynamic.DynamicError, match="not converged"):
        dynamic.converge(lambda n: {"d": n * 1.0}, 5, limit=40)


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_side_is_largest_at_most_corners_in_either_order(order):
    a, b = [1.0, 2.0, 3.0, 1.0], [1.1, 2.1, 0.5, 0.9]      # b wins two, a wins two: sum decides
    c = [1.2, 2.2, 3.1, 0.1]                               # largest at three points
    sides = {0: a, 1: b} if order == 0 else {0: b, 1: a}
    assert sides[dynamic.slowest(sides)] is a
    sides = {0: c, 1: a} if order == 0 else {0: a, 1: c}
    assert sides[dynamic.slowest(sides)] is c
    with pytest.raises(dynamic.DynamicError):
        dynamic.slowest({})


@pytest.mark.parametrize("order", [0, 1])
def test_holder_is_the_side_with_the_largest_value_at_most_corners(order):
    # screened in index order: a later side has a value only where it beat the largest so far
    first = [0.10, 0.20, 0.30, 0.40]
    beats_three = [0.11, None, 0.31, 0.41]
    beats_one = [None, 0.25, None, None]
    screened = {0: first, 1: beats_three, 2: beats_one} if order == 0 else \
        {0: first, 1: beats_one, 2: beats_three}
    winner = dynamic.holder(screened)
    assert screened[winner] is beats_three
    # two corners each: the larger held sum wins
    tie = {0: [0.10, 0.20, 0.30, 0.40], 1: [None, None, 0.35, 0.45]}
    assert dynamic.holder(tie) == 1
    tie = {0: [0.10, 0.90, 0.30, 0.40], 1: [None, None, 0.31, 0.41]}
    assert dynamic.holder(tie) == 0
    with pytest.raises(dynamic.DynamicError, match="no side state has a value"):
        dynamic.holder({0: [None, 0.1]})


@pytest.mark.parametrize("order", [0, 1])
def test_least_finds_the_smallest_limit_over_side_states_in_either_order(order):
    from opal_slice.char import arcs
    limits = {"A": 0.0434, "B": 0.0421, "C": 0.0450}
    names = ["A", "B", "C"] if order == 0 else ["C", "B", "A"]
    sides = [arcs.Side(((n, 1),), "negative_unate") for n in names]
    side_of = {s.when: n for s, n in zip(sides, names)}

    def trial_of(side):
        edge = limits[side_of[side.when]]
        return lambda x: dynamic.Trial(x, x <= edge, x)
    found, low = dynrun.least(sides, trial_of, 0.3, 0.001, 1e-4, 0.002, first_guess=0.04)
    assert 0.0421 - 1e-4 <= low <= 0.0421
    # the side that set it was searched; one that works at the least so far was not
    assert found[sides[names.index("B")].when] == low
    assert found[sides[-1].when] is None


def test_axis_ends_at_the_limit_and_refuses_one_that_does_not_rise():
    assert dynamic.axis(0.001, 0.043, "load") == [0.001, 0.00215, 0.0043, 0.0086, 0.0172,
                                                  0.0301, 0.043]
    with pytest.raises(dynamic.DynamicError, match="not increasing"):
        dynamic.axis(0.001, 0.019, "load")       # 5% of 19 fF is under the first point


# tables from records

def clock_record(d_e=1e-10, d_p=2e-10, e_e=0.0, e_p=VDD):
    point = {"d_e": d_e, "d_p": d_p, "s_e": 3e-11, "s_p": 4e-11, "q_e": -20e-15,
             "q_p": -10e-15, "e_e": e_e, "e_p": e_p, "t2": 1e-9, "stop": 2e-9}
    return {"kind": "clock", "related": "CK", "output": "Y", "chosen": {"e": 0, "p": 0},
            "sweeps": {0: {"leak": [1e-10, 1e-10], "points": {"0_0": point}}}}


def test_clock_record_maps_evaluate_and_precharge_to_the_edges_of_each_type():
    n = dynrun.arc_tables(clock_record(), N, VDD, [0.1], [0.01], 1.0)
    assert n.tables["cell_fall"] == [[pytest.approx(0.1)]]        # evaluate: Y falls
    assert n.tables["cell_rise"] == [[pytest.approx(0.2)]]        # precharge: Y rises
    # 24 fJ less 0.1 fJ of leakage over 1 ns; the precharge less C V^2 of the 10 fF load
    assert n.energy["fall_power"][0][0] == pytest.approx((24e-15 - 0.1e-18) * 1e12)
    assert n.energy["rise_power"][0][0] == pytest.approx((12e-15 - 0.1e-18 - 14.4e-15) * 1e12)
    p = dynrun.arc_tables(clock_record(e_e=VDD, e_p=0.0), P, VDD, [0.1], [0.01], 1.0)
    assert p.tables["cell_rise"] == [[pytest.approx(0.1)]]        # evaluate: Y rises
    assert p.tables["cell_fall"] == [[pytest.approx(0.2)]]
    assert p.energy["rise_power"][0][0] == pytest.approx((24e-15 - 0.1e-18 - 14.4e-15) * 1e12)


def test_an_output_not_settled_or_a_missing_point_fails():
    dynrun.arc_tables(clock_record(e_e=0.0119), N, VDD, [0.1], [0.01], 1.0)
    with pytest.raises(tables.TableError, match="not settled"):
        dynrun.arc_tables(clock_record(e_e=0.0121), N, VDD, [0.1], [0.01], 1.0)
    with pytest.raises(tables.TableError, match="no point 0_1"):
        dynrun.arc_tables(clock_record(), N, VDD, [0.1], [0.01, 0.02], 1.0)


def test_a_data_edge_that_starts_from_a_drooped_output_fails():
    point = {"d": 1e-10, "s": 3e-11, "q": -1e-15, "e0": VDD * 0.9, "e": 0.0, "begin": 1e-9,
             "stop": 2e-9}
    record = {"kind": "data", "related": "D0", "output": "Y", "chosen": {"e": 0},
              "sweeps": {0: {"leak": [1e-10], "points": {"0_0": point}}}}
    dynrun.arc_tables(record, N, VDD, [0.1], [0.01], 1.0)
    point["e0"] = VDD * 0.9 - 1e-6
    with pytest.raises(tables.TableError, match="not precharged"):
        dynrun.arc_tables(record, N, VDD, [0.1], [0.01], 1.0)


def test_liberty_of_a_dynamic_cell_reads_back(tmp_path):
    cell = CELLS["opal_dmuxn2_1"]
    slews, loads = [0.0186, 0.5, 1.2], [0.001, 0.02, 0.043]
    table = [[0.1, 0.2, 0.3]] * 3
    arc = tables.ArcTables("CK", "Y", "negative_unate",
                           tables={"cell_fall": table, "fall_transition": table,
                                   "cell_rise": table, "rise_transition": table},
                           energy={"fall_power": table, "rise_power": table})
    constraint = [[-0.04, -0.1, -0.14], [-0.1, -0.17, -0.23], [-0.19, -0.25, -0.34]]
    caps = {p: (0.001, 0.0011) for p in ("D0", "D1", "S0", "S1", "CK")}
    lines = ["library (t) {"] + liberty.dynamic_templates(cell.name, slews, loads, slews)
    lines += liberty.dynamic_cell(cell, 16.128, caps, [("!CK", 100.0), ("CK", 200.0)], [arc],
                                  [("D0", "CK", "non_seq_setup_rising", "fall_constraint",
                                    constraint)], slews, loads) + ["}"]
    path = tmp_path / "t.lib"
    path.write_text("\n".join(lines) + "\n")
    lib = libread.load(str(path))
    read = lib.cell(cell.name)
    assert read.pins["Y"]["max_capacitance"] == pytest.approx(0.043)
    assert read.pins["D0"]["max_transition"] == pytest.approx(1.2)
    setup_arc = read.arc("CK", "D0", kind="non_seq_setup_rising")
    assert setup_arc.tables["fall_constraint"].at(1.2, 1.2) == pytest.approx(-0.34)
    assert setup_arc.tables["fall_constraint"].at(0.0186, 1.2) == pytest.approx(-0.14)
    assert read.arc("CK", "Y").tables["cell_fall"].at(1.2, 0.043) == pytest.approx(0.3)
    assert read.leakage == pytest.approx(150.0)


# jobs of the pool

@pytest.mark.parametrize("order", [("opal_dmuxn2_1", "opal_dmuxp2_1"),
                                   ("opal_dmuxp2_1", "opal_dmuxn2_1")])
def test_each_run_keeps_its_cells_axes_and_its_corners_grid(tmp_path, monkeypatch, order):
    """The pool calls the runs after jobs() has made them all: each must run on the axes of its
    own cell and the grid of its own corner, not those of the last cell or corner made."""
    ends = {"opal_dmuxn2_1": (0.0451, 1.2), "opal_dmuxp2_1": (0.028, 0.9)}
    found = {name: dynrun.Limits(cap, slew, 5, 0.0, {}, {}, 0.9, 0.0186)
             for name, (cap, slew) in ends.items()}
    corners = [corner("tt"), corner("ss")]
    grids = {corners[0].name: ((0.0186, 0.0966), (0.001, 0.0234)),
             corners[1].name: ((0.02, 0.1), (0.0012, 0.03))}
    for name in order:
        (tmp_path / f"{name}.spice").write_text("")
    monkeypatch.setattr(setup, "grid", lambda name: grids[name])
    monkeypatch.setattr(setup, "thresholds", lambda name: THRESHOLDS)
    monkeypatch.setattr(dynrun, "_job", lambda cell, corner, netlist, thresholds, folder, run:
                        lambda: run(None))
    for name in ("clock_arc", "data_arc", "constraint_run"):
        monkeypatch.setattr(dynrun, name, lambda bench, item, slews, loads: (slews, loads))
    monkeypatch.setattr(dynrun, "pins_run", lambda bench, slew, load: (slew, load))

    made = dynrun.jobs(list(order), corners, str(tmp_path), str(tmp_path / "work"), found)
    kinds = set()
    for (corner_name, name, kind, _), job, _, _ in made:
        kinds.add(kind)
        kit_slews, kit_loads = grids[corner_name]
        if kind == "pins":
            assert job() == (kit_slews[1], kit_loads[0])
            continue
        slews, loads = job()
        assert (slews[0], loads[0]) == (kit_slews[0], kit_loads[0])
        assert (slews[-1], loads[-1]) == (ends[name][1], ends[name][0])
    assert kinds == {"clock", "data", "constraint", "pins"}


# ngspice: a missing netlist, output that cannot be read, a failed measure

def test_missing_netlist_fails_naming_it(tmp_path):
    with pytest.raises(spice.SimulationError, match="netlist missing"):
        dynrun._netlist(str(tmp_path), "opal_dmuxn2_1")
    with pytest.raises(spice.SimulationError, match="netlist missing"):
        Bench(CELLS["opal_dmuxn2_1"], corner("tt"), str(tmp_path / "none.spice"),
              THRESHOLDS, str(tmp_path / "run"))


def rc_session(tmp_path, program="ngspice"):
    deck = "* rc\nr1 a b 1k\nc1 b 0 1p\nv1 a 0 dc 1\n.end\n"
    return Session(deck, str(tmp_path / "rc"), program)


def test_session_output_that_cannot_be_read_fails(tmp_path):
    needs_ngspice()
    with rc_session(tmp_path) as session:
        assert session.ask(['echo "opal r 1.5 2e-3"'], {"r": 2}) == {"r": [1.5, 2e-3]}
        with pytest.raises(spice.SimulationError, match="not understood"):
            session.ask(['echo "opal r nan"'], {"r": 1})
        with pytest.raises(spice.SimulationError, match="no result for r"):
            session.ask(['echo "opal q 1"'], {"q": 1, "r": 1})
        with pytest.raises(spice.SimulationError, match="no such command"):
            session.ask(["bogus_command"], {})
        with pytest.raises(spice.SimulationError, match="invalid"):
            session.ask(["op", "let x = v(nowhere)", 'echo "opal r $&x"'], {"r": 1})
        with pytest.raises(spice.SimulationError, match="ended before answering"):
            session.ask(["quit"], {})


def test_session_without_ngspice_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        rc_session(tmp_path, program="no-such-ngspice")


def test_a_measure_that_fails_fails_the_run(tmp_path):
    # with S0 low the cell never evaluates, so the data edge's delay has no target
    needs_ngspice()
    cell = CELLS["opal_dmuxn2_1"]
    bench = Bench(cell, corner("tt"), str(CASES / "opal_dmuxn2_1.spice"),
                  setup.thresholds(corner("tt").name), str(tmp_path / "bench"))
    try:
        values = (("D1", 0), ("S0", 1), ("S1", 0))
        found = bench.data_point("D0", values, 0.0186, 0.001, 5, 0.0186)
        assert found["d"] > 0
        with pytest.raises(spice.SimulationError, match="measure"):
            bench.data_point("D0", (("D1", 0), ("S0", 0), ("S1", 0)), 0.0186, 0.001, 5, 0.0186)
    finally:
        bench.close()


# the constraint search on the probe's netlist: the found value works, 2 ps short fails

@pytest.mark.parametrize("index", [0, 1, 2])
def test_constraint_search_on_a_small_deck_just_past_each_limit(tmp_path, index):
    needs_ngspice()
    cell = CELLS["opal_dmuxn2_1"]
    typical = corner("tt")
    constraint = dynamic.plan(cell)[1][index]
    load = dynrun.constraint_load(constraint, [0.001, 0.043])
    bench = Bench(cell, typical, str(CASES / "opal_dmuxn2_1.spice"),
                  setup.thresholds(typical.name), str(tmp_path / "bench"))
    try:
        values = constraint.sides[0].values
        floor, ceiling = dynrun.search_range(constraint, bench.full(0.0186), bench.full(0.0186))

        def trial(offset):
            return bench.constraint_trial(constraint, values, 0.0186, 0.0186, load, offset, 5)
        fail, work, _ = dynamic.boundary(trial, 0.001, floor, ceiling)
        assert work - fail <= 0.001
        assert trial(work).works
        assert not trial(work - 0.002).works
    finally:
        bench.close()


# one figure by a second simulation: max_capacitance

def test_max_capacitance_against_a_second_simulation(tmp_path):
    """The limit search's load evaluates within half the phase in a deck written apart from it,
    and half a femtofarad more does not: a factor of 2 either way, or a load found at the wrong
    corner or edge, fails by far."""
    needs_ngspice()
    cell = CELLS["opal_dmuxn2_1"]
    slow = corner("ss")
    kit_slews, kit_loads = setup.grid(slow.name)
    bench = Bench(cell, slow, str(CASES / "opal_dmuxn2_1.spice"), setup.thresholds(slow.name),
                  str(tmp_path / "limits"))
    try:
        limits = dynrun.limits(bench, kit_slews, kit_loads)
    finally:
        bench.close()
    side = dict(dynamic.plan(cell)[0][0].sides[0].values)
    # a side state searched last holds the least load; the others worked at it (None)
    slowest = min((k for k in limits.by_side if limits.by_side[k] is not None),
                  key=limits.by_side.get)
    levels = dict(v for s in dynamic.plan(cell)[0][0].sides if s.when == slowest
                  for v in s.values)
    assert set(levels) == set(side)
    times = {}
    for name, load in (("at", limits.max_capacitance), ("past", limits.max_capacitance + 5e-4)):
        folder = tmp_path / name
        folder.mkdir()
        text = (CASES / "eval_at_load.sp").read_text().replace("$PDK_ROOT", tech.pdk_root())
        params = " ".join(f"{k.lower()}={v}" for k, v in levels.items())
        text = re.sub(r"\.param .*", f".param vsup={slow.vdd:g} cload={load * 1e-12:g} "
                      f"{params}", text)
        (folder / "deck.sp").write_text(text)
        shutil.copy(CASES / "opal_dmuxn2_1.spice", folder)
        (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in setup.osdi_files()))
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert run.returncode == 0, run.stdout + run.stderr
        m = re.search(r"^t10\s*=\s*(\S+)", run.stdout, re.M)
        assert m, f"no t10 in the second simulation:\n{run.stdout}"
        times[name] = float(m.group(1)) * 1e9
    half = dynamic.PHASE_NS / 2
    assert 0.95 * half <= times["at"] <= half, times
    assert times["past"] > half, times
    assert limits.evaluate_ns == pytest.approx(times["at"], abs=0.005)


# the budget's schematic-level netlists

@pytest.mark.parametrize("kind, branches", [("n", 2), ("p", 2), ("n", 4), ("p", 4)])
def test_budget_netlists_have_the_cell_tables_pins_and_a_keeper_of_twice_act_a(kind, branches):
    from opal_slice.char import budget
    name, text = budget.probe_netlist(kind, branches)
    cards = [line.split() for line in text.splitlines() if line and not line.startswith("*")]
    assert cards[0][1:] == [name] + CELLS[name].port_order
    (keeper,) = [c for c in cards if c[0] == "XMK"]
    assert f"w={2 * tech.rule('Act_a'):.2f}u" in keeper and "l=0.50u" in keeper
    assert keeper[5] == ("sg13_lv_pmos" if kind == "n" else "sg13_lv_nmos")
    # the select device sits next to Y in every branch
    assert sum(1 for c in cards if c[0].startswith("XMS") and c[1] == "Y") == branches
