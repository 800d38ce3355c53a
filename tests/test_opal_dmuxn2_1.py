"""opal_dmuxn2_1: schematic, states in ngspice, the keeper's drawn width, the stack's pull."""
import math
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import logic, tech  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402

import cellsim  # noqa: E402

CELL = "opal_dmuxn2_1"
CASES = REPO / "tests" / "cases" / CELL
TOLERANCE = 0.1          # of VDD
PHASE = 2e-9             # s, the evaluation phase (250 MHz, 50% duty cycle)
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# (model, drain, gate, source, bulk): precharge, keeper and its inverter, both branches with the
# select device next to Y, the clocked foot
DEVICES = Counter([
    (PMOS, "Y", "CK", "VDD", "VDD"), (PMOS, "Y", "keeper_b", "VDD", "VDD"),
    (PMOS, "keeper_b", "Y", "VDD", "VDD"), (NMOS, "keeper_b", "Y", "VSS", "VSS"),
    (NMOS, "Y", "S0", "mid0", "VSS"), (NMOS, "mid0", "D0", "foot", "VSS"),
    (NMOS, "Y", "S1", "mid1", "VSS"), (NMOS, "mid1", "D1", "foot", "VSS"),
    (NMOS, "foot", "CK", "VSS", "VSS")])
# w, l and fingers by (model, drain, gate); m = 1 throughout
SIZES = {(PMOS, "Y", "CK"): ("0.6u", "0.13u", "1"), (PMOS, "Y", "keeper_b"): ("0.3u", "0.5u", "1"),
         (PMOS, "keeper_b", "Y"): ("0.8u", "0.13u", "1"),
         (NMOS, "keeper_b", "Y"): ("0.4u", "0.13u", "1"),
         (NMOS, "Y", "S0"): ("0.74u", "0.13u", "1"), (NMOS, "mid0", "D0"): ("0.74u", "0.13u", "1"),
         (NMOS, "Y", "S1"): ("0.74u", "0.13u", "1"), (NMOS, "mid1", "D1"): ("0.74u", "0.13u", "1"),
         (NMOS, "foot", "CK"): ("1.48u", "0.13u", "2")}
MEAS = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
L_KEEPER = 0.50          # um, the keeper's drawn gate length

# Simulated over hand stack current, measured on the drawn cell: 0.990. The band spans 1.4 times
# it either way, so that a redrawn device or a model update stays inside and a factor of 2 (a
# branch device or the foot at half width in both, a missing finger pair) falls outside.
STACK_RATIO_MEASURED = 0.990
STACK_RATIO_BAND = (round(STACK_RATIO_MEASURED / 1.4, 3), round(STACK_RATIO_MEASURED * 1.4, 3))


