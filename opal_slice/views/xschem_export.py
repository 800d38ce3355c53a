"""SPICE netlists of the cells' xschem schematics, one subcircuit per cell."""
import argparse
import os
import shutil
import subprocess
import sys

from opal_slice import tech

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCHEMATIC_DIR = os.path.join(REPO, "xschem")
DEFAULT_OUT = os.path.join(REPO, "build", "xschem")

# One --tcl only: xschem keeps just the last --tcl it is given, and losing top_is_subckt
# comments the .subckt line out (`**.subckt ...`).
XSCHEM_TCL = "set top_is_subckt 1; set spiceprefix 1; set lvs_ignore 1; set undo_type memory"
PIN_LAYER = "5"
PORT_SYMBOLS = ("ipin.sym", "opin.sym", "iopin.sym")


class ExportError(RuntimeError):
    """The netlist could not be made, or it is not the subcircuit the symbol promises."""


# --- xschem file reading ----------------------------------------------------------------------

def _records(path):
    """Top-level records of an xschem .sch/.sym file: a record ends at a newline outside braces."""
    if not os.path.isfile(path):
        raise ExportError(f"file missing: {path}")
    text = open(path).read()
    records, start, depth, i = [], 0, 0, 0
    while i < len(text):
        c = text[i]
        if c == "\\":
            i += 2          # an escaped character never opens or closes a block
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth < 0:
                raise ExportError(f"{path}: unbalanced '}}' at character {i}")
        elif c == "\n" and depth == 0:
            if text[start:i].strip():
                records.append(text[start:i].strip())
            start = i + 1
        i += 1
    if depth != 0:
        raise ExportError(f"{path}: unbalanced '{{' at end of file")
    if text[start:].strip():
        records.append(text[start:].strip())
    return records


def _blocks(record):
    """The {...} blocks of a record, in order, without their outer braces."""
    blocks, depth, start, i = [], 0, None, 0
    while i < len(record):
        c = record[i]
        if c == "\\":
            i += 2
            continue
        if c == "{":
            if depth == 0:
                start = i + 1
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                blocks.append(record[start:i])
        i += 1
    return blocks


def _attributes(block):
    """key=value pairs of an xschem attribute block; values may be "quoted"."""
    attrs, i, n = {}, 0, len(block)
    while i < n:
        while i < n and block[i].isspace():
            i += 1
        key_start = i
        while i < n and not block[i].isspace() and block[i] != "=":
            i += 1
        key = block[key_start:i]
        if i >= n or block[i] != "=":
            continue    # a bare word carries no value
        i += 1
        if i < n and block[i] == '"':
            i += 1
            value_start = i
            while i < n and block[i] != '"':
                i += 2 if block[i] == "\\" else 1
            value = block[value_start:i]
            i += 1
        else:
            value_start = i
            while i < n and not block[i].isspace():
                i += 1
            value = block[value_start:i]
        attrs[key] = value
    return attrs


def symbol_pins(sym_path):
    """Pin names of an xschem symbol: its pin-layer boxes (B 5 ...) in file order.

    xschem takes the .subckt port order from the symbol beside the schematic, and from the
    schematic's ipin/opin/iopin order only when there is no symbol; so the symbol is the
    reference."""
    pins = []
    for record in _records(sym_path):
        fields = record.split(None, 2)
        if fields[0] != "B" or len(fields) < 3 or fields[1] != PIN_LAYER:
            continue
        blocks = _blocks(record)
        attrs = _attributes(blocks[-1]) if blocks else {}
        if "name" not in attrs:
            raise ExportError(f"{sym_path}: pin box without a name: {record}")
        if "sim_pinnumber" in attrs:
            # xschem would then order the pins by that number, not by file order
            raise ExportError(f"{sym_path}: pin {attrs['name']} has sim_pinnumber; "
                              "this checker takes the pin order from file order only")
        pins.append(attrs["name"])
    if not pins:
        raise ExportError(f"{sym_path}: no pins (no B {PIN_LAYER} boxes)")
    if len(set(pins)) != len(pins):
        raise ExportError(f"{sym_path}: a pin name appears twice: {pins}")
    return pins


def schematic_ports(sch_path):
    """Port labels of a schematic: the lab of each ipin, opin and iopin instance."""
    ports = []
    for record in _records(sch_path):
        if not record.startswith("C "):
            continue
        blocks = _blocks(record)
        if len(blocks) < 2 or os.path.basename(blocks[0]) not in PORT_SYMBOLS:
            continue
        attrs = _attributes(blocks[-1])
        if "lab" not in attrs:
            raise ExportError(f"{sch_path}: port instance without a lab: {record}")
        ports.append(attrs["lab"])
    return ports


# --- netlist checking ---------------------------------------------------------------------------

def first_card(netlist_path):
    """The first SPICE card, with its + continuation lines; comment and blank lines skipped."""
    if not os.path.isfile(netlist_path):
        raise ExportError(f"no netlist: {netlist_path}")
    card = None
    for raw in open(netlist_path):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if card is None:
            card = line
        elif line.startswith("+"):
            card += " " + line[1:].strip()
        else:
            break
    if card is None:
        raise ExportError(f"{netlist_path}: no card at all (empty or comments only)")
    return card


