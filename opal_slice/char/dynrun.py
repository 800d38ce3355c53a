"""The runs of a dynamic cell: its limits, arcs, constraints, pins and leakage, and their tables."""
import json
import math
import os
import time
from dataclasses import asdict, dataclass

from opal_slice import logic
from opal_slice.char import arcs, dynamic, spice, tables
from opal_slice.char.dynamic import DynamicError
from opal_slice.char.dynbench import Bench

# Steps per expected output edge that the convergence check starts from.
FIRST_STEPS = 5
# Pins and leakage take the static cells' steps: they measure charges, not delays.
PIN_STEPS = spice.STEPS_PER_EDGE
# A guess-based search starts this wide, ns (constraints and slews) or pF (loads).
WIDTH_NS = 0.004
WIDTH_PF = 0.002
# In a leakage state, the output's hold may carry leakage (nA at most) but not a current that
# the cell drives against it (uA and more).
HOLD_LIMIT_A = 1e-7
# An output is settled, at the end of an arc's window, within this share of VDD of its rail.
SETTLED = tables.SETTLED


@dataclass
class Limits:
    """The axes' ends of a dynamic cell, found at the slow corner."""
    max_capacitance: float       # pF: the largest load evaluated within half the phase
    max_transition: float        # ns: the largest input slew that still evaluates in the phase
    steps: int                   # converged steps an edge of the searches
    moved_ns: float              # what doubling them moved the evaluation time
    by_side: dict                # clock side state -> its largest load, pF (None: not less)
    by_input: dict               # "PIN side" -> its largest slew, ns (None: not less)
    evaluate_ns: float           # clock edge to the 10% point at max_capacitance, slowest side
    clock_slew: float            # the clock edge of the load search, ns
    transients: int = 0
    seconds: float = 0.0

    def loads(self, first):
        return dynamic.axis(first, self.max_capacitance, "load")

    def slews(self, first):
        return dynamic.axis(first, self.max_transition, "slew")


def _floor(value, unit):
    return math.floor(value / unit + 1e-9) * unit


def clock_ceiling(thresholds):
    """The slowest clock edge whose full ramp fits in the phase, ns of slew."""
    ramp = spice.Ramp(1.0, thresholds).full_ns
    return dynamic.PHASE_NS / ramp


def least(sides, trial_of, ceiling, floor, tolerance, width, first_guess=None):
    """The least over side states of the largest value at which each works, no more than
    ceiling: a side that works at the least so far cannot lower it and is not searched. With
    first_guess, the first side is searched over the whole range from that guess. Returns
    ({side: its largest value, or None where it works at the least so far}, least)."""
    found = {}
    for k, side in enumerate(sides):
        trial = trial_of(side)
        if k == 0 and first_guess is not None:
            _, ceiling, _ = dynamic.boundary(trial, tolerance, floor, ceiling, guess=first_guess,
                                             width=width, works_above=False)
            found[side.when] = ceiling
            continue
        if trial(ceiling).works:
            found[side.when] = None
            continue
        _, largest, _ = dynamic.boundary(trial, tolerance, floor, ceiling, guess=ceiling,
                                         width=width, works_above=False)
        found[side.when] = largest
        ceiling = largest
    return found, ceiling


