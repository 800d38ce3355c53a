"""Figures of our routed block and the kit's, read from the runs' outputs, and doc/block.md."""
import os
import re
from dataclasses import dataclass

SECTIONS = ("design", "core", "instances", "wire_length", "annotation", "worst_path", "end")
FILL_TYPES = ("CORE_SPACER",)
TAP_TYPES = ("CORE_WELLTAP",)


class CompareError(RuntimeError):
    """A missing input, a failed run or an unparsed report: an error that names it."""


@dataclass
class Point:
    pin: str
    cell: str        # the instance's cell, "in" or "out" for a port
    edge: str        # ^ or v
    delay: float     # ns
    time: float      # ns


@dataclass
class Path:
    start: str
    end: str
    input_delay: float
    points: list
    arrival: float
    required: float
    slack: float

    @property
    def block_delay(self):
        """From the input's external delay to the output port, the input's driver included."""
        return self.arrival - self.input_delay


@dataclass
class Instance:
    name: str
    master: str
    type: str
    width: float
    height: float


@dataclass
class Measure:
    source: str
    design: str
    core: tuple          # (x1, y1, x2, y2) in um
    instances: list
    wire: dict           # layer -> um
    unannotated: int
    partial: dict        # net -> [pins without parasitics]
    path: Path

    @property
    def core_area(self):
        x1, y1, x2, y2 = self.core
        return (x2 - x1) * (y2 - y1)

    @property
    def wire_length(self):
        return sum(self.wire.values())


# --- measure.tcl's log ---------------------------------------------------------------------

def _number(text, what, source):
    try:
        return float(text)
    except ValueError:
        raise CompareError(f"{source}: {what} is not a number: {text!r}") from None


def sections(text, source):
    """{name: (argument, [lines])} of the log's '== name' sections; each must be there once."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            words = line[3:].split(None, 1)
            name = words[0] if words else ""
            if name in found:
                raise CompareError(f"{source}: section {name} twice")
            found[name] = (words[1] if len(words) > 1 else "", [])
        elif name is not None:
            found[name][1].append(line)
    for name in SECTIONS:
        if name not in found:
            raise CompareError(f"{source}: no section {name} (did measure.tcl stop early?)")
    return found


def parse_instances(lines, source):
    found = []
    for line in lines:
        words = line.split()
        if words[:1] != ["inst"]:
            continue
        if len(words) != 6:
            raise CompareError(f"{source}: instance line not understood: {line.strip()}")
        found.append(Instance(words[1], words[2], words[3],
                              _number(words[4], "a master's width", source),
                              _number(words[5], "a master's height", source)))
    if not found:
        raise CompareError(f"{source}: no instances")
    return found


def parse_wire(lines, source):
    """{layer: um} of report_wire_length's table 'Detailed route wire length by layer'."""
    start = next((i for i, line in enumerate(lines)
                  if "Detailed route wire length by layer" in line), None)
    if start is None:
        raise CompareError(f"{source}: no detailed route wire length table")
    wire, rules = {}, 0
    for line in lines[start + 1:]:
        words = line.split()
        if not words or words[:2] == ["Layer", "Wire"]:
            continue
        if set(line.strip()) == {"-"}:
            rules += 1
            if rules == 2:
                break
            continue
        match = re.fullmatch(r"(\S+)\s+([\d.]+)um\s+[\d.]+%", line.strip())
        if not match:
            raise CompareError(f"{source}: wire length line not understood: {line.strip()}")
        wire[match.group(1)] = float(match.group(2))
    if rules != 2 or not wire:
        raise CompareError(f"{source}: wire length table incomplete")
    return wire


