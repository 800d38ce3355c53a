"""ngspice decks of the characteriser, their runs and what they print."""
import os
import re
import subprocess
from dataclasses import dataclass

from opal_slice.char import setup

# ngspice prints these when a run went wrong; any of them voids the run.
ERROR_LINE = re.compile(r"^\s*(error|fatal|\*\*\s*error|.*could not find|.*not found)", re.I)
RESULT = re.compile(r"^opal\s+(\S+)\s+(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# A run may not take longer than this; a time-out fails the characterisation.
TIMEOUT_S = 1800
START_NS = 0.02            # first input edge, after the operating point
STEPS_PER_EDGE = 20       # largest time step: this share of the output's expected edge


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Ramp:
    """A straight input ramp whose 20-80% time (times the derate) is the table's slew."""
    slew_ns: float
    thresholds: dict

    @property
    def full_ns(self):
        t = self.thresholds
        share = (t["slew_upper_threshold_pct_rise"] - t["slew_lower_threshold_pct_rise"]) / 100
        return self.slew_ns / t["slew_derate_from_library"] / share


def settle_ns(load_pf):
    """Time after an input ramp in which an x1 output settles to within 1% of its rail.

    A stack of two x1 devices at the slow corner needs about 45 ns/pF to get there.
    """
    return 0.5 + 60.0 * load_pf


def max_step_ns(ramp, load_pf):
    """Largest time step: a twentieth of the fastest output edge expected at this point.

    An x1 output takes at least 0.02 ns + 4 ns/pF and a seventieth of the input ramp from 20% to
    80%. The input needs no bound of its own: its ramp is piecewise linear with breakpoints at
    its corners, so its crossings interpolate exactly. Trapezoidal steps of a tenth of the
    output edge put the fastest transitions 10% high.
    """
    edge = max(0.02 + 4.0 * load_pf, ramp.full_ns / 70)
    return max(edge / STEPS_PER_EDGE, 0.001)


def header(title, corner, netlist):
    """Title, models, temperature, supply."""
    if not os.path.isfile(netlist):
        raise SimulationError(f"netlist missing: {netlist} (run `signoff extract` first)")
    return [
        f"* {title}",
        f".lib {setup.model_library()} {corner.section}",
        f".include {os.path.abspath(netlist)}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {corner.vdd:g}",
    ]


def instance(cell, loads=None):
    """The cell under test with VSS on ground, a source per input and a capacitor per output."""
    nodes = ["vdd" if p.name == "VDD" else "0" if p.name == "VSS" else p.name for p in cell.pins]
    lines = [f"xdut {' '.join(nodes)} {cell.name}"]
    for pin in cell.pins:
        if pin.direction == "input":
            lines.append(f"v_{pin.name} {pin.name} 0 dc 0 pwl(0 0 1 0)")
        elif pin.direction == "output":
            lines.append(f"c_{pin.name} {pin.name} 0 {(loads or {}).get(pin.name, 1e-15):g}")
    return lines


def steady(values, vdd):
    """Hold inputs at their levels, in the operating point and through the transient."""
    lines = []
    for name, value in values:
        lines += [f"alter @v_{name}[dc] = {vdd * value:g}",
                  f"alter @v_{name}[pwl] = [ 0 {vdd * value:g} 1 {vdd * value:g} ]"]
    return lines


def pulse(name, ramp, window_ns, vdd, first="rise"):
    """An input edge at START_NS and the opposite edge one window later."""
    t0 = START_NS
    t1 = t0 + ramp.full_ns
    t2 = t0 + window_ns
    t3 = t2 + ramp.full_ns
    low, high = (0, vdd) if first == "rise" else (vdd, 0)
    points = [0, low, t0 * 1e-9, low, t1 * 1e-9, high, t2 * 1e-9, high, t3 * 1e-9, low]
    return f"alter @v_{name}[pwl] = [ {' '.join(f'{p:.6g}' for p in points)} ]", t2


def arc_deck(cell, corner, plan, netlist, slews, loads, thresholds):
    """One run for one arc: every side state and every (slew, load) point, rise then fall."""
    vdd = corner.vdd
    lines = header(f"{cell.name} {plan.related} -> {plan.output} at {corner.name}", corner,
                   netlist) + instance(cell)
    lines += [".control", "set num_threads=1",
              f"save v({plan.related}) v({plan.output}) i(vdd)"]
    mid = thresholds["input_threshold_pct_rise"] / 100 * vdd
    out_mid = thresholds["output_threshold_pct_rise"] / 100 * vdd
    low = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    high = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    keys = {}
    for k, side in enumerate(plan.sides):
        first = "rise" if side.sense == "positive_unate" else "fall"
        second = "fall" if first == "rise" else "rise"
        lines += steady(side.values, vdd)
        for level in (0, 1):
            keys[f"leak{k}_{level}"] = 1
            lines += [f"alter @v_{plan.related}[dc] = {vdd * level:g}", "op", "let leak = i(vdd)",
                      f"echo \"opal leak{k}_{level} $&leak\"", "destroy all"]
        lines.append(f"alter @v_{plan.related}[dc] = 0")
        for i, slew in enumerate(slews):
            ramp = Ramp(slew, thresholds)
            for j, load in enumerate(loads):
                window = ramp.full_ns + settle_ns(load)
                alter, t2 = pulse(plan.related, ramp, window, vdd)
                stop = t2 + window
                key = f"{k}_{i}_{j}"
                keys[key] = 10
                lines += [
                    f"alter c_{plan.output} = {load * 1e-12:.6g}",
                    alter,
                    f"tran {max_step_ns(ramp, load):.4g}n {stop + START_NS:.6g}n 0 "
                    f"{max_step_ns(ramp, load):.4g}n",
                    _delay("d1", plan.related, "rise", plan.output, first, mid, out_mid),
                    _delay("d2", plan.related, "fall", plan.output, second, mid, out_mid),
                    _slew("s1", plan.output, first, low, high),
                    _slew("s2", plan.output, second, low, high),
                    f"meas tran q1 integ i(vdd) from=0 to={t2:.6g}n",
                    f"meas tran q2 integ i(vdd) from={t2:.6g}n to={stop:.6g}n",
                    f"meas tran e1 find v({plan.output}) at={t2:.6g}n",
                    f"meas tran e2 find v({plan.output}) at={stop:.6g}n",
                    f"echo \"opal {key} $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&e1 $&e2 "
                    f"{t2 * 1e-9:.6g} {stop * 1e-9:.6g}\"",
                    "destroy all",
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def enable_deck(cell, corner, plan, netlist, slews, loads, thresholds):
    """One run for the enable input of a three-state output: enable, then disable, each point.

    Before the enable edge a switch holds the output at the rail opposite to the level it is
    driven to, and lets go 10 ps before the edge, so that the enabled output starts at the
    other rail. The switch's control is 0 in the operating points (its dc value), so the
    leakage of the enabled state is not the driver fighting the hold source.
    """
    vdd = corner.vdd
    out = plan.output
    lines = header(f"{cell.name} {plan.related} enables {out} at {corner.name}", corner, netlist)
    lines += instance(cell)
    lines += [f"v_hold hold 0 dc 0", f"v_release release 0 dc 0 pwl(0 1 {START_NS / 2:g}n 1 "
              f"{START_NS / 2 + 0.001:g}n 0)", f"s_hold {out} hold release 0 hold_switch",
              ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15"]
    lines += [".control", "set num_threads=1", f"save v({plan.related}) v({out}) i(vdd)"]
    mid = thresholds["input_threshold_pct_rise"] / 100 * vdd
    out_mid = thresholds["output_threshold_pct_rise"] / 100 * vdd
    low = thresholds["slew_lower_threshold_pct_rise"] / 100 * vdd
    high = thresholds["slew_upper_threshold_pct_rise"] / 100 * vdd
    enable_edge = "rise" if plan.level == 1 else "fall"
    disable_edge = "fall" if plan.level == 1 else "rise"
    keys = {}
    for k, side in enumerate(plan.sides):
        lines += steady(side.values, vdd)
        out_edge = "rise" if side.driven else "fall"
        for state, level in (("off", 1 - plan.level), ("on", plan.level)):
            keys[f"leak{k}_{state}"] = 1
            lines += [f"alter @v_{plan.related}[dc] = {vdd * level:g}", "op", "let leak = i(vdd)",
                      f"echo \"opal leak{k}_{state} $&leak\"", "destroy all"]
        lines += [f"alter @v_hold[dc] = {vdd * (1 - side.driven):g}",
                  f"alter @v_{plan.related}[dc] = {vdd * (1 - plan.level):g}"]
        for i, slew in enumerate(slews):
            ramp = Ramp(slew, thresholds)
            for j, load in enumerate(loads):
                window = ramp.full_ns + settle_ns(load)
                alter, t2 = pulse(plan.related, ramp, window, vdd, enable_edge)
                stop = t2 + window
                key = f"{k}_{i}_{j}"
                keys[key] = 6
                lines += [
                    f"alter c_{out} = {load * 1e-12:.6g}",
                    alter,
                    f"tran {max_step_ns(ramp, load):.4g}n {stop + START_NS:.6g}n 0 "
                    f"{max_step_ns(ramp, load):.4g}n",
                    _delay("d1", plan.related, enable_edge, out, out_edge, mid, out_mid),
                    _slew("s1", out, out_edge, low, high),
                    f"meas tran q1 integ i(vdd) from=0 to={t2:.6g}n",
                    f"meas tran e1 find v({out}) at={t2:.6g}n",
                    f"echo \"opal {key} $&d1 $&s1 $&q1 $&e1 "
                    f"{t2 * 1e-9:.6g} {stop * 1e-9:.6g}\"",
                    "destroy all",
                ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def disable_deck(cell, corner, plan, netlist, slews, thresholds):
    """One run for the disable arcs of a three-state output, each input slew.

    The output is held at half VDD by an ideal source while the cell drives it; the delay runs
    from the enable input's 50% crossing to the moment the current the cell drives into that
    source falls to a tenth of its value before the edge. It does not depend on the load.
    """
    vdd = corner.vdd
    out = plan.output
    lines = header(f"{cell.name} {plan.related} disables {out} at {corner.name}", corner,
                   netlist)
    lines += [f"v_{out} {out} 0 dc {vdd / 2:g}" if line.startswith(f"c_{out} ") else line
              for line in instance(cell)]
    lines += [".control", "set num_threads=1", f"save v({plan.related}) i(v_{out})"]
    mid = thresholds["input_threshold_pct_rise"] / 100 * vdd
    disable_edge = "fall" if plan.level == 1 else "rise"
    keys = {}
    for k, side in enumerate(plan.sides):
        lines += steady(side.values, vdd)
        lines.append(f"alter @v_{plan.related}[dc] = {vdd * plan.level:g}")
        for i, slew in enumerate(slews):
            ramp = Ramp(slew, thresholds)
            window = ramp.full_ns + settle_ns(0.001)
            alter, t2 = pulse(plan.related, ramp, window, vdd, disable_edge)
            key = f"off{k}_{i}"
            keys[key] = 3
            lines += [
                alter,
                f"tran {max_step_ns(ramp, 0.001):.4g}n {t2:.6g}n 0 {max_step_ns(ramp, 0.001):.4g}n",
                f"meas tran i0 find i(v_{out}) at={START_NS:.6g}n",
                f"meas tran t_in when v({plan.related})={mid:.6g} {disable_edge}=1",
                "let tenth = i0 / 10",
                f"meas tran t_off when i(v_{out})=$&tenth td={START_NS:.6g}n cross=1",
                f"echo \"opal {key} $&i0 $&t_in $&t_off\"",
                "destroy all",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def output_cap_deck(cell, corner, netlist, slew, thresholds, plan):
    """Charge a disabled three-state output takes over a swing, each state of the other inputs."""
    vdd = corner.vdd
    out = plan.output
    lines = header(f"{cell.name} {out} with the driver off at {corner.name}", corner, netlist)
    lines += [f"v_{out} {out} 0 dc 0 pwl(0 0 1 0)" if line.startswith(f"c_{out} ") else line
              for line in instance(cell)]
    lines += [".control", "set num_threads=1", f"save v({out}) i(v_{out})",
              f"alter @v_{plan.related}[dc] = {vdd * (1 - plan.level):g}",
              f"alter @v_{plan.related}[pwl] = [ 0 {vdd * (1 - plan.level):g} 1 "
              f"{vdd * (1 - plan.level):g} ]"]
    ramp = Ramp(slew, thresholds)
    window = ramp.full_ns + settle_ns(0.001)
    keys = {}
    others = [n for n in _inputs(cell) if n != plan.related]
    for k, env in enumerate(_vectors(others)):
        key = f"outcap_{k}"
        keys[key] = 2
        lines += steady([(name, env[name]) for name in others], vdd)
        alter, t2 = pulse(out, ramp, window, vdd)
        stop = t2 + window
        lines += [alter,
                  f"tran {max_step_ns(ramp, 0.001):.4g}n {stop + START_NS:.6g}n 0 "
                  f"{max_step_ns(ramp, 0.001):.4g}n",
                  f"meas tran q1 integ i(v_{out}) from=0 to={t2:.6g}n",
                  f"meas tran q2 integ i(v_{out}) from={t2:.6g}n to={stop:.6g}n",
                  f"echo \"opal {key} $&q1 $&q2\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def _inputs(cell):
    return [p.name for p in cell.pins if p.direction == "input"]


def _delay(name, pin, pin_edge, output, out_edge, mid, out_mid):
    return (f"meas tran {name} trig v({pin}) val={mid:.6g} {pin_edge}=1 "
            f"targ v({output}) val={out_mid:.6g} {out_edge}=1")


def _slew(name, output, edge, low, high):
    if edge == "rise":
        return (f"meas tran {name} trig v({output}) val={low:.6g} rise=1 "
                f"targ v({output}) val={high:.6g} rise=1")
    return (f"meas tran {name} trig v({output}) val={high:.6g} fall=1 "
            f"targ v({output}) val={low:.6g} fall=1")


def pins_deck(cell, corner, netlist, slew, load, thresholds, inputs):
    """Input charge of each pin over each state of the others, then the leakage of each state."""
    vdd = corner.vdd
    lines = header(f"{cell.name} pins and leakage at {corner.name}", corner, netlist)
    lines += instance(cell, {p.name: load * 1e-12 for p in cell.pins if p.direction == "output"})
    lines += [".control", "set num_threads=1", "save i(vdd)"]
    keys = {}
    ramp = Ramp(slew, thresholds)
    window = ramp.full_ns + settle_ns(load)
    for pin in inputs:
        others = [n for n in inputs if n != pin]
        for k, env in enumerate(_vectors(others)):
            key = f"cap_{pin}_{k}"
            keys[key] = 2
            lines += steady([(name, env[name]) for name in others], vdd)
            alter, t2 = pulse(pin, ramp, window, vdd)
            stop = t2 + window
            lines += [
                f"save v({pin}) i(v_{pin})",
                alter,
                f"tran {max_step_ns(ramp, load):.4g}n {stop + START_NS:.6g}n 0 "
                f"{max_step_ns(ramp, load):.4g}n",
                f"meas tran q1 integ i(v_{pin}) from=0 to={t2:.6g}n",
                f"meas tran q2 integ i(v_{pin}) from={t2:.6g}n to={stop:.6g}n",
                f"echo \"opal {key} $&q1 $&q2\"",
                "destroy all",
            ]
        lines.append(f"alter @v_{pin}[pwl] = [ 0 0 1 0 ]")
    # Leakage is the power of all sources: gate leakage flows from the input drivers too.
    lines.append("save i(vdd) " + " ".join(f"i(v_{name})" for name in inputs))
    for k, env in enumerate(_vectors(inputs)):
        key = f"leak_{k}"
        keys[key] = 1
        for name in inputs:
            lines.append(f"alter @v_{name}[dc] = {vdd * env[name]:g}")
        drawn = " + ".join([f"{vdd:g} * i(vdd)"] + [f"{vdd * env[n]:g} * i(v_{n})" for n in inputs
                                                    if env[n]])
        lines += ["op", f"let leak = -({drawn})", f"echo \"opal {key} $&leak\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", keys


def _vectors(names):
    from opal_slice import logic
    return list(logic.vectors(names))


def run(deck, keys, folder):
    """Run a deck in its own folder; {key: [numbers]} for every key, or an error naming what failed.

    keys maps each result the deck echoes to its number of values.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("".join(f"osdi {path}\n" for path in setup.osdi_files()))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not on PATH") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{folder}: ngspice took longer than {TIMEOUT_S} s") from exc
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {proc.returncode}: {_tail(log)}")
    return parse(log, keys, folder)


def parse(log, keys, where="ngspice"):
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"{where}: {errors[0]}")
    found = {}
    for line in log.splitlines():
        m = RESULT.match(line.strip())
        if not m:
            continue
        words = m.group(2).split()
        if m.group(1) not in keys:
            raise SimulationError(f"{where}: unexpected result {m.group(1)}")
        if len(words) != keys[m.group(1)] or not all(NUMBER.match(w) for w in words):
            raise SimulationError(f"{where}: result {m.group(1)} not understood "
                                  f"(a measure failed?): {line.strip()}")
        if m.group(1) in found:
            raise SimulationError(f"{where}: result {m.group(1)} printed twice")
        found[m.group(1)] = [float(w) for w in words]
    missing = [k for k in keys if k not in found]
    if missing:
        raise SimulationError(f"{where}: no result for {missing[0]}"
                              + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return found


def _tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])