def limits(bench, kit_slews, kit_loads):
    """max_capacitance and max_transition of the bench's cell at the bench's corner.

    max_capacitance: the largest load into which the output reaches its evaluated rail (within
    10% of VDD) within half the phase of the clock's evaluate edge, the clock edge the kit's
    first slew, for the slowest side state, floored to 0.1 fF. max_transition: the largest slew
    of any input (the clock, or a data or select input whose legal edge arrives with the clock
    edge) at which the output still evaluates within the phase into max_capacitance, floored
    to 1 ps, and no more than a clock edge that fills the phase.
    """
    start = time.time()
    st, vdd = bench.st, bench.vdd
    found_arcs, _ = dynamic.plan(bench.cell)
    clock = found_arcs[0]
    clock_slew = kit_slews[0]

    def by_load(values, steps):
        def trial(load):
            x = bench.evaluate_trial(values, clock_slew, load, steps)["x"]
            return dynamic.Trial(load, dynamic.evaluated(x, vdd, st), x)
        return trial

    first = clock.sides[0].values
    _, load, _ = dynamic.boundary(by_load(first, FIRST_STEPS), dynamic.LOAD_TOLERANCE_PF,
                                  kit_loads[0], kit_loads[-1], works_above=False)

    def evaluate_time(steps):
        t10 = bench.evaluate_trial(first, clock_slew, load, steps, when=True)["t10"]
        return {"t10": t10 * 1e9}
    steps, _, moved = dynamic.converge(evaluate_time, FIRST_STEPS)
    by_side, load = least(clock.sides, lambda side: by_load(side.values, steps), kit_loads[-1],
                          kit_loads[0], dynamic.LOAD_TOLERANCE_PF, WIDTH_PF, first_guess=load)
    c_max = _floor(load, dynamic.LOAD_TOLERANCE_PF)
    slowest = min((k for k in by_side if by_side[k] is not None), key=by_side.get)
    values = dict((s.when, s.values) for s in clock.sides)[slowest]
    evaluate_ns = bench.evaluate_trial(values, clock_slew, c_max, steps, when=True)["t10"] * 1e9

    def by_slew(arc, values):
        def trial(slew):
            if arc.clocked:
                x = bench.evaluate_trial(values, slew, c_max, steps, within=dynamic.PHASE_NS)["x"]
            else:
                x = bench.evaluate_trial(values, clock_slew, c_max, steps, pin=arc.related,
                                         pin_slew=slew, within=dynamic.PHASE_NS)["x"]
            return dynamic.Trial(slew, dynamic.evaluated(x, vdd, st), x)
        return trial

    by_input, slew = {}, kit_slews[-1]
    for arc in found_arcs:
        ceiling = min(slew, clock_ceiling(bench.thresholds)) if arc.clocked else slew
        found, ceiling = least(arc.sides, lambda side, a=arc: by_slew(a, side.values), ceiling,
                               kit_slews[0], dynamic.TOLERANCE_NS, WIDTH_NS)
        by_input.update({f"{arc.related} {when}": v for when, v in found.items()})
        slew = min(slew, ceiling)
    t_max = _floor(slew, dynamic.TOLERANCE_NS)
    return Limits(round(c_max, 7), round(t_max, 6), steps, moved, by_side, by_input,
                  evaluate_ns, clock_slew, bench.transients, time.time() - start)


def clock_arc(bench, arc, slews, loads):
    """The clock's arc: the time step converged on the first side state at the grid's four
    corners, every side state screened there, then the slowest side state of each output edge
    swept over the grid."""
    start = time.time()
    corners = dynamic.corner_points(len(slews), len(loads))

    def measure(steps, sides=(0,)):
        out = {}
        for k in sides:
            for i, j in corners:
                found = bench.clock_point(arc.sides[k].values, slews[i], loads[j], steps)
                out[f"{k}_{i}_{j}_e"] = found["d_e"] * 1e9
                out[f"{k}_{i}_{j}_p"] = found["d_p"] * 1e9
        return out
    steps, screen, moved = dynamic.converge(measure, FIRST_STEPS)
    screen.update(measure(steps, range(1, len(arc.sides))))
    chosen = {}
    for edge in ("e", "p"):
        chosen[edge] = dynamic.slowest({k: [screen[f"{k}_{i}_{j}_{edge}"] for i, j in corners]
                                        for k in range(len(arc.sides))})
    sweeps, st = {}, bench.st
    for k in sorted(set(chosen.values())):
        side = arc.sides[k]
        leak = [bench.operating_point(side.values + ((arc.related, level),),
                                      1 - st.precharged if level == st.evaluate
                                      else st.precharged)[0]
                for level in (0, 1)]
        points = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                points[f"{i}_{j}"] = bench.clock_point(side.values, slew, load, steps)
        sweeps[k] = {"leak": leak, "points": points}
    return {"kind": "clock", "related": arc.related, "output": arc.output, "steps": steps,
            "moved_ns": moved, "chosen": chosen, "screen": screen,
            "sides": [s.when for s in arc.sides], "sweeps": sweeps,
            "transients": bench.transients, "seconds": time.time() - start}


