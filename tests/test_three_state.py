"""opal_einvn_1's three-state figures: Z's capacitance by hand, disable and enable in ngspice."""
import copy
import os

import pytest

from opal_slice import libread
from opal_slice.compare import timing

import secondsim

CELL = "opal_einvn_1"
CORNER = "typ_1p20V_25C"
SECTION = "mos_tt"
LIB = os.path.join(secondsim.REPO, "build", "lib", f"opal_{CORNER}.lib")
NETLIST = os.path.join(secondsim.REPO, "build", "extracted", f"{CELL}.spice")
DISABLE_DECK = os.path.join(secondsim.CASES, f"{CELL}_disable.sp")
ENABLE_DECK = os.path.join(secondsim.CASES, f"{CELL}_enable.sp")

# Liberty over hand figure of Z: measured 0.95 (1.969 fF against 2.078 fF). The hand figure
# counts the overlaps at their oxide value, which the off devices deplete: each device alone in
# ngspice draws its bottom and STI junctions within 2% of the hand figure, its overlap, fringe
# and gate edge 11% (nmos) and 17% (pmos) under it. A factor of 2 either way (1.90 or 0.47)
# fails.
CAP_LOW, CAP_HIGH = 0.65, 1.35
# the disable deck, swept over the table's 7 slews, came within 0.11 ps (0.7%) of the Liberty
DISABLE_REL, DISABLE_ABS = 0.02, 2e-12
# the enable deck, swept over the table's 49 points, came within 0.42% of the Liberty; at the
# deck's point the enable rise (467 ps) is 1.41 times the fall (331 ps) and the disable delays
# are 44 ps and 6 ps, so each swap puts both edges 29% or more off
ENABLE_REL = 0.05
# TE_B = 1 floats Z, so TE_B falling enables it
ENABLE_SENSE, DISABLE_SENSE = "negative_unate", "positive_unate"


def built():
    """Our Liberty and extracted netlist, or a failure naming what is missing."""
    assert os.path.isfile(LIB), \
        f"{LIB} missing: build/lib is written by the characteriser (opal_slice/char, `make char`)"
    assert os.path.isfile(NETLIST), \
        f"{NETLIST} missing: build/extracted is written by " \
        f"`signoff extract signoff/opal.toml {CELL}`"
    lib = libread.load(LIB, cells=[CELL])
    return lib, lib.cell(CELL), timing.units(lib)


def timing_group(cell, kind):
    """The one TE_B -> Z timing group of this timing_type."""
    found = [arc for arc in cell.arcs
             if arc.related == "TE_B" and arc.output == "Z" and arc.kind == kind]
    assert len(found) == 1, f"{cell.name}: {len(found)} TE_B -> Z groups of type {kind}"
    return found[0]


def same_corner(lib, text):
    params = secondsim.deck_params(text)
    assert params["vdd"] == float(lib.header["nom_voltage"]), \
        f"deck at {params['vdd']} V, library at {lib.header['nom_voltage']} V"
    assert f".temp {lib.header['nom_temperature']:g}" in text, \
        "deck not at the library's temperature"
    return params


def grid_point(table, slew, load=None):
    assert any(abs(s / slew - 1) < 1e-6 for s in table.slews), (slew, table.slews)
    if load is not None:
        assert any(abs(c / load - 1) < 1e-6 for c in table.loads), (load, table.loads)


def simulate(deck, tmp_path):
    text = open(deck).read()
    path = secondsim.prepare(deck, tmp_path, {f"{CELL}.spice": NETLIST})
    return secondsim.measures(secondsim.run(path), secondsim.meas_names(text))


# output capacitance by hand

