"""Liberty groups from the printed results: delays, slews, energies, capacitance, leakage."""
from dataclasses import dataclass, field

from opal_slice import logic
from opal_slice.char import arcs
from opal_slice.char.spice import Ramp

SETTLED = 0.01     # an output ends each window within this share of the swing from its rail


class TableError(RuntimeError):
    pass


@dataclass
class ArcTables:
    related: str
    output: str
    sense: str
    when: str = ""
    tables: dict = field(default_factory=dict)    # cell_rise, rise_transition, cell_fall, ...
    energy: dict = field(default_factory=dict)    # rise_power, fall_power
    kind: str = "combinational"                   # or three_state_enable, three_state_disable


def side_tables(plan, k, results, corner, slews, loads, derate):
    """Tables of one side state: delays and slews in ns, internal energies in pJ."""
    side = plan.sides[k]
    vdd = corner.vdd
    first = "rise" if side.sense == "positive_unate" else "fall"
    try:
        leak = [-vdd * results[f"leak{k}_{level}"][0] for level in (0, 1)]
    except KeyError as exc:
        raise TableError(f"{plan.related} -> {plan.output}: no leakage result {exc}") from exc
    out = {name: [[0.0] * len(loads) for _ in slews] for name in
           ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
            "fall_power")}
    for i in range(len(slews)):
        for j, load in enumerate(loads):
            key = f"{k}_{i}_{j}"
            if key not in results:
                raise TableError(f"{plan.related} -> {plan.output}: no result {key}")
            d1, d2, s1, s2, q1, q2, e1, e2, t2, stop = results[key]
            for edge, settled in ((first, e1), (_other(first), e2)):
                rail = vdd if edge == "rise" else 0.0
                if abs(settled - rail) > SETTLED * vdd:
                    raise TableError(f"{plan.related} -> {plan.output} side {side.when} point "
                                     f"({slews[i]}, {load}): output at {settled:.4g} V at the "
                                     f"end of its window, not settled to {rail:g} V")
            supplied = (-vdd * q1, -vdd * q2)
            leakage = (sum(leak) / 2 * t2, sum(leak) / 2 * (stop - t2))
            for n, edge in enumerate((first, _other(first))):
                energy = supplied[n] - leakage[n]
                if edge == "rise":
                    energy -= load * 1e-12 * vdd * vdd
                out[f"{edge}_power"][i][j] = energy * 1e12
            delays = {first: d1, _other(first): d2}
            slews_out = {first: s1, _other(first): s2}
            for edge in ("rise", "fall"):
                if delays[edge] <= 0 or slews_out[edge] <= 0:
                    raise TableError(f"{plan.related} -> {plan.output} side {side.when}: "
                                     f"a {edge} delay or slew that is not positive at "
                                     f"({slews[i]}, {load})")
                out[f"cell_{edge}"][i][j] = delays[edge] * 1e9
                out[f"{edge}_transition"][i][j] = slews_out[edge] * 1e9 * derate
    return out


def _other(edge):
    return "fall" if edge == "rise" else "rise"


TIMING = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


def combine(plan, per_side):
    """The Liberty arcs of one (input, output) pair.

    A unate pair is one arc that takes, point by point, the slowest side state (its `when`
    allows them all). A non-unate pair gets an arc for each side state under its `when`, and a
    default arc, with no `when`, that takes the slowest of them. Energies are means.
    """
    if len(per_side) != len(plan.sides):
        raise TableError(f"{plan.related} -> {plan.output}: {len(per_side)} results for "
                         f"{len(plan.sides)} side states")
    default = ArcTables(plan.related, plan.output, plan.sense)
    for name in TIMING:
        default.tables[name] = arcs.worst([tables[name] for tables in per_side])
    for name in POWER:
        default.energy[name] = arcs.mean([tables[name] for tables in per_side])
    if plan.sense != "non_unate":
        return [default]
    result = []
    for side, tables in zip(plan.sides, per_side):
        result.append(ArcTables(plan.related, plan.output, side.sense, side.when,
                                {n: tables[n] for n in TIMING}, {n: tables[n] for n in POWER}))
    return result + [default]


def pin_capacitance(results, inputs, vdd):
    """{pin: (rise, fall)} in pF: the charge each input takes over a swing, mean over states."""
    caps = {}
    for pin in inputs:
        states = len(inputs) - 1
        values = []
        for k in range(2 ** states):
            key = f"cap_{pin}_{k}"
            if key not in results:
                raise TableError(f"no input charge result {key}")
            q1, q2 = results[key]
            values.append((-q1 / vdd * 1e12, q2 / vdd * 1e12))
        rise = sum(v[0] for v in values) / len(values)
        fall = sum(v[1] for v in values) / len(values)
        if rise <= 0 or fall <= 0:
            raise TableError(f"input {pin}: a capacitance that is not positive ({rise}, {fall})")
        caps[pin] = (rise, fall)
    return caps