def data_arc(bench, arc, slews, loads):
    """An input's legal edge during evaluation, screened and converged as the clock's arc."""
    start = time.time()
    corners = dynamic.corner_points(len(slews), len(loads))
    clock_slew = slews[0]

    def measure(steps, sides=(0,)):
        out = {}
        for k in sides:
            for i, j in corners:
                found = bench.data_point(arc.related, arc.sides[k].values, slews[i], loads[j],
                                         steps, clock_slew)
                out[f"{k}_{i}_{j}"] = found["d"] * 1e9
        return out
    steps, screen, moved = dynamic.converge(measure, FIRST_STEPS)
    screen.update(measure(steps, range(1, len(arc.sides))))
    k = dynamic.slowest({k: [screen[f"{k}_{i}_{j}"] for i, j in corners]
                         for k in range(len(arc.sides))})
    side = arc.sides[k]
    st = bench.st
    leak = bench.operating_point(side.values + ((st.clock, st.evaluate), (arc.related, st.on)),
                                 1 - st.precharged)[0]
    points = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            points[f"{i}_{j}"] = bench.data_point(arc.related, side.values, slew, load, steps,
                                                  clock_slew)
    return {"kind": "data", "related": arc.related, "output": arc.output, "steps": steps,
            "moved_ns": moved, "chosen": {"e": k}, "screen": screen, "clock_slew": clock_slew,
            "sides": [s.when for s in arc.sides], "sweeps": {k: {"leak": [leak],
                                                                  "points": points}},
            "transients": bench.transients, "seconds": time.time() - start}


def search_range(constraint, pin_ramp, clock_ramp):
    """(floor, ceiling) of a constraint's offset in ns: the floor must fail, the ceiling work.

    Forbidden setup: the input's edge half a phase into evaluation, or done a margin before the
    clock edge begins. Hold: the input's edge over before the clock edge begins, or begun after
    the end of evaluation. Legal setup: the edge begun after the end of evaluation, or over
    before the clock edge begins.
    """
    margin = 0.1
    if constraint.check == "setup" and not constraint.legal:
        return -dynamic.PHASE_NS / 2, pin_ramp / 2 + clock_ramp / 2 + margin
    if constraint.check == "hold":
        return -dynamic.PHASE_NS - pin_ramp / 2 - clock_ramp / 2 - margin, pin_ramp / 2 + margin
    return -pin_ramp / 2 - margin, dynamic.PHASE_NS + pin_ramp / 2 + clock_ramp / 2 + margin


def constraint_load(constraint, loads):
    """A forbidden setup disturbs the output most at the least load; a hold and a legal setup
    are hardest to complete at the largest."""
    return loads[0] if constraint.check == "setup" and not constraint.legal else loads[-1]


