"""make compare-block: the kit block through ORFS, both blocks measured alike, doc/block.md."""
import argparse
import os
import shutil
import subprocess
import sys
import time

from block import description
from block.compare import report
from block.compare.report import CompareError
from opal_slice import tech
from opal_slice.cells.table import CELLS
from opal_slice.compare.area import CompareError as AreaError, kit_sizes
from opal_slice.compare.timing import kit_lib

COMMAND = "python3 -m block.compare"
HERE = os.path.dirname(os.path.abspath(__file__))
PLATFORM = "ihp-sg13g2"
KIT_DESIGN = "opal_dp4_kit"
RULES = "IHP_rcx_patterns.rules"
ORFS_TIMEOUT = 1200      # s; the block takes 1 to 3 minutes
MEASURE_TIMEOUT = 300


def need_file(path, what):
    if not os.path.isfile(path):
        raise CompareError(f"{what} missing: {path}")
    return path


def need_tool(name):
    if shutil.which(name) is None:
        raise CompareError(f"tool not on PATH: {name}")


def run(command, log, what, timeout, env=None, cwd=None):
    """A tool run with its output in log; a failure names the run and shows the log's tail."""
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                  cwd=cwd, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CompareError(f"{what} ran over {timeout} s (log {log})") from None
    if done.returncode != 0:
        tail = "".join(open(log).readlines()[-15:])
        raise CompareError(f"{what} failed with status {done.returncode} (log {log}):\n{tail}")


def first_line(command):
    try:
        out = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise CompareError(f"{command[0]} gave no version ({exc})") from None
    lines = (out.stdout + out.stderr).strip().splitlines()
    if out.returncode != 0 or not lines:
        raise CompareError(f"{' '.join(command)} gave no version")
    return lines[0].strip()


