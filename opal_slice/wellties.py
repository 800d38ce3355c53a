"""Each cell ties its own wells: the kit's latch-up rules on every cell alone."""
import argparse
import os
import subprocess
import sys

from opal_slice import tech
from opal_slice.drc_report import DrcReportError, read_report

RULES = ("LU.a", "LU.b")


def run_drc_script():
    path = os.path.join(tech.kit_dir(), "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(path):
        raise tech.TechError(f"the kit's DRC runner is missing: {path}")
    return path


def check(gds, run_dir):
    """Violations per latch-up rule of the top cell of gds (a dict, empty when clean).

    The kit's DRC deck runs on the cell alone, with no neighbour, and only its latch-up rules
    are judged: LU.a in the deck's extra rules, LU.b in its latch-up table. Every other rule is
    signoff's drc, on the cell between taps."""
    if not os.path.isfile(gds):
        raise DrcReportError(f"layout missing: {gds}")
    cell = os.path.splitext(os.path.basename(gds))[0]
    out = os.path.join(run_dir, cell)
    os.makedirs(out, exist_ok=True)
    report = os.path.join(out, f"{cell}_{cell}_full.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    # density rules are chip-level: left out
    cmd = [sys.executable, run_drc_script(), f"--path={os.path.abspath(gds)}",
           f"--topcell={cell}", f"--run_dir={os.path.abspath(out)}", "--no_density"]
    with open(os.path.join(out, "run_drc.log"), "w") as log:
        subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, timeout=600, check=False)
    rules, counts = read_report(report)
    missing = [r for r in RULES if r not in rules]
    if missing:
        raise DrcReportError(f"{report} does not declare {missing}: the latch-up rules did not run")
    return {rule: n for rule, n in counts.items() if n and rule in RULES}


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m opal_slice.wellties",
        description="the kit's latch-up rules on each cell alone",
        epilog="Fails on a latch-up violation, and when the deck or its report is missing or "
               "does not declare both rules.")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--run-dir", default="build/wellties")
    args = ap.parse_args(argv)
    failed = 0
    for gds in args.gds:
        try:
            found = check(gds, args.run_dir)
        except (DrcReportError, tech.TechError, subprocess.TimeoutExpired) as exc:
            print(f"wellties: {gds}: cannot check: {exc}", file=sys.stderr)
            failed += 1
            continue
        if found:
            failed += 1
            listed = ", ".join(f"{rule}: {n}" for rule, n in sorted(found.items()))
            print(f"wellties: {gds}: wells not tied inside the cell ({listed})", file=sys.stderr)
        else:
            print(f"wellties: {gds}: LU.a and LU.b hold for the cell alone")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