def constraint_run(bench, constraint, slews, loads):
    """A constraint on the 3 x 3 grid (input slew by clock slew): each value the least offset
    at which the cell works, to 1 ps. The time step is converged on the first side state at
    the grid's fastest and slowest corner; each corner takes the largest value over the side
    states, and the side state that holds it at the most corners is swept over the rest."""
    start = time.time()
    grid = [slews[p] for p in dynamic.CONSTRAINT_POINTS]
    load = constraint_load(constraint, loads)
    corners = dynamic.corner_points(len(grid), len(grid))

    def search(values, i, j, steps, guess=None, tolerance=dynamic.TOLERANCE_NS):
        pin_ramp, clock_ramp = bench.full(grid[i]), bench.full(grid[j])
        floor, ceiling = search_range(constraint, pin_ramp, clock_ramp)

        def trial(offset):
            return bench.constraint_trial(constraint, values, grid[i], grid[j], load, offset,
                                          steps)
        fail, work, tried = dynamic.boundary(trial, tolerance, floor, ceiling, guess=guess,
                                             width=WIDTH_NS)
        return work

    first = constraint.sides[0].values
    previous = {}
    checked = [corners[0], corners[-1]]

    def measure(steps):
        # at the grid's fastest and slowest corner, resolved finer than the 1 ps that a step
        # may move them, so that the search's own resolution does not decide the check
        out = {}
        for i, j in checked:
            out[f"{i}_{j}"] = search(first, i, j, steps, previous.get(f"{i}_{j}"),
                                     dynamic.TOLERANCE_NS / 4)
        previous.update(out)
        return out
    steps, base, moved = dynamic.converge(measure, FIRST_STEPS)
    for i, j in corners:
        if f"{i}_{j}" not in base:
            base[f"{i}_{j}"] = search(first, i, j, steps)
    # a side state that works at the largest value so far cannot be larger there
    greatest = [base[f"{i}_{j}"] for i, j in corners]
    screen = {0: list(greatest)}
    for k, side in enumerate(constraint.sides[1:], 1):
        screen[k] = []
        for c, (i, j) in enumerate(corners):
            if bench.constraint_trial(constraint, side.values, grid[i], grid[j], load,
                                      greatest[c], steps).works:
                screen[k].append(None)
                continue
            greatest[c] = search(side.values, i, j, steps, greatest[c])
            screen[k].append(greatest[c])
    k = dynamic.holder(screen)
    values = constraint.sides[k].values
    table = [[None] * len(grid) for _ in grid]
    for (i, j), value in zip(corners, greatest):
        table[i][j] = value
    for i in range(len(grid)):
        for j in range(len(grid)):
            if table[i][j] is None:
                near = [table[a][b] for a in range(len(grid)) for b in range(len(grid))
                        if table[a][b] is not None and abs(a - i) + abs(b - j) == 1]
                table[i][j] = search(values, i, j, steps, sum(near) / len(near) if near else None)
    return {"kind": "constraint", "name": constraint.name, "timing_type": constraint.timing_type,
            "pin": constraint.pin, "related": constraint.related, "table": table, "grid": grid,
            "load": load, "steps": steps, "moved_ns": moved, "chosen": k,
            "sides": [s.when for s in constraint.sides], "screen": screen,
            "transients": bench.transients, "seconds": time.time() - start}


def pins_run(bench, slew, load):
    """Each input's charge over a swing, each legal state of the others; the leakage of each
    legal input state, with the output at the level the function gives."""
    start = time.time()
    cell, st = bench.cell, bench.st
    node = dynamic._output(cell)[1]
    names = bench.inputs
    charges = {}
    for pin in names:
        others = [n for n in names if n != pin]
        for k, env in enumerate(dynamic.legal_vectors(cell, others)):
            if not dynamic.one_hot(cell, {**env, pin: st.on}):
                continue
            values = tuple((n, env[n]) for n in others)
            charges[f"{pin} {logic.when(env)}"] = bench.pin_charge(pin, values, slew, load,
                                                                   PIN_STEPS)
    leakage = []
    for env in dynamic.legal_vectors(cell, names):
        expected = logic.evaluate(node, env)
        power, held = bench.operating_point(tuple(env.items()), expected)
        # the cell must hold the level itself: the hold may only choose the state and carry
        # leakage, never a driven current
        if abs(held) > HOLD_LIMIT_A:
            raise DynamicError(f"{cell.name} state {logic.when(env)}: the output does not stay "
                               f"at {expected} by itself ({held:.3g} A into the hold)")
        leakage.append((logic.when(env), power, held))
    return {"kind": "pins", "charges": charges, "leakage": leakage, "slew": slew, "load": load,
            "transients": bench.transients, "seconds": time.time() - start}


# tables from the records

def _settled(value, rail, vdd, what):
    if abs(value - rail * vdd) > SETTLED * vdd:
        raise tables.TableError(f"{what}: output at {value:.4g} V at the end of its window, "
                                f"not settled to {rail * vdd:g} V")