def leakage(results, inputs):
    """[(when, pW)] for every input state, in counting order: the power of all sources."""
    states = []
    for k, env in enumerate(logic.vectors(inputs)):
        key = f"leak_{k}"
        if key not in results:
            raise TableError(f"no leakage result {key}")
        power = results[key][0] * 1e12
        if power <= 0:
            raise TableError(f"state {logic.when(env)}: a leakage that is not positive ({power} pW)")
        states.append((logic.when(env), power))
    return states


def enable_tables(plan, results, corner, slews, loads, thresholds):
    """The enable arc (output from Z to its driven level) and the disable arc of an EnablePlan.

    The enable arc's rise tables are the side state that drives 1, its fall tables the one that
    drives 0. Energy is from VDD over the enable window, less leakage and C V^2 of a rise.
    """
    vdd = corner.vdd
    derate = thresholds["slew_derate_from_library"]
    enable = ArcTables(plan.related, plan.output,
                       "positive_unate" if plan.level == 1 else "negative_unate",
                       kind="three_state_enable")
    disable = ArcTables(plan.related, plan.output,
                        "negative_unate" if plan.level == 1 else "positive_unate",
                        kind="three_state_disable")
    for k, side in enumerate(plan.sides):
        edge = "rise" if side.driven else "fall"
        try:
            leak = [-vdd * results[f"leak{k}_{state}"][0] for state in ("off", "on")]
        except KeyError as exc:
            raise TableError(f"{plan.related} -> {plan.output}: no leakage result {exc}") from exc
        delay = [[0.0] * len(loads) for _ in slews]
        slew_out = [[0.0] * len(loads) for _ in slews]
        energy = [[0.0] * len(loads) for _ in slews]
        gone = [[0.0] * len(loads) for _ in slews]
        for i in range(len(slews)):
            for j, load in enumerate(loads):
                key = f"{k}_{i}_{j}"
                if key not in results:
                    raise TableError(f"{plan.related} -> {plan.output}: no result {key}")
                d1, s1, q1, e1, t2, stop = results[key]
                rail = vdd if side.driven else 0.0
                if abs(e1 - rail) > SETTLED * vdd:
                    raise TableError(f"{plan.related} enables {plan.output} to {side.driven} at "
                                     f"({slews[i]}, {load}): output at {e1:.4g} V at the end of "
                                     f"its window, not settled")
                # A slow enable edge turns the output on before it crosses 50% itself, so the
                # delay may be negative; it cannot come before the edge starts.
                if s1 <= 0 or d1 * 1e9 < -Ramp(slews[i], thresholds).full_ns:
                    raise TableError(f"{plan.related} enables {plan.output}: a slew that is not "
                                     f"positive, or a delay before the edge, at "
                                     f"({slews[i]}, {load})")
                delay[i][j] = d1 * 1e9
                slew_out[i][j] = s1 * 1e9 * derate
                value = -vdd * q1 - sum(leak) / 2 * t2
                if side.driven:
                    value -= load * 1e-12 * vdd * vdd
                energy[i][j] = value * 1e12
        enable.tables[f"cell_{edge}"] = delay
        enable.tables[f"{edge}_transition"] = slew_out
        enable.energy[f"{edge}_power"] = energy
        # disabling from the level this side drives: rise tables are 0 to Z, fall 1 to Z
        gone = []
        for i in range(len(slews)):
            key = f"off{k}_{i}"
            if key not in results:
                raise TableError(f"{plan.related} disables {plan.output}: no result {key}")
            i0, t_in, t_off = results[key]
            if abs(i0) * vdd < 1e-9:
                raise TableError(f"{plan.related} disables {plan.output}: the enabled cell drives "
                                 f"no current into half VDD ({i0} A)")
            gone.append([(t_off - t_in) * 1e9] * len(loads))
        name = "fall" if side.driven else "rise"
        disable.tables[f"cell_{name}"] = gone
        # OpenSTA wants a transition with each delay; a released output has none of its own,
        # so the table repeats the delay as the kit's libraries do
        disable.tables[f"{name}_transition"] = [row[:] for row in gone]
    return [enable, disable]


def output_capacitance(results, count, vdd):
    """(rise, fall) in pF of a three-state output with its driver off, mean over states."""
    values = []
    for k in range(count):
        key = f"outcap_{k}"
        if key not in results:
            raise TableError(f"no output charge result {key}")
        q1, q2 = results[key]
        values.append((-q1 / vdd * 1e12, q2 / vdd * 1e12))
    rise = sum(v[0] for v in values) / len(values)
    fall = sum(v[1] for v in values) / len(values)
    if rise <= 0 or fall <= 0:
        raise TableError(f"an output capacitance that is not positive ({rise}, {fall})")
    return rise, fall