def commit():
    """The checked-out commit, and which source folders differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "block", "opal_slice",
                                "xschem"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        raise CompareError(f"git gave no commit ({exc})") from None
    folders = sorted({line[3:].split("/")[0] for line in dirty.splitlines() if line[3:]})
    return head + (f" with uncommitted changes in {', '.join(folders)}" if folders else "")


def shared_controls(path):
    """{net: pin} of the control nets that a row shares by abutment."""
    try:
        design = description.load(path)
    except description.DescriptionError as exc:
        raise CompareError(str(exc)) from exc
    shared = {}
    for row in design.rows:
        for pin, net in row.control.items():
            if shared.setdefault(net, pin) != pin:
                raise CompareError(f"{path}: control net {net} on pins {shared[net]} and {pin}")
    return shared


def sdc_lines(path):
    return [line.rstrip() for line in open(path)
            if line.strip() and not line.lstrip().startswith("#")]


def picture(gds, out, layer_props):
    """The GDS as KLayout draws it, all levels, with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 900, 900)
    if not os.path.isfile(out) or os.path.getsize(out) == 0:
        raise CompareError(f"KLayout wrote no picture {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    ap.add_argument("--block", default="build/block/opal_dp4",
                    help="our routed block: PREFIX.odb, .def and .gds")
    ap.add_argument("--description", default="block/opal_dp4.toml")
    ap.add_argument("--lib", default="build/lib/opal_typ_1p20V_25C.lib")
    ap.add_argument("--lef-dir", default="build/lef")
    ap.add_argument("--work", default="build/compare_block")
    ap.add_argument("--cores", type=int, default=int(os.environ.get("COMPARE_CORES", "4")),
                    help="NUM_CORES of ORFS and threads of OpenROAD (2 to 4 on a shared machine)")
    ap.add_argument("--reuse-orfs", action="store_true",
                    help="measure the kit block of an earlier ORFS run instead of running ORFS")
    ap.add_argument("--out", default="build/compare_block/block.md")
    args = ap.parse_args(argv)
    try:
        text = compare(args)
    except (CompareError, AreaError, tech.TechError) as exc:
        print(f"compare-block: error: {exc}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as f:
        f.write(text)
    print(f"compare-block: wrote {args.out}")
    return 0


def compare(args):
    if not 2 <= args.cores <= 4:
        raise CompareError(f"--cores {args.cores}: keep NUM_CORES at 2 to 4 on the shared machine")

    # inputs and tools
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise CompareError("FLOW_HOME is not set (ORFS's flow folder, e.g. /opt/orfs/flow)")
    orfs_make = need_file(os.path.join(flow_home, "Makefile"), "ORFS Makefile")
    platform_dir = os.path.join(flow_home, "platforms", PLATFORM)
    rules = need_file(os.path.join(platform_dir, RULES), "the platform's RCX rules")
    kit_lef = need_file(os.path.join(platform_dir, "lef", "sg13g2_stdcell.lef"),
                        "the platform's cell LEF")
    odb, def_, gds = (need_file(f"{args.block}.{ext}", f"our routed block's {ext.upper()}")
                      for ext in ("odb", "def", "gds"))
    if os.path.getmtime(gds) < os.path.getmtime(def_):
        raise CompareError(f"{gds} is older than {def_}: stream the block again (make block)")
    our_lib = need_file(args.lib, "our Liberty")
    corner = os.path.basename(our_lib)[len("opal_"):-len(".lib")]
    their_lib = need_file(kit_lib(corner), f"the kit's Liberty at {corner}")
    config = need_file(os.path.join(HERE, "config.mk"), "ORFS config")
    sdc = need_file(os.path.join(HERE, "opal_dp4.sdc"), "SDC")
    measure_tcl = need_file(os.path.join(HERE, "measure.tcl"), "measure script")
    layer_props = need_file(tech.layer_file(), "the kit's KLayout layer properties")
    shared = shared_controls(args.description)
    for tool in ("make", "openroad", "yosys", "klayout"):
        need_tool(tool)
    work = os.path.abspath(args.work)
    os.makedirs(work, exist_ok=True)
    orfs_work = os.path.join(work, "orfs")
    results = os.path.join(orfs_work, "results", PLATFORM, KIT_DESIGN, "base")
    reports = os.path.join(orfs_work, "reports", PLATFORM, KIT_DESIGN, "base")
    logs = os.path.join(orfs_work, "logs", PLATFORM, KIT_DESIGN, "base")
    rel = os.path.relpath

    # kit block through ORFS, from a clean work folder
    orfs_command = ["make", "-f", orfs_make, f"DESIGN_CONFIG={config}",
                    f"WORK_HOME={orfs_work}", f"NUM_CORES={args.cores}"]
    orfs_log = os.path.join(work, "orfs.log")
    if args.reuse_orfs:
        need_file(orfs_log, "log of the earlier ORFS run")
        made = time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(orfs_log)))
        orfs_note = f"reused, not run again: ORFS results of {made}"
    else:
        shutil.rmtree(orfs_work, ignore_errors=True)
        print(f"compare-block: ORFS on {KIT_DESIGN}, NUM_CORES={args.cores} (log {rel(orfs_log)})")
        run(orfs_command, orfs_log, "ORFS", ORFS_TIMEOUT, cwd=work)
        orfs_note = "6_final.odb, 6_final.gds, 6_finish.rpt"
    kit_odb = need_file(os.path.join(results, "6_final.odb"), "ORFS's routed database")
    kit_gds = need_file(os.path.join(results, "6_final.gds"), "ORFS's GDS")
    violations = report.route_violations(os.path.join(logs, "5_2_route.log"))
    if violations:
        raise CompareError(f"ORFS's detailed router left {violations} violations")
    orfs_slack = report.orfs_slack(os.path.join(reports, "6_finish.rpt"))

    # both blocks measured by the same script
    measures, runs = {}, []
    for side, design_odb, libs in (("ours", odb, [our_lib, their_lib]),
                                   ("kit", kit_odb, [their_lib])):
        name = "opal_dp4" if side == "ours" else KIT_DESIGN
        log = os.path.join(work, f"{name}.measure.log")
        spef = os.path.join(work, f"{name}.spef")
        env = dict(os.environ, MEASURE_ODB=design_odb, MEASURE_LIBS=" ".join(libs),
                   MEASURE_SDC=sdc, MEASURE_RULES=rules, MEASURE_SPEF=spef)
        command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(args.cores),
                   measure_tcl]
        print(f"compare-block: measuring {name} (log {rel(log)})")
        run(command, log, f"measure.tcl on {rel(design_odb)}", MEASURE_TIMEOUT, env=env)
        need_file(spef, f"SPEF of {name}")
        measures[side] = report.parse_measure(log)
        runs.append((f"measure {side}", f"figures, SPEF and worst path of {rel(design_odb)}, "
                     "with the Liberty, SDC and rules above",
                     f"MEASURE_ODB={rel(design_odb)} openroad -exit -no_init -threads "
                     f"{args.cores} block/compare/measure.tcl", f"{rel(log)}, {rel(spef)}"))
    report.check_annotation(measures["ours"], shared)
    report.check_annotation(measures["kit"], {})
    taps = {name for name, cell in CELLS.items() if cell.kind == "tap"}
    our_sizes = {}
    for inst in measures["ours"].instances:
        lef = need_file(os.path.join(args.lef_dir, f"{inst.master}.lef"), f"LEF of {inst.master}")
        our_sizes.update(kit_sizes(lef))
    figures = (report.figures(measures["ours"], our_sizes, taps),
               report.figures(measures["kit"], kit_sizes(kit_lef)))

    # pictures
    pictures = []
    for name, layout in (("opal_dp4", gds), (KIT_DESIGN, kit_gds)):
        out = os.path.join(work, f"{name}.png")
        picture(layout, out, layer_props)
        pictures.append(rel(out))

    # the document
    route_time = time.strftime("%Y-%m-%d %H:%M", time.localtime(os.path.getmtime(odb)))
    runs = [("ours", "the routed block, block/route.tcl in OpenROAD", "make block",
             f"{rel(odb)} of {route_time}"),
            ("kit", "ORFS from Verilog to GDS",
             " ".join(["make -f $FLOW_HOME/Makefile", "DESIGN_CONFIG=block/compare/config.mk",
                       f"WORK_HOME={rel(orfs_work)}", f"NUM_CORES={args.cores}"]),
             f"{rel(results)}: {orfs_note}")] + runs
    runs.append(("pictures", "KLayout from each GDS", COMMAND, ", ".join(pictures)))
    tools = ", ".join([f"OpenROAD {first_line(['openroad', '-version'])}",
                       first_line(["yosys", "-V"]), first_line(["klayout", "-v"]),
                       f"ORFS at {flow_home}"])
    context = {
        "command": COMMAND, "commit": commit(), "machine_cores": os.cpu_count(),
        "cores": args.cores, "figures": figures, "corner": corner,
        "utilisation": report.config_value(config, "CORE_UTILIZATION"),
        "buffered": report.config_value(config, "DONT_BUFFER_PORTS") != "1",
        "layers": (f"{report.config_value(config, 'MIN_ROUTING_LAYER')} to "
                   f"{report.config_value(config, 'MAX_ROUTING_LAYER')}"),
        "rules": RULES, "work": rel(work), "sdc": sdc_lines(sdc),
        "our_lib": rel(our_lib), "kit_lib": their_lib, "orfs_slack": orfs_slack,
        "runs": runs, "tools": tools, "pictures": pictures,
    }
    return report.render(measures["ours"], measures["kit"], context)


if __name__ == "__main__":
    sys.exit(main())