def parse_annotation(lines, source):
    """(unannotated drivers, {net: [pins]} of partially unannotated drivers)."""
    counts, partial, net, inside = {}, {}, None, False
    for line in lines:
        match = re.match(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if match:
            counts[match.group(2)] = int(match.group(1))
            inside = match.group(2) == "partially unannotated"
            continue
        if not inside or not line.strip():
            continue
        if line.startswith("  "):
            if net is None:
                raise CompareError(f"{source}: annotation pin without a net: {line.strip()}")
            partial[net].append(line.strip())
        elif line.startswith(" "):
            net = line.strip()
            partial[net] = []
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise CompareError(f"{source}: no count of {kind} drivers")
    if len(partial) != counts["partially unannotated"]:
        raise CompareError(f"{source}: {counts['partially unannotated']} partially unannotated "
                           f"drivers counted, {len(partial)} listed")
    return counts["unannotated"], partial


# fanout and cap on a driver's line, slew, delay, time, edge, pin, (cell or in/out)
POINT = re.compile(r"(?:\d+\s+[\d.]+\s+)?(?:[\d.]+\s+)?(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+"
                   r"(\S+)\s+\((\S+)\)")


def parse_path(lines, source):
    """The worst path of report_checks -path_delay max -format full."""
    text = "\n".join(lines)
    if "No paths found" in text:
        raise CompareError(f"{source}: STA found no path")
    start = re.search(r"^Startpoint: (\S+)", text, re.M)
    end = re.search(r"^Endpoint: (\S+)", text, re.M)
    arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time", text, re.M)
    required = re.search(r"^\s*(-?[\d.]+)\s+data required time", text, re.M)
    slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)", text, re.M)
    delay = re.search(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v]\s+input external delay", text, re.M)
    for what, match in (("Startpoint", start), ("Endpoint", end), ("data arrival time", arrival),
                        ("data required time", required), ("slack", slack),
                        ("input external delay", delay)):
        if not match:
            raise CompareError(f"{source}: worst path has no {what}")
    points = []
    for line in lines:
        match = POINT.fullmatch(line.strip())
        if match:
            points.append(Point(match.group(4), match.group(5), match.group(3),
                                float(match.group(1)), float(match.group(2))))
    if len(points) < 2 or points[0].pin != start.group(1) or points[-1].pin != end.group(1):
        raise CompareError(f"{source}: worst path points not understood")
    # between the ports, each cell by its input pin then its output pin
    inner = points[1:-1]
    pairs = list(zip(inner[0::2], inner[1::2]))
    if len(inner) % 2 or any(a.pin.rsplit("/", 1)[0] != b.pin.rsplit("/", 1)[0] or "/" not in a.pin
                             for a, b in pairs):
        raise CompareError(f"{source}: worst path does not list each cell's input and output pin")
    return Path(start.group(1), end.group(1), float(delay.group(1)), points,
                float(arrival.group(1)), float(required.group(1)), float(slack.group(1)))


def parse_measure(path):
    if not os.path.isfile(path):
        raise CompareError(f"measure log missing: {path}")
    found = sections(open(path).read(), path)
    core = found["core"][0].split()
    if len(core) != 4:
        raise CompareError(f"{path}: core line not understood: {found['core'][0]!r}")
    unannotated, partial = parse_annotation(found["annotation"][1], path)
    design = found["design"][0].strip()
    if not design:
        raise CompareError(f"{path}: no design name")
    return Measure(path, design, tuple(_number(v, "the core", path) for v in core),
                   parse_instances(found["instances"][1], path),
                   parse_wire(found["wire_length"][1], path), unannotated, partial,
                   parse_path(found["worst_path"][1], path))


def check_annotation(measure, shared):
    """Every driver annotated; a net may lack parasitics only to the pins that the cells join by
    abutment (shared: {net: pin name}), whose wire the router never draws."""
    if measure.unannotated:
        raise CompareError(f"{measure.source}: {measure.unannotated} drivers without parasitics")
    for net, pins in measure.partial.items():
        wrong = [p for p in pins if net not in shared or p.rsplit("/", 1)[-1] != shared[net]]
        if wrong:
            raise CompareError(f"{measure.source}: net {net} has no parasitics to "
                               f"{', '.join(wrong)}")


# --- ORFS's own outputs --------------------------------------------------------------------

def route_violations(log):
    """The detailed router's last count of violations in an ORFS route log."""
    if not os.path.isfile(log):
        raise CompareError(f"ORFS route log missing: {log}")
    counts = re.findall(r"Number of violations = (\d+)", open(log).read())
    if not counts:
        raise CompareError(f"{log}: no count of violations")
    return int(counts[-1])


def orfs_slack(report):
    """Worst setup slack (ns) of ORFS's final report 6_finish.rpt."""
    if not os.path.isfile(report):
        raise CompareError(f"ORFS final report missing: {report}")
    match = re.search(r"^worst slack max (-?[\d.]+)\s*$", open(report).read(), re.M)
    if not match:
        raise CompareError(f"{report}: no worst slack")
    return float(match.group(1))


