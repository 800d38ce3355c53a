"""Liberty groups from the printed results: delays, slews, energies, capacitance, leakage."""
from dataclasses import dataclass, field

from opal_slice import logic
from opal_slice.char import arcs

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