def check_first_card(netlist_path, cell, pins):
    """Refuse a netlist whose first card is not `.subckt CELL PIN...` in the symbol's pin order."""
    card = first_card(netlist_path)
    expected = [".subckt", cell] + list(pins)
    words = card.split()
    if [words[0].lower()] + words[1:] != expected:
        raise ExportError(f"{netlist_path}: first card is\n    {card}\n"
                          f"  expected\n    {' '.join(expected)}")
    return card


def check_no_missing_symbols(netlist_path):
    """xschem writes `*  NAME -  SYMBOL  IS MISSING !!!!` for an instance whose symbol it lost."""
    for number, line in enumerate(open(netlist_path), 1):
        if "IS MISSING" in line:
            raise ExportError(f"{netlist_path}:{number}: {line.strip()}")


# --- export -------------------------------------------------------------------------------------

def xschem_command(cell, out_dir, kit=tech.KIT):
    """The xschem call for one cell; -r keeps its messages on stdout/stderr when piped."""
    rcfile = os.path.join(tech.kit_dir(kit), "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rcfile):
        raise ExportError(f"kit xschemrc missing: {rcfile}")
    # the schematics' folder on the symbol path: an assembly places the cells' own symbols
    tcl = f"{XSCHEM_TCL}; append XSCHEM_LIBRARY_PATH : {{{SCHEMATIC_DIR}}}"
    return ["xschem", "-r", "-n", "-s", "-q", "-x", "--rcfile", rcfile,
            "--tcl", tcl, "-o", out_dir, "-N", f"{cell}.spice",
            os.path.join(SCHEMATIC_DIR, f"{cell}.sch")]


def _xschem_env(kit):
    env = dict(os.environ)
    # The kit's rc sources $PDK_ROOT/$PDK/... when PDK is set: another kit's name breaks it.
    env["PDK"] = kit
    home = env.get("HOME")
    if not home:
        raise ExportError("HOME is not set: xschem keeps its user folder in $HOME/.xschem")
    # xschem runs that start together race to create $HOME/.xschem and may exit 1 without
    # a netlist; an existing folder avoids that.
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    return env


def export(cell, out_dir=DEFAULT_OUT, kit=tech.KIT):
    """Write out_dir/CELL.spice from xschem/CELL.sch and check it; returns (path, first card)."""
    sch = os.path.join(SCHEMATIC_DIR, f"{cell}.sch")
    sym = os.path.join(SCHEMATIC_DIR, f"{cell}.sym")
    for path in (sch, sym):
        if not os.path.isfile(path):
            raise ExportError(f"{cell}: {os.path.relpath(path, REPO)} missing")
    pins = symbol_pins(sym)
    ports = schematic_ports(sch)
    if sorted(ports) != sorted(pins) or len(set(ports)) != len(ports):
        raise ExportError(f"{cell}: schematic ports {ports} are not the symbol's pins {pins}")
    if shutil.which("xschem") is None:
        raise ExportError("xschem not found on PATH")

    out_dir = os.path.abspath(out_dir)
    os.makedirs(out_dir, exist_ok=True)
    netlist = os.path.join(out_dir, f"{cell}.spice")
    if os.path.exists(netlist):
        os.remove(netlist)  # a stale netlist must not pass for a new one
    command = xschem_command(cell, out_dir, kit)
    run = subprocess.run(command, cwd=REPO, env=_xschem_env(kit), stdin=subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = run.stdout.strip()
    if run.returncode != 0:
        raise ExportError(f"{cell}: xschem exited {run.returncode}:\n{log}")
    if "Tcl_AppInit() error" in log:
        # xschem carries on (exit 0) when the rc file fails part way
        raise ExportError(f"{cell}: xschem could not read its rc file:\n{log}")
    if not os.path.isfile(netlist):
        raise ExportError(f"{cell}: xschem exited 0 but wrote no netlist {netlist}:\n{log}")
    check_no_missing_symbols(netlist)
    return netlist, check_first_card(netlist, cell, pins)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m opal_slice.views.xschem_export",
        description="Export xschem/CELL.sch to OUT/CELL.spice and check its .subckt card.",
        epilog="Runs xschem with the kit's xschemrc, then checks that the netlist's first card "
               "is `.subckt CELL` followed by the pins of xschem/CELL.sym in the symbol's order. "
               "Any failure (xschem missing, exiting non-zero or failing to read the kit's rc "
               "file, no netlist written, a symbol not found, a wrong first card) exits "
               "non-zero with a message.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("-o", "--out", default=DEFAULT_OUT,
                        help="output folder (default: build/xschem in the repository)")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            netlist, card = export(cell, args.out)
        except (ExportError, tech.TechError) as exc:
            print(f"xschem_export: error: {exc}", file=sys.stderr)
            failed += 1
            continue
        print(f"{os.path.relpath(netlist)}: {card}")
    if failed:
        print(f"xschem_export: {failed} of {len(args.cells)} cells failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