def config_value(path, name):
    """A variable of an ORFS config.mk, as written."""
    if not os.path.isfile(path):
        raise CompareError(f"ORFS config missing: {path}")
    match = re.search(rf"^export\s+{name}\s*\??=\s*(.+?)\s*$", open(path).read(), re.M)
    if not match:
        raise CompareError(f"{path}: no {name}")
    return match.group(1)


# --- figures ---------------------------------------------------------------------------------

@dataclass
class Figures:
    core_area: float
    logic_area: float
    tap_area: float
    logic: int
    taps: int
    fill: int
    wire: float
    masters: dict        # logic master -> count

    @property
    def cell_area(self):
        return self.logic_area + self.tap_area

    @property
    def instances(self):
        return self.logic + self.taps + self.fill


def figures(measure, sizes, taps=()):
    """Areas from the LEF SIZE of each master (sizes: {master: (w, h)}), which must be the size
    the routed database holds; taps apart, fill and decap cells out of the cell area."""
    logic_area = tap_area = 0.0
    logic = tap = fill = 0
    masters = {}
    for inst in measure.instances:
        if inst.master not in sizes:
            raise CompareError(f"no LEF SIZE of {inst.master} (instance {inst.name})")
        width, height = sizes[inst.master]
        if abs(width - inst.width) > 1e-6 or abs(height - inst.height) > 1e-6:
            raise CompareError(f"{inst.master}: LEF SIZE {width} x {height} but the routed "
                               f"database holds {inst.width} x {inst.height}")
        if inst.type in FILL_TYPES:
            fill += 1
        elif inst.type in TAP_TYPES or inst.master in taps:
            tap += 1
            tap_area += width * height
        else:
            logic += 1
            logic_area += width * height
            masters[inst.master] = masters.get(inst.master, 0) + 1
    if not logic:
        raise CompareError(f"{measure.source}: no logic cells")
    return Figures(measure.core_area, logic_area, tap_area, logic, tap, fill,
                   measure.wire_length, masters)


# --- doc/block.md ----------------------------------------------------------------------------

def _ratio(ours, kit):
    return "n/a" if kit == 0 else f"{ours / kit:.3f}"


def _through(path):
    """s0 (driver) > sel_ab_3 (opal_mux2_1, S to Y, delay) > ... > y[3]."""
    steps = [f"{path.start} ({path.points[0].delay:.3f} ns with its driver)"]
    inner = path.points[1:-1]
    for pin, out in zip(inner[0::2], inner[1::2]):
        inst, start = pin.pin.rsplit("/", 1)
        steps.append(f"{inst} ({out.cell}, {start} to {out.pin.rsplit('/', 1)[1]}, "
                     f"{out.delay:.3f} ns)")
    steps.append(path.end)
    return " > ".join(steps)


