"""opal_dmuxp2_1: its schematic, its function, keeper, stack current, evaluation and droop."""
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import logic, tech  # noqa: E402
from opal_slice.cells import opal_dmuxp2_1 as generator  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.char import setup  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402

import cellsim  # noqa: E402

import secondsim  # noqa: E402

CELL = "opal_dmuxp2_1"
CASES = REPO / "tests" / "cases" / CELL
NETLIST = REPO / "build" / "extracted" / f"{CELL}.spice"
TOLERANCE = 0.1          # of VDD: driven levels, and the locked bound of a non-evaluating Y
PHASE = 2e-9             # s, half of the 4 ns clock (architecture, section 11)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# (model, drain, gate, source, bulk): the foot, each branch as two series stacks with the select
# next to Y, the predischarge, the keeper and its inverter
DEVICES = Counter([
    (PMOS, "foot", "CKB", "VDD", "VDD"),
    (PMOS, "mid0_1", "D0", "foot", "VDD"), (PMOS, "Y", "S0", "mid0_1", "VDD"),
    (PMOS, "mid0_2", "D0", "foot", "VDD"), (PMOS, "Y", "S0", "mid0_2", "VDD"),
    (PMOS, "mid1_1", "D1", "foot", "VDD"), (PMOS, "Y", "S1", "mid1_1", "VDD"),
    (PMOS, "mid1_2", "D1", "foot", "VDD"), (PMOS, "Y", "S1", "mid1_2", "VDD"),
    (NMOS, "Y", "CKB", "VSS", "VSS"), (NMOS, "Y", "keeper_b", "VSS", "VSS"),
    (PMOS, "keeper_b", "Y", "VDD", "VDD"), (NMOS, "keeper_b", "Y", "VSS", "VSS")])
# w, l and fingers by (model, gate); m = 1 everywhere
SIZES = {(PMOS, "CKB"): ("2.0u", "0.13u", "2"), (NMOS, "CKB"): ("0.5u", "0.13u", "1"),
         (PMOS, "D0"): ("0.8u", "0.13u", "1"), (PMOS, "S0"): ("0.8u", "0.13u", "1"),
         (PMOS, "D1"): ("0.8u", "0.13u", "1"), (PMOS, "S1"): ("0.8u", "0.13u", "1"),
         (NMOS, "keeper_b"): ("0.3u", "0.5u", "1"),
         (PMOS, "Y"): ("0.3u", "0.13u", "1"), (NMOS, "Y"): ("0.15u", "0.13u", "1")}
KEEPER_L = 0.50          # um, the keeper's length: its gate is the only one this long
# a name, "=", a number, and whatever ngspice prints after it (trig, targ, at)
MEAS = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?:\s.*)?$")

# Hand figure of the evaluating stack (test_stack_current_against_hand_figure), as
# tests/test_opal_ebufn_4.py makes it for a single device. Assumed, not read from the kit: the
# threshold (a round figure for the thin-oxide devices at 1.2 V) and the carriers' saturation
# velocity, a physical figure.
THRESHOLD = 0.35         # V
SATURATION_VELOCITY = 1.0e5   # m/s
# Simulated over hand current, measured on the drawn cell: 0.259 for both branches, against
# 0.316 for the single output PMOS of opal_ebufn_4; the hand figure leaves out the body effect of
# the stack's inner nodes and each device's own velocity saturation, which likely make the
# difference. The band spans 1.4 times the ratio either way, so a simulated current a factor of
# 2 from the hand figure falls outside it.
RATIO_MEASURED = 0.259
RATIO_BAND = (round(RATIO_MEASURED / 1.4, 3), round(RATIO_MEASURED * 1.4, 3))
MODELS = ("libs.tech", "ngspice", "models")


def run_deck(deck, folder):
    return cellsim.run_deck(deck, CELL, folder, MEAS)


def corner(process):
    found = [c for c in setup.corners() if c.process == process]
    assert len(found) == 1, f"the lock has {len(found)} corners of process {process}"
    return found[0]


def at_corner(deck, process, folder):
    """The deck, written for the typical corner, moved to the lock's corner of that process."""
    typical, wanted = corner("tt"), corner(process)
    text = deck.read_text()
    for old, new in ((f"cornerMOSlv.lib {typical.section}\n", f"cornerMOSlv.lib {wanted.section}\n"),
                     (f".temp {typical.temp:g}\n", f".temp {wanted.temp:g}\n"),
                     (f".param vsupply={typical.vdd:g}\n", f".param vsupply={wanted.vdd:g}\n")):
        assert text.count(old) == 1, f"{deck.name}: needs the line {old.strip()!r} once"
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(text)
    return path, wanted


# --- the schematic -----------------------------------------------------------------------------