def run_deck(name, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return cellsim.run_deck(CASES / name, CELL, folder, MEAS)


# --- the schematic -----------------------------------------------------------------------------

def test_symbol_pin_order():
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{CELL}.sym")
    assert pins == CELLS[CELL].port_order == ["D0", "D1", "S0", "S1", "CK", "Y", "VDD", "VSS"]


def test_schematic_devices(tmp_path):
    """The exported schematic: first card in the symbol's pin order, the devices and sizes."""
    def params(words):
        w, l, ng = SIZES[(words[5], words[1], words[2])]
        return {"w": w, "l": l, "ng": ng, "m": "1"}
    assert cellsim.exported_devices(CELL, tmp_path, params) == DEVICES


# --- function in ngspice on the extracted netlist ------------------------------------------------

def test_every_one_hot_state_through_precharge_and_evaluation(tmp_path):
    """Y high at the end of each precharge and, at the end of the evaluation, the cell table's
    value within 10% of VDD, for every one-hot select state and data value."""
    outputs = logic.outputs(CELLS[CELL].function)
    assert list(outputs) == ["Y"], f"{CELL}: outputs {list(outputs)}"
    node = outputs["Y"][1]
    assert logic.variables(node) == {"CK", "S0", "S1", "D0", "D1"}

    values, log = run_deck("states.cir", tmp_path)
    assert "vdd_level" in values, f"no vdd_level in the ngspice output:\n{log}"
    vdd = values["vdd_level"]
    assert vdd > 1.0, f"supply {vdd} V"
    states = [env for env in logic.vectors(["S0", "S1", "D0", "D1"]) if env["S0"] + env["S1"] <= 1]
    assert len(states) == 12
    falling = 0
    for env in states:
        tag = f"sel{env['S0']}{env['S1']}_d{env['D0']}{env['D1']}"
        for phase, ck in (("pre", 0), ("eval", 1), ("again", 0)):
            name = f"{phase}_{tag}"
            assert name in values, f"{name} not measured:\n{log}"
            want = logic.evaluate(node, dict(env, CK=ck))
            assert abs(values[name] - vdd * want) <= TOLERANCE * vdd, \
                f"{name} = {values[name]:.4f} V, expected {want}"
        falling += logic.evaluate(node, dict(env, CK=1)) == 0
    assert falling == 4, "the cell table's function evaluates in other than four states"


# --- the keeper's drawn width ---------------------------------------------------------------------

def gates(gds_path, cell=CELL):
    """(kind, W, L) in um of each gate of a flat cell: Activ under GatPoly, a pmos where pSD
    covers it. Gates run in y, so L is a gate's x extent and W its y extent."""
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise ValueError(f"{path}: not readable as GDS ({exc})") from exc
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{path}: no cell {cell}")

    def region(name):
        index = layout.find_layer(*tech.layer(name))
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    psd = region("pSD")
    found = []
    for polygon in (region("Activ") & region("GatPoly")).merged().each():
        box = polygon.bbox()
        kind = PMOS if not (psd & db.Region(polygon)).is_empty() else NMOS
        w, l = box.height() * layout.dbu, box.width() * layout.dbu
        found.append((kind, round(w, 3), round(l, 3)))
    return found


def keeper_width(gds_path, cell=CELL):
    """W of the one pmos gate of length L_KEEPER: the keeper's."""
    keepers = [w for kind, w, l in gates(gds_path, cell)
               if kind == PMOS and abs(l - L_KEEPER) < 1e-6]
    if len(keepers) != 1:
        raise ValueError(f"{gds_path}: {len(keepers)} pmos gates of L {L_KEEPER} um, "
                         "not one keeper")
    return keepers[0]


def keeper_wide_enough(width):
    """The architecture's rule: a keeper at least 2 x Act_a wide."""
    return width >= 2 * tech.rule("Act_a") - 1e-9


def test_keeper_drawn_at_least_twice_act_a(tmp_path):
    run = subprocess.run([sys.executable, "-m", f"opal_slice.cells.{CELL}", str(tmp_path)],
                         cwd=REPO, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"generator failed:\n{run.stdout}{run.stderr}"
    width = keeper_width(tmp_path / f"{CELL}.gds")
    print(f"keeper W {width} um, 2 x Act_a = {2 * tech.rule('Act_a')} um")
    assert keeper_wide_enough(width), f"keeper W {width} um is under 2 x Act_a"
    assert width == pytest.approx(float(SIZES[(PMOS, "Y", "keeper_b")][0].rstrip("u")))


def planted(folder, keepers, name="planted.gds"):
    """A flat cell with one pmos gate of L_KEEPER per width in keepers, and an nmos one."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*tech.layer(layer))).insert(
            db.Box(*(int(round(v * 1000)) for v in (x1, y1, x2, y2))))
    box("Activ", 0, 0, 1.0, 0.74)                       # an nmos of L 0.5, not under pSD
    box("GatPoly", 0.3, -0.2, 0.8, 0.94)
    for k, w in enumerate(keepers):
        x = 2.0 + 2.0 * k
        box("Activ", x, 3.0, x + 1.18, 3.0 + w)
        box("GatPoly", x + 0.34, 2.8, x + 0.84, 3.2 + w)
        box("pSD", x - 0.2, 2.7, x + 1.38, 3.3 + w)
    path = Path(folder) / name
    layout.write(str(path))
    return path


def test_keeper_rule_just_past_its_limit(tmp_path):
    least = round(2 * tech.rule("Act_a"), 3)
    assert keeper_wide_enough(keeper_width(planted(tmp_path, [least], "at.gds")))
    assert not keeper_wide_enough(keeper_width(planted(tmp_path, [least - 0.005], "under.gds")))


def test_keeper_reading_refuses_what_it_cannot_read(tmp_path):
    with pytest.raises(ValueError, match="0 pmos gates"):
        keeper_width(planted(tmp_path, [], "none.gds"))
    with pytest.raises(ValueError, match="2 pmos gates"):
        keeper_width(planted(tmp_path, [0.3, 0.6], "two.gds"))
    with pytest.raises(FileNotFoundError):
        keeper_width(tmp_path / "missing.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream at all")
    with pytest.raises(ValueError):
        keeper_width(garbled)
    with pytest.raises(ValueError, match="no cell"):
        keeper_width(planted(tmp_path, [0.3], "other.gds"), cell="nokit_cell")


# --- the evaluating stack's current ---------------------------------------------------------------

def stack_hand_current(on_currents):
    """Current of devices in series, each at its on-current as a strength: the stack as one
    device whose strength is their series sum, 1 / (sum of 1 / I_on), in A."""
    assert on_currents and all(i > 0 for i in on_currents), f"on-currents {on_currents}"
    return 1 / sum(1 / i for i in on_currents)


def test_hand_figure_of_the_stack():
    # 290 uA select and data (W 0.74u), 580 uA foot (W 1.48u): 1 / (2 / 290 + 1 / 580) = 116 uA
    assert stack_hand_current([290e-6, 290e-6, 580e-6]) == pytest.approx(116e-6, rel=1e-6)
    assert stack_hand_current([100e-6]) == pytest.approx(100e-6)
    with pytest.raises(AssertionError):
        stack_hand_current([290e-6, 0.0])


def test_stack_current_against_hand_figure(tmp_path):
    """The select, data and foot NMOS in series pulling Y, held at VDD/2, in a DC run of the
    extracted netlist, against the hand figure from each device's on-current in the kit's model
    at the sizes of the schematic."""
    devices, log_d = run_deck("device_current.cir", tmp_path / "devices")
    stack, log_s = run_deck("stack_current.cir", tmp_path / "stack")
    for key in ("ion_select", "ion_data", "ion_foot"):
        assert key in devices, f"no {key} in the ngspice output:\n{log_d}"
    for key in ("iy_s0_0", "iy_s0_1", "vdd_level", "y_level"):
        assert key in stack, f"no {key} in the ngspice output:\n{log_s}"
    assert abs(stack["y_level"] - stack["vdd_level"] / 2) < 1e-3, "Y is not held at VDD/2"
    # current into each drain source is negative while its device conducts
    on = [-devices[k] for k in ("ion_select", "ion_data", "ion_foot")]
    assert on[0] == pytest.approx(on[1], rel=1e-3), "select and data devices differ"
    assert on[2] / on[0] == pytest.approx(2.0, rel=0.02), "the foot is not two branch fingers"
    simulated = -(stack["iy_s0_1"] - stack["iy_s0_0"])
    hand = stack_hand_current(on)
    ratio = simulated / hand
    print(f"on-currents {', '.join(f'{i * 1e6:.1f}' for i in on)} uA; stack simulated "
          f"{simulated * 1e6:.1f} uA, hand {hand * 1e6:.1f} uA, ratio {ratio:.3f}; "
          f"keeper and leakage with S0 = 0: {stack['iy_s0_0'] * 1e9:.2f} nA")
    low, high = STACK_RATIO_BAND
    assert low <= ratio <= high, f"ratio {ratio:.3f} outside [{low}, {high}]"
    assert abs(stack["iy_s0_0"]) < 1e-3 * simulated, "Y's source takes more than the keeper"


# --- evaluation and droop, extracted netlist ---------------------------------------------------

def worst(values, names):
    """The largest of the named figures, with its name; a missing or non-finite one fails."""
    missing = [n for n in names if n not in values or not math.isfinite(values[n])]
    assert not missing, f"figures missing or not numbers: {', '.join(missing)}"
    name = max(names, key=lambda n: values[n])
    return name, values[name]


def evaluation_failures(values):
    """What breaks the evaluation bench's bounds: every branch reaches 10% of VDD within the
    phase, stays there to its end, and Y is precharged to 90% of VDD before and after."""
    vdd = values.get("vdd_level")
    assert vdd and math.isfinite(vdd), "no supply level"
    failures = []
    name, t = worst(values, ["t_eval_s0", "t_eval_s1", "t_eval_late"])
    if t > PHASE:
        failures.append(f"{name} = {t * 1e9:.3f} ns, over the {PHASE * 1e9:.1f} ns phase")
    name, level = worst(values, ["y_end_s0", "y_end_s1", "y_end_late"])
    if level > TOLERANCE * vdd:
        failures.append(f"{name} = {level:.3f} V at the end of the phase")
    for name in ("y_precharged_s0", "y_recharged_s0"):
        _, level = worst(values, [name])
        if level < (1 - TOLERANCE) * vdd:
            failures.append(f"{name} = {level:.3f} V, not precharged")
    return failures


def droop_failures(values):
    """The worst droop of a non-evaluating Y over the two selects, against 10% of VDD."""
    vdd = values.get("vdd_level")
    assert vdd and math.isfinite(vdd), "no supply level"
    name, droop = worst(values, ["droop_s0", "droop_s1"])
    return [f"{name} = {droop * 1e3:.1f} mV, over {TOLERANCE * vdd * 1e3:.0f} mV"] \
        if droop > TOLERANCE * vdd else []


GOOD_EVALUATION = {"vdd_level": 1.08, "t_eval_s0": 1.1e-9, "t_eval_s1": 1.1e-9,
                   "t_eval_late": 1.2e-9, "y_end_s0": 0.003, "y_end_s1": 0.003,
                   "y_end_late": 0.004, "y_precharged_s0": 1.08, "y_recharged_s0": 1.077}


def test_evaluation_judge_just_past_its_limits():
    assert evaluation_failures(GOOD_EVALUATION) == []
    for key in ("t_eval_s0", "t_eval_late"):
        assert evaluation_failures(dict(GOOD_EVALUATION, **{key: PHASE - 1e-12})) == []
        assert evaluation_failures(dict(GOOD_EVALUATION, **{key: PHASE + 1e-12}))
    assert evaluation_failures(dict(GOOD_EVALUATION, y_end_s1=0.1 * 1.08 + 1e-4))
    assert evaluation_failures(dict(GOOD_EVALUATION, y_recharged_s0=0.9 * 1.08 - 1e-4))


def test_droop_judge_both_orders_and_limits():
    bound = 0.1 * 1.2
    for a, b in ((0.05, bound + 1e-4), (bound + 1e-4, 0.05)):
        failures = droop_failures({"vdd_level": 1.2, "droop_s0": a, "droop_s1": b})
        assert len(failures) == 1 and failures[0].startswith("droop_s1" if b > a else "droop_s0")
    assert droop_failures({"vdd_level": 1.2, "droop_s0": bound - 1e-4, "droop_s1": 0.01}) == []


def test_judges_refuse_missing_or_garbled_figures():
    with pytest.raises(AssertionError, match="droop_s1"):
        droop_failures({"vdd_level": 1.2, "droop_s0": 0.01})
    with pytest.raises(AssertionError, match="t_eval_late"):
        evaluation_failures({k: v for k, v in GOOD_EVALUATION.items() if k != "t_eval_late"})
    with pytest.raises(AssertionError, match="droop_s0"):
        droop_failures({"vdd_level": 1.2, "droop_s0": float("nan"), "droop_s1": 0.01})
    with pytest.raises(AssertionError, match="supply"):
        droop_failures({"droop_s0": 0.01, "droop_s1": 0.01})


def test_evaluation_within_the_phase_at_the_slow_corner(tmp_path):
    """The selected branch discharges 50 fF (the review probe's load) within the 2 ns phase."""
    values, log = run_deck("evaluation_slow.cir", tmp_path)
    print(", ".join(f"{k} {values[k] * 1e9:.3f} ns" for k in values if k.startswith("t_eval")))
    failures = evaluation_failures(values)
    assert not failures, "\n".join(failures) + f"\n{log[-2000:]}"


def test_droop_within_bound_at_the_typical_corner(tmp_path):
    """The worst one-hot charge-sharing pattern with its history leaves Y within 10% of VDD."""
    values, log = run_deck("droop_typ.cir", tmp_path)
    print(", ".join(f"{k} {values[k] * 1e3:.1f} mV" for k in values if k.startswith("droop")))
    failures = droop_failures(values)
    assert not failures, "\n".join(failures) + f"\n{log[-2000:]}"