def arc_tables(record, st, vdd, slews, loads, derate):
    """tables.ArcTables of a clock or data arc record: delays and slews in ns, energies in pJ."""
    rows, cols = len(slews), len(loads)
    arc = tables.ArcTables(record["related"], record["output"], "negative_unate")
    edges = {"e": st.out_evaluate, "p": st.out_precharge} if record["kind"] == "clock" else \
        {"e": st.out_evaluate}
    for key, edge in edges.items():
        k = record["chosen"][key]
        sweep = record["sweeps"][k] if k in record["sweeps"] else record["sweeps"][str(k)]
        leak = sum(sweep["leak"]) / len(sweep["leak"])
        delay = [[0.0] * cols for _ in range(rows)]
        slew = [[0.0] * cols for _ in range(rows)]
        energy = [[0.0] * cols for _ in range(rows)]
        for i in range(rows):
            for j in range(cols):
                name = f"{i}_{j}"
                if name not in sweep["points"]:
                    raise tables.TableError(f"{record['related']} -> {record['output']}: no "
                                            f"point {name}")
                p = sweep["points"][name]
                what = f"{record['related']} -> {record['output']} ({slews[i]}, {loads[j]})"
                if record["kind"] == "clock":
                    d, s = p[f"d_{key}"], p[f"s_{key}"]
                    if key == "e":
                        window, charge, end = p["t2"], p["q_e"], p["e_e"]
                    else:
                        window, charge, end = p["stop"] - p["t2"], p["q_p"], p["e_p"]
                    rail = 1 - st.precharged if key == "e" else st.precharged
                else:
                    d, s = p["d"], p["s"]
                    window, charge, end = p["stop"] - p["begin"], p["q"], p["e"]
                    rail = 1 - st.precharged
                    if abs(p["e0"] - st.precharged * vdd) > dynamic.RAIL_SHARE * vdd:
                        raise tables.TableError(f"{what}: output at {p['e0']:.4g} V when the "
                                                "input's edge begins, not precharged")
                _settled(end, rail, vdd, what)
                if d <= 0 or s <= 0:
                    raise tables.TableError(f"{what}: a delay or slew that is not positive")
                delay[i][j] = d * 1e9
                slew[i][j] = s * 1e9 * derate
                value = -vdd * charge - leak * window
                if edge == "rise":
                    value -= loads[j] * 1e-12 * vdd * vdd
                energy[i][j] = value * 1e12
        arc.tables[f"cell_{edge}"] = delay
        arc.tables[f"{edge}_transition"] = slew
        arc.energy[f"{edge}_power"] = energy
    return arc


def pin_capacitance(record, names, vdd):
    """{pin: (rise, fall)} in pF: charge over the swing, mean over the legal states."""
    caps = {}
    for pin in names:
        values = [v for key, v in record["charges"].items() if key.split(" ")[0] == pin]
        if not values:
            raise tables.TableError(f"no input charge of {pin}")
        rise = sum(-q1 / vdd for q1, _ in values) / len(values) * 1e12
        fall = sum(q2 / vdd for _, q2 in values) / len(values) * 1e12
        if rise <= 0 or fall <= 0:
            raise tables.TableError(f"input {pin}: a capacitance that is not positive "
                                    f"({rise}, {fall})")
        caps[pin] = (rise, fall)
    return caps


def leakage(record):
    """[(when, pW)] of the legal states."""
    states = []
    for when, power, _ in record["leakage"]:
        if power <= 0:
            raise tables.TableError(f"state {when}: a leakage that is not positive ({power} W)")
        states.append((when, power * 1e12))
    if not states:
        raise tables.TableError("no leakage state")
    return states


def save(record, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "result.json"), "w") as f:
        json.dump(asdict(record) if isinstance(record, Limits) else record, f, indent=1)


# jobs of the characteriser's pool, and the Liberty cell

def is_dynamic(cell):
    return cell.kind in dynamic.STYLES


def axes(limits, kit_slews, kit_loads):
    """(slews, loads, constraint grid) of a dynamic cell: the kit's first points, then shares
    of max_transition and max_capacitance."""
    slews = limits.slews(kit_slews[0])
    loads = limits.loads(kit_loads[0])
    return slews, loads, [slews[p] for p in dynamic.CONSTRAINT_POINTS]


def slow_corner(corners):
    found = [c for c in corners if c.process == "ss"]
    if len(found) != 1:
        raise DynamicError(f"the limits need one slow (ss) corner, not {len(found)}")
    return found[0]