def render(ours, kit, context):
    """The document; context holds the run's facts (see block/compare/__main__.py)."""
    f_ours, f_kit = context["figures"]
    path_ours, path_kit = ours.path, kit.path
    kit_cells = ", ".join(f"{n} {m}" for m, n in sorted(f_kit.masters.items()))
    our_cells = ", ".join(f"{n} {m}" for m, n in sorted(f_ours.masters.items()))
    shared = ", ".join(sorted(ours.partial)) or "none"
    rows = [
        ("core area (um2)", f_ours.core_area, f_kit.core_area, 2),
        ("cell area, logic cells (um2)", f_ours.logic_area, f_kit.logic_area, 2),
        ("cell area, taps (um2)", f_ours.tap_area, f_kit.tap_area, 2),
        ("cell area, total (um2)", f_ours.cell_area, f_kit.cell_area, 2),
        ("routed signal wire length (um)", f_ours.wire, f_kit.wire, 2),
        ("instances, logic cells", f_ours.logic, f_kit.logic, 0),
        ("instances, taps", f_ours.taps, f_kit.taps, 0),
        ("instances, fill and decap cells", f_ours.fill, f_kit.fill, 0),
        ("instances, all", f_ours.instances, f_kit.instances, 0),
    ]
    timing_rows = [
        ("arrival at the output (ns)", path_ours.arrival, path_kit.arrival),
        ("input to output, input driver included (ns)", path_ours.block_delay,
         path_kit.block_delay),
        ("slack (ns)", path_ours.slack, path_kit.slack),
    ]
    lines = [
        "# opal_dp4 beside the same function in the kit's standard cells",
        "",
        "Generated by `make compare-block` (block/compare/report.py); do not edit.",
        f"Run: `{context['command']}`, sources at commit {context['commit']}, "
        f"{context['machine_cores']} cores, NUM_CORES {context['cores']}.",
        "",
        "Both blocks compute y = s1 ? c : (s0 ? b : a) on 4 bits, combinationally.",
        f"Ours is {ours.design} of block/opal_dp4.toml: {our_cells} in two rows, the second "
        "flipped, with opal_tap at both ends of each row, placed by block/place.py and routed "
        "by block/route.tcl on Metal2 to Metal4.",
        f"The kit's is {kit.design} (block/compare/opal_dp4_kit.v), which ORFS on the platform "
        f"ihp-sg13g2 synthesised to {kit_cells}, then placed and routed with "
        f"block/compare/config.mk: core utilisation {context['utilisation']} %, ports "
        f"{'buffered' if context['buffered'] else 'not buffered, as ours'}, "
        f"signals on {context['layers']}, a power grid built as ours "
        "(block/compare/pdn.tcl), and its pins where ORFS's pin placer put them.",
        "",
        "## Area and wiring",
        "",
        "| figure | ours | kit | ours / kit |",
        "|---|---|---|---|",
    ]
    for name, a, b, digits in rows:
        lines.append(f"| {name} | {a:.{digits}f} | {b:.{digits}f} | {_ratio(a, b)} |")
    lines += [
        "",
        "Core area is the core of each routed database. Ours is filled by its rows; the kit's "
        f"follows from the utilisation setting ({100 * f_kit.logic_area / f_kit.core_area:.0f} % "
        "after ORFS snaps the core to rows and sites), so the cell area compares the cells "
        "and the core area the floorplans.",
        "Cell area is the LEF SIZE of each instance's cell: ours from build/lef, the kit's "
        "from the platform's sg13g2_stdcell.lef that ORFS placed. Our taps are counted apart; "
        "the kit's cells tie their own wells and have none. The kit's fill and decap cells, "
        "which ORFS puts in the empty sites, are not counted as cell area.",
        "Wire length is report_wire_length of the routed signal nets in OpenROAD. "
        f"Our control nets ({shared}) run through the cells' own Metal3 by abutment, which "
        "the router does not draw, so it routes them only to the first cell of their row.",
        "",
        f"## Worst path at {context['corner']}",
        "",
        "| figure | ours | kit | ours / kit |",
        "|---|---|---|---|",
        f"| start to end | {path_ours.start} to {path_ours.end} | {path_kit.start} to "
        f"{path_kit.end} | |",
    ]
    for name, a, b in timing_rows:
        lines.append(f"| {name} | {a:.3f} | {b:.3f} | {_ratio(a, b)} |")
    lines += [
        "",
        f"Ours: {_through(path_ours)}.",
        "",
        f"Kit: {_through(path_kit)}.",
        "",
        "Both blocks are timed alike by OpenSTA in OpenROAD (block/compare/measure.tcl) on "
        "their routed databases, with parasitics that extract_parasitics takes from the "
        f"routed shapes with the platform's {context['rules']} (SPEF in "
        f"{context['work']}, not committed) and the same constraints, "
        "block/compare/opal_dp4.sdc:",
        "",
        "```",
    ]
    lines += context["sdc"]
    lines += [
        "```",
        "",
        "The block has no clock: the virtual clock vclk only gives the input and output delays "
        "a reference, so every path runs from an input through the block to an output and the "
        "worst path is the combinational one.",
        f"Liberty: ours {context['our_lib']} (opal_tap has no timing and is dont_use); the "
        f"kit's {context['kit_lib']}, read in both runs, for the kit's cells and the driving "
        "cell.",
        f"In our block the SPEF of {shared} ends at the first cell of the row: the Metal3 line "
        "through the cells carries no wire delay in this timing, and its capacitance is in the "
        "cells' pin capacitance of the Liberty.",
        f"ORFS's own final report of the kit block gives a worst slack of "
        f"{context['orfs_slack']:.2f} ns, timed with the platform's copy of the kit's Liberty.",
        "",
        "## Runs",
        "",
        "| run | what | command | outputs |",
        "|---|---|---|---|",
    ]
    for run in context["runs"]:
        lines.append(f"| {run[0]} | {run[1]} | `{run[2]}` | {run[3]} |")
    lines += [
        "",
        f"Tools: {context['tools']}. Pictures of both blocks, rendered by KLayout from their "
        f"GDS: {', '.join(context['pictures'])} (not committed).",
    ]
    return "\n".join(lines) + "\n"