def diffusions(text, net):
    """Device sides on net in a flat netlist: [(model, {w, l, ...}, area, perimeter)], SI units."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        if len(nodes) != 5:
            raise ValueError(f"device line not understood (want d g s b model): {line}")
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = secondsim.spice_number(value)
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            if node != net:
                continue
            for key in ("w", "l", area, perimeter):
                if key not in params:
                    raise ValueError(f"device line has no {key}: {line}")
            found.append((nodes[4], params, params[area], params[perimeter]))
    return found


def swing_mean(vbi, grading, swing):
    """Charge over swing of a junction C0 (1 + V/vbi)^-grading taken from 0 to swing reverse
    bias, as a share of C0."""
    if swing == 0:
        return 1.0
    return vbi / ((1 - grading) * swing) * ((1 + swing / vbi) ** (1 - grading) - 1)


def output_capacitance(netlist_text, net, swing, section=SECTION):
    """Hand figure of a three-state output's capacitance, in F, with its parts.

    For each device side on the net, JUNCAP2's bottom, STI-edge and gate-edge junctions
    (swjuncap 3: area as, STI edge ps less the gate edge, gate edge w - 2 wot), each at its
    mean over the swing; the gate overlap eps0 epsroxo / toxovo times lov and the outer fringe
    cfrw per um, both over the model's CV width; plus the extracted wiring on the net.
    """
    models = ("libs.tech", "ngspice", "models")
    mod = open(secondsim.kit_file(*models, "sg13g2_moslv_mod.lib")).read()
    parm = open(secondsim.kit_file(*models, "sg13g2_moslv_parm.lib")).read()
    corner = secondsim.corner_params(open(secondsim.models_lib()).read(), section)
    sides = diffusions(netlist_text, net)
    if not sides:
        raise ValueError(f"no device has its drain or source on {net}")
    parts = dict.fromkeys(("junction", "overlap", "fringe", "wiring", "junction at 0 V"), 0.0)
    for device, params, area, perimeter in sides:
        card_name, defaults = secondsim.subckt_model(mod, device)
        card = secondsim.model_card(parm, card_name)
        names = {**corner, **defaults, **params}
        value = {}
        for key in ("swjuncap", "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti", "vbirgat",
                    "pbot", "psti", "pgat", "epsroxo", "toxovo", "lov", "cfrw", "wot", "dwq"):
            if key not in card:
                raise ValueError(f"model card {card_name} has no {key}")
            value[key] = secondsim.evaluate(card[key], names)
        if value["swjuncap"] != 3:
            raise ValueError(f"{card_name}: swjuncap {value['swjuncap']:g}, the hand figure "
                             "takes the junction geometry of swjuncap 3")
        if names.get("ng", 1.0) != 1:
            raise ValueError(f"{device}: ng {names['ng']:g}, the hand figure takes one finger")
        w, m = params["w"], names.get("m", 1.0)
        gate_edge = w - 2 * value["wot"]
        for length, cj, vbi, grading in ((area, "cjorbot", "vbirbot", "pbot"),
                                         (perimeter - gate_edge, "cjorsti", "vbirsti", "psti"),
                                         (gate_edge, "cjorgat", "vbirgat", "pgat")):
            zero = m * length * value[cj]
            parts["junction at 0 V"] += zero
            parts["junction"] += zero * swing_mean(value[vbi], value[grading], swing)
        parts["overlap"] += m * secondsim.EPS0 * value["epsroxo"] / value["toxovo"] * \
            value["lov"] * (gate_edge + value["dwq"])
        parts["fringe"] += m * value["cfrw"] * (w + value["dwq"]) / 1e-6
    parts["wiring"], _ = secondsim.wiring_cap(netlist_text, net)
    total = sum(v for k, v in parts.items() if k != "junction at 0 V")
    return total, parts


def test_z_capacitance_against_hand_figure():
    """Z with the driver off touches the source of one sg13_lv_pmos (W 1.0 um) and one
    sg13_lv_nmos (W 0.74 um). Each junction sees 0 to VDD of reverse bias over a swing (the
    nmos to VSS, the pmos to VDD), so the hand figure takes each at its charge over that swing,
    what the characteriser measures; the zero-bias figure, an upper bound, is in the message."""
    lib, cell, unit = built()
    vdd = float(lib.header["nom_voltage"])
    hand, parts = output_capacitance(open(NETLIST).read(), "Z", vdd)
    pin = cell.pins.get("Z", {})
    assert "capacitance" in pin, f"{LIB}: {CELL} pin Z has no capacitance"
    got = pin["capacitance"] * unit["cap"]
    detail = ", ".join(f"{k} {v * 1e15:.3f}" for k, v in parts.items())
    secondsim.in_band(got / hand, CAP_LOW, CAP_HIGH,
                      f"{CELL} Z {got * 1e15:.3f} fF over hand {hand * 1e15:.3f} fF ({detail} fF)")
    for key in ("rise_capacitance", "fall_capacitance"):
        assert key in pin, f"{LIB}: {CELL} pin Z has no {key}"
        secondsim.in_band(pin[key] * unit["cap"] / hand, CAP_LOW, CAP_HIGH, f"{CELL} Z {key}")


def test_hand_figure_of_one_source():
    # cjorbot 0.00097636 F/m2 x 0.2516 um2 = 0.2457 fF; cjorsti 25.279 aF/um x (2.16 um - 0.76 um)
    # = 0.0354 fF; cjorgat 30 aF/um x 0.76 um (w - 2 wot) = 0.0228 fF; 0.3039 fF at 0 V.
    # Over 0 to 1.2 V the grading law leaves 0.838 (bottom), 0.867 (STI) and 0.874 (gate edge)
    # of that: 0.2059 + 0.0307 + 0.0199 = 0.2565 fF. Overlap 15.41 fF/um2 x 0.020423 um (lov)
    # x 0.75 um (w - 2 wot + dwq) = 0.2361 fF; fringe 0.2 fF/um x 0.73 um (w + dwq) = 0.146 fF
    line = "X1 n1 g Z VSS sg13_lv_nmos as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0\n" \
           "Cw0 Z VSS 1e-15\n"
    hand, parts = output_capacitance(line, "Z", 1.2)
    assert parts["junction at 0 V"] == pytest.approx(0.3039e-15, rel=2e-3)
    assert parts["junction"] == pytest.approx(0.2565e-15, rel=2e-3)
    assert parts["overlap"] == pytest.approx(0.2361e-15, rel=2e-3)
    assert parts["fringe"] == pytest.approx(0.146e-15, rel=1e-3)
    assert hand == pytest.approx((0.2565 + 0.2361 + 0.146 + 1.0) * 1e-15, rel=2e-3)


# disable delay

def test_disable_delay_against_second_simulation(tmp_path):
    """three_state_disable cell_rise (0 to Z, A = 1) and cell_fall (1 to Z, A = 0) at one slew
    of the table (tests/cases/opal_einvn_1_disable.sp): TE_B's 50% crossing to the moment the
    current into an ideal source holding Z at VDD/2 falls to a tenth of its value before the
    edge."""
    lib, cell, unit = built()
    text = open(DISABLE_DECK).read()
    slew = same_corner(lib, text)["slew"] / unit["time"]
    arc = timing_group(cell, "three_state_disable")
    assert arc.sense == DISABLE_SENSE, f"three_state_disable is {arc.sense}"

    got = simulate(DISABLE_DECK, tmp_path)

    # A = 0 drives current into the source, A = 1 draws it; the held copies match before the edge
    assert got["before_a0"] > 1e-6 and got["before_a1"] < -1e-6, got
    for side in ("a0", "a1"):
        assert got[f"before_{side}"] == pytest.approx(got[f"held_{side}"], rel=1e-3), got

    simulated = {"cell_rise": got["rise_0z"], "cell_fall": got["fall_1z"]}
    for key, value in simulated.items():
        table = arc.tables[key]
        grid_point(table, slew)
        for load in table.loads:
            want = table.at(slew, load) * unit["time"]
            assert abs(value - want) <= max(DISABLE_REL * abs(want), DISABLE_ABS), \
                f"three_state_disable {key} at {slew} ns, {load} pF: simulated " \
                f"{value * 1e12:.2f} ps against the Liberty's {want * 1e12:.2f} ps"


# enable arc and its sense

def check_enable(cell, simulated, slew, load, unit):
    """The cell's three_state_enable from TE_B: its sense, and cell_rise and cell_fall at
    (slew, load) within ENABLE_REL of the simulated Z rise (A = 0) and fall (A = 1)."""
    arc = timing_group(cell, "three_state_enable")
    problems = []
    if arc.sense != ENABLE_SENSE:
        problems.append(f"sense {arc.sense}, not {ENABLE_SENSE}")
    for key, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
        table = arc.tables[key]
        grid_point(table, slew, load)
        want = table.at(slew, load) * unit["time"]
        if abs(simulated[edge] - want) > ENABLE_REL * abs(want):
            problems.append(f"{key} {want * 1e12:.1f} ps against the simulated Z {edge} "
                            f"{simulated[edge] * 1e12:.1f} ps")
    assert not problems, f"{cell.name} three_state_enable at ({slew} ns, {load} pF): " \
                         + "; ".join(problems)


def groups_swapped(cell):
    wrong = copy.deepcopy(cell)
    enable = timing_group(wrong, "three_state_enable")
    disable = timing_group(wrong, "three_state_disable")
    enable.kind, disable.kind = disable.kind, enable.kind
    enable.sense, disable.sense = disable.sense, enable.sense
    return wrong


def edges_swapped(cell):
    wrong = copy.deepcopy(cell)
    tables = timing_group(wrong, "three_state_enable").tables
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        tables[rise], tables[fall] = tables[fall], tables[rise]
    return wrong


def test_enable_arc_against_second_simulation(tmp_path):
    """TE_B falls with A = 0 (Z from 0) and with A = 1 (Z from VDD), Z floating from 10 ps
    before the edge into one grid point's load (tests/cases/opal_einvn_1_enable.sp); then the
    same check on copies of the cell with its enable and disable groups swapped, and with the
    enable arc's rise and fall swapped, fails on both edges."""
    lib, cell, unit = built()
    text = open(ENABLE_DECK).read()
    params = same_corner(lib, text)
    vdd = params["vdd"]
    slew, load = params["slew"] / unit["time"], params["load"] / unit["cap"]

    got = simulate(ENABLE_DECK, tmp_path)

    # Z starts at the rail opposite its driven level and ends at the driven one
    assert got["start_a0"] < 0.01 * vdd and got["start_a1"] > 0.99 * vdd, got
    assert got["end_a0"] > 0.99 * vdd and got["end_a1"] < 0.01 * vdd, got
    simulated = {"rise": got["enable_rise"], "fall": got["enable_fall"]}

    check_enable(cell, simulated, slew, load, unit)
    for what, wrong in (("enable and disable groups swapped", groups_swapped(cell)),
                        ("enable rise and fall swapped", edges_swapped(cell))):
        with pytest.raises(AssertionError) as caught:
            check_enable(wrong, simulated, slew, load, unit)
        message = str(caught.value)
        assert "cell_rise" in message and "cell_fall" in message, \
            f"with the {what} the check fails on one edge only: {message}"