def test_symbol_pin_order():
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{CELL}.sym")
    assert pins == CELLS[CELL].port_order == ["D0", "D1", "S0", "S1", "CKB", "Y", "VDD", "VSS"]


def test_schematic_devices(tmp_path):
    """The exported schematic: first card in the symbol's pin order, the devices as specified."""
    def params(words):
        w, l, ng = SIZES[(words[5], words[2])]
        return {"w": w, "l": l, "ng": ng, "m": "1"}
    assert cellsim.exported_devices(CELL, tmp_path, params) == DEVICES


# --- function in ngspice ------------------------------------------------------------------------

def test_every_state_against_the_cell_table(tmp_path):
    """Every one-hot select state and data value through a predischarge and an evaluation: Y
    within 10% of VDD of the cell table's value at the end of each half of the clock."""
    outputs = logic.outputs(CELLS[CELL].function)
    assert list(outputs) == ["Y"], f"{CELL}: outputs {list(outputs)}"
    node = outputs["Y"][1]
    assert logic.variables(node) == {"CKB", "S0", "S1", "D0", "D1"}

    values, log = run_deck(CASES / "states.cir", tmp_path)
    assert "vdd_level" in values, f"no vdd_level in the ngspice output:\n{log}"
    vdd = values["vdd_level"]
    assert vdd > 1.0, f"supply {vdd} V"
    checked = Counter()
    for select, s0, s1 in (("s0", 0, 1), ("s1", 1, 0), ("none", 1, 1)):
        for d0 in (0, 1):
            for d1 in (0, 1):
                for half, ckb in (("pre", 1), ("eval", 0)):
                    name = f"y_{half}_{select}_d{d0}{d1}"
                    assert name in values, f"{name} not measured:\n{log}"
                    env = {"CKB": ckb, "S0": s0, "S1": s1, "D0": d0, "D1": d1}
                    want = logic.evaluate(node, env)
                    assert abs(values[name] - vdd * want) <= TOLERANCE * vdd, \
                        f"{name} = {values[name]:.4f} V, expected {want}"
                    checked[(half, want)] += 1
    # 12 predischarges low; of the evaluations 4 pull Y high (a selected branch with its data
    # low), the other 8 hold it low
    assert checked == {("pre", 0): 12, ("eval", 1): 4, ("eval", 0): 8}


# --- the keeper's drawn width ---------------------------------------------------------------------