def _netlist(netlist_dir, name):
    path = os.path.join(netlist_dir, f"{name}.spice")
    if not os.path.isfile(path):
        raise spice.SimulationError(f"netlist missing: {path} (run `signoff extract` first)")
    return path


def _job(cell, corner, netlist, thresholds, folder, run):
    def job():
        bench = Bench(cell, corner, netlist, thresholds, folder)
        try:
            record = run(bench)
        finally:
            bench.close()
        save(record, folder)
        return record
    return job


def limit_jobs(names, corners, netlist_dir, work):
    from opal_slice.cells.table import CELLS
    from opal_slice.char import setup
    corner = slow_corner(corners)
    kit_slews, kit_loads = setup.grid(corner.name)
    thresholds = setup.thresholds(corner.name)
    found = []
    for name in names:
        folder = os.path.join(work, corner.name, name, "limits")
        run = _job(CELLS[name], corner, _netlist(netlist_dir, name), thresholds, folder,
                   lambda bench: limits(bench, kit_slews, kit_loads))
        found.append(((corner.name, name, "limits", "max_capacitance and max_transition"),
                      run, None, folder))
    return found


def labels(cell):
    """(kind, label, arc or constraint) of every run of a dynamic cell but its pins."""
    found_arcs, constraints = dynamic.plan(cell)
    runs = [("clock" if a.clocked else "data", f"{a.related} -> {a.output}", a)
            for a in found_arcs]
    runs += [("constraint", c.name, c) for c in constraints]
    return runs


def _run_of(kind, item, slews, loads):
    """One arc's or constraint's run on the given axes. The pool calls it after the loops of
    jobs() have moved on, so each run holds its own axes rather than the loops' last."""
    if kind == "clock":
        return lambda bench: clock_arc(bench, item, slews, loads)
    if kind == "data":
        return lambda bench: data_arc(bench, item, slews, loads)
    return lambda bench: constraint_run(bench, item, slews, loads)


def _pins_run_of(slew, load):
    return lambda bench: pins_run(bench, slew, load)


def jobs(names, corners, netlist_dir, work, found_limits):
    from opal_slice.cells.table import CELLS
    from opal_slice.char import setup
    found = []
    for corner in corners:
        kit_slews, kit_loads = setup.grid(corner.name)
        thresholds = setup.thresholds(corner.name)
        for name in names:
            cell = CELLS[name]
            netlist = _netlist(netlist_dir, name)
            slews, loads, _ = axes(found_limits[name], kit_slews, kit_loads)
            for kind, label, item in labels(cell):
                folder = os.path.join(work, corner.name, name, label.replace(" -> ", "_"))
                run = _run_of(kind, item, slews, loads)
                found.append(((corner.name, name, kind, label),
                              _job(cell, corner, netlist, thresholds, folder, run), None, folder))
            folder = os.path.join(work, corner.name, name, "pins")
            run = _job(cell, corner, netlist, thresholds, folder,
                       _pins_run_of(kit_slews[1], kit_loads[0]))
            found.append(((corner.name, name, "pins", "pins and leakage"), run, None, folder))
    return found


def liberty_cell(cell, corner, area, found_limits, results, kit_slews, kit_loads, thresholds):
    from opal_slice.char import liberty
    st = dynamic.style(cell)
    slews, loads, _ = axes(found_limits, kit_slews, kit_loads)
    derate = thresholds["slew_derate_from_library"]

    def record(kind, label):
        key = (corner.name, cell.name, kind, label)
        if key not in results:
            raise tables.TableError(f"{cell.name} at {corner.name}: no result of {label}")
        return results[key]
    arc_list, constraints = [], []
    for kind, label, item in labels(cell):
        found = record(kind, label)
        if kind == "constraint":
            constraints.append((item.pin, item.related, item.timing_type, item.table,
                                found["table"]))
        else:
            arc_list.append(arc_tables(found, st, corner.vdd, slews, loads, derate))
    pins = record("pins", "pins and leakage")
    caps = pin_capacitance(pins, arcs.inputs_of(cell), corner.vdd)
    return liberty.dynamic_cell(cell, area, caps, leakage(pins), arc_list, constraints, slews,
                                loads)