def gate_widths(gds, length):
    """Widths (um) of the gates in a GDS that are `length` long: each region where GatPoly
    crosses Activ in the top cell, whose extent along x is its length and along y its width."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))            # a garbled file raises here
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.layer(name))))

    gates = (region("Activ") & region("GatPoly")).merged()
    dbu, widths = layout.dbu, []
    for polygon in gates.each():
        if not polygon.is_box():
            raise ValueError(f"{gds}: a gate that is not a rectangle at {polygon.bbox()}")
        box = polygon.bbox()
        if abs(box.width() * dbu - length) < 1e-6:
            widths.append(round(box.height() * dbu, 4))
    if not widths:
        raise ValueError(f"{gds}: no gate {length} um long")
    return widths


def least_keeper_width(gds, length=KEEPER_L):
    return min(gate_widths(gds, length))


def write_gates(path, gates):
    """A GDS with one cell holding, for each (x, w, l), an Activ strip w high crossed by a gate
    l long at x (um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gates")
    um = lambda v: int(round(v * 1000))
    for x, w, l in gates:
        top.shapes(layout.layer(*tech.layer("Activ"))).insert(
            db.Box(um(x - 0.5), 0, um(x + l + 0.5), um(w)))
        top.shapes(layout.layer(*tech.layer("GatPoly"))).insert(
            db.Box(um(x), um(-0.2), um(x + l), um(w + 0.2)))
    layout.write(str(path))
    return path


def test_keeper_width_is_read_from_gates(tmp_path):
    # only the gates of the keeper's length count, whatever else stands beside them
    gds = write_gates(tmp_path / "a.gds", [(0, 0.80, 0.13), (3, 0.30, 0.50)])
    assert gate_widths(gds, 0.50) == [0.30]
    # two keepers, in both orders: the least
    for order in ([(0, 0.40, 0.50), (3, 0.30, 0.50)], [(0, 0.30, 0.50), (3, 0.40, 0.50)]):
        assert least_keeper_width(write_gates(tmp_path / "b.gds", order)) == 0.30


def test_keeper_width_just_under_the_bound_is_found(tmp_path):
    bound = 2 * tech.rule("Act_a")
    under = round(bound - tech.grid(), 4)
    assert least_keeper_width(write_gates(tmp_path / "c.gds", [(0, under, 0.50)])) < bound
    assert least_keeper_width(write_gates(tmp_path / "d.gds", [(0, bound, 0.50)])) >= bound


def test_keeper_width_refuses_bad_input(tmp_path):
    with pytest.raises(FileNotFoundError):
        least_keeper_width(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(RuntimeError):
        least_keeper_width(garbled)
    with pytest.raises(ValueError, match="no gate 0.5 um long"):
        least_keeper_width(write_gates(tmp_path / "e.gds", [(0, 0.30, 0.13)]))


def test_drawn_keeper_width(tmp_path):
    """The keeper as drawn by the generator is at least 2 Act_a wide (architecture, section 5),
    and it is the only gate of its length."""
    gds = generator.build(str(tmp_path))
    widths = gate_widths(gds, KEEPER_L)
    assert len(widths) == 1, f"{len(widths)} gates {KEEPER_L} um long: {widths}"
    bound = 2 * tech.rule("Act_a")
    print(f"keeper: drawn W {widths[0]} um, 2 Act_a = {bound} um")
    assert widths[0] >= bound - 1e-9


# --- the evaluating stack's current ----------------------------------------------------------------

def card_values(device, keys, section="mos_tt"):
    """Parameters of the PSP card that the kit's subcircuit device uses, evaluated at a corner."""
    mod = open(secondsim.kit_file(*MODELS, "sg13g2_moslv_mod.lib")).read()
    parm = open(secondsim.kit_file(*MODELS, "sg13g2_moslv_parm.lib")).read()
    corner_names = secondsim.corner_params(open(secondsim.models_lib()).read(), section)
    card_name, defaults = secondsim.subckt_model(mod, device)
    card = secondsim.model_card(parm, card_name)
    missing = [k for k in keys if k not in card]
    assert not missing, f"model card {card_name} has no {', '.join(missing)}"
    names = {**corner_names, **defaults}
    return {k: secondsim.evaluate(card[k], names) for k in keys}


def stack_devices(text, gates):
    """Total W of the PMOS gated by each net of `gates` in a flat netlist, in m, and their one L."""
    widths, lengths = [], set()
    for gate in gates:
        found = [params for model, params in secondsim.gate_devices(text, gate) if model == PMOS]
        assert found, f"no PMOS gated by {gate}"
        widths.append(sum(p["w"] * p.get("m", 1.0) for p in found))
        lengths |= {round(p["l"], 12) for p in found}
    assert len(lengths) == 1, f"stack devices of several lengths: {sorted(lengths)}"
    return widths, lengths.pop()


def test_stack_devices_are_read_by_gate():
    text = ("X1 foot CKB VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X2 VDD CKB foot VDD sg13_lv_pmos w=1u l=0.13u\n"
            "X3 m D0 foot VDD sg13_lv_pmos w=0.8u l=0.13u m=2\n"
            "X4 Y CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n")
    widths, length = stack_devices(text, ["CKB", "D0"])
    assert widths == [pytest.approx(2.0e-6), pytest.approx(1.6e-6)] and length == 0.13e-6
    with pytest.raises(AssertionError, match="no PMOS gated by S0"):
        stack_devices(text, ["CKB", "S0"])
    with pytest.raises(AssertionError, match="several lengths"):
        stack_devices(text + "X5 m2 D0 foot VDD sg13_lv_pmos w=0.8u l=0.26u\n", ["D0"])
    with pytest.raises(ValueError, match="not understood"):
        stack_devices("X6 a b sg13_lv_pmos w=1u l=0.13u\n", ["b"])


def stack_hand_current(widths, length, vdd):
    """Current of a series stack of PMOS of one length, in A, gates at VSS and VDD/2 across it.

    The stack is taken as one device as wide as its last (the select, next to Y) and of the
    length that gives the same W/L in the linear region, L_eq = L W_last sum(1 / W_i). Then the
    critical-field model with E_c = 2 v_sat / mu, saturated once V_DS reaches
        V_DSAT = E_c L_eq (sqrt(1 + 2 V_GT / (E_c L_eq)) - 1),
        I = mu Cox (W / L_eq) (V_GT V - V^2 / 2) / (1 + V / (E_c L_eq)),  V = min(VDD/2, V_DSAT),
    Cox = eps0 epsroxo / toxo and mu = uo from the kit's PSP card, V_GT = VDD - V_T.
    """
    card = card_values(PMOS, ("uo", "toxo", "epsroxo"))
    cox = secondsim.EPS0 * card["epsroxo"] / card["toxo"]
    mu = card["uo"]
    width = widths[-1]
    equivalent = length * width * sum(1 / w for w in widths)
    field_length = 2 * SATURATION_VELOCITY / mu * equivalent
    vgt = vdd - THRESHOLD
    vdsat = field_length * ((1 + 2 * vgt / field_length) ** 0.5 - 1)
    v = min(vdd / 2, vdsat)
    return mu * cox * width / equivalent * (vgt * v - v * v / 2) / (1 + v / field_length)


def test_hand_figure_of_the_stack():
    # foot 2.0, data 1.6, select 1.6 um: L_eq = 0.13 x 1.6 x (1/2.0 + 2/1.6) = 0.364 um;
    # uo 0.017232 m2/Vs, Cox = eps0 3.9 / 1.9704 nm = 17.53 mF/m2, so mu Cox = 3.020e-4 A/V2;
    # E_c L_eq = 2e5 / 0.017232 x 0.364 um = 4.2247 V, V_DSAT = 0.7784 V, over V_DS = 0.6 V:
    # 3.020e-4 x 1.6 / 0.364 x (0.85 x 0.6 - 0.18) / (1 + 0.6 / 4.2247) = 0.3837 mA
    assert stack_hand_current([2.0e-6, 1.6e-6, 1.6e-6], 0.13e-6, 1.2) == \
        pytest.approx(0.3837e-3, rel=2e-3)
    # a single device reduces to the output-stage figure of opal_ebufn_4 (5.0 um: 2.742 mA)
    assert stack_hand_current([5.0e-6], 0.13e-6, 1.2) == pytest.approx(2.742e-3, rel=2e-3)


def test_stack_current_against_hand_figure(tmp_path):
    """With Y held at VDD/2 and CKB = 0, each selected branch's current with its data low, less
    the current with it high (the keeper's), against the stack's hand figure."""
    values, log = run_deck(CASES / "stack.cir", tmp_path)
    for key in ("vdd_level", "y_level", "iy0_d0", "iy0_d1", "iy1_d0", "iy1_d1"):
        assert key in values, f"no {key} in the ngspice output:\n{log}"
    vdd = values["vdd_level"]
    assert abs(values["y_level"] - vdd / 2) < 1e-3, "Y is not held at VDD/2"
    text = NETLIST.read_text()
    found = []
    for branch in (0, 1):
        simulated = values[f"iy{branch}_d0"] - values[f"iy{branch}_d1"]
        widths, length = stack_devices(text, ["CKB", f"D{branch}", f"S{branch}"])
        hand = stack_hand_current(widths, length, vdd)
        ratio = simulated / hand
        found.append(f"branch {branch}: W {', '.join(f'{w * 1e6:.2f}' for w in widths)} um, "
                     f"simulated {simulated * 1e6:.1f} uA, hand {hand * 1e6:.1f} uA, "
                     f"ratio {ratio:.3f}")
        secondsim.in_band(ratio, *RATIO_BAND, found[-1])
        # the keeper alone is weak beside the stack
        assert abs(values[f"iy{branch}_d1"]) < 0.05 * simulated, found[-1]
    print("\n".join(found))


# --- evaluation and droop on the extracted netlist --------------------------------------------------

@pytest.mark.parametrize("process", ["tt", "ss"])
def test_evaluation_within_the_phase(tmp_path, process):
    """Each branch pulls Y, loaded with the review probe's 30 fF, to 90% of VDD within the phase."""
    deck, where = at_corner(CASES / "evaluate.cir", process, tmp_path)
    values, log = run_deck(deck, tmp_path)
    for key in ("vdd_level", "eval0", "eval1", "delay0", "delay1", "yend0", "yend1"):
        assert key in values, f"no {key} in the ngspice output:\n{log}"
    assert values["vdd_level"] == pytest.approx(where.vdd, abs=1e-6)
    print(f"{where.name}: evaluation {values['eval0'] * 1e12:.1f} and {values['eval1'] * 1e12:.1f}"
          f" ps, delay to VDD/2 {values['delay0'] * 1e12:.1f} and {values['delay1'] * 1e12:.1f} ps")
    for branch in (0, 1):
        assert 0 < values[f"delay{branch}"] < values[f"eval{branch}"] < PHASE
        assert values[f"yend{branch}"] >= (1 - TOLERANCE) * where.vdd


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_droop_of_a_non_evaluating_y(tmp_path, process):
    """With every inner node charged by the history and one select falling in the phase, Y
    stays within 10% of VDD of its predischarged level, for either select and with the foot
    rising under it."""
    deck, where = at_corner(CASES / "droop.cir", process, tmp_path)
    values, log = run_deck(deck, tmp_path)
    names = ("droop_s0", "droop_s1", "droop_foot", "quiet")
    for key in ("vdd_level",) + names:
        assert key in values, f"no {key} in the ngspice output:\n{log}"
    vdd = values["vdd_level"]
    assert vdd == pytest.approx(where.vdd, abs=1e-6)
    print(f"{where.name}: " + ", ".join(f"{k} {values[k] * 1e3:.1f} mV" for k in names))
    for key in names:
        assert values[key] <= TOLERANCE * vdd, f"{key} = {values[key] * 1e3:.1f} mV"
