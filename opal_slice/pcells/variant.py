"""Make one OpalSlice PCell variant and write it as GDS: the generator path of the PCells."""
import argparse
import os
import sys

import klayout.db as db

from opal_slice.tech import TechError
from opal_slice.pcells.checks import PCellParamError
from opal_slice.pcells.library import DECLARATIONS, PCellBuildError, make_variant

TRUE, FALSE = ("1", "true", "yes", "on"), ("0", "false", "no", "off")


def parse_value(pcell, key, text):
    """A key=value word as the PCell declares the parameter's type."""
    if pcell not in DECLARATIONS:
        raise PCellParamError(f"no PCell {pcell}; one of {sorted(DECLARATIONS)}")
    decls = {d.name: d for d in DECLARATIONS[pcell][0]().get_parameters()}
    if key not in decls:
        raise PCellParamError(f"{pcell} has no parameter {key}; one of {sorted(decls)}")
    kind = decls[key].type
    try:
        if kind == db.PCellParameterDeclaration.TypeDouble:
            return float(text)
        if kind == db.PCellParameterDeclaration.TypeInt:
            return int(text)
    except ValueError as exc:
        raise PCellParamError(f"{key} = {text!r} is not a number") from exc
    if kind == db.PCellParameterDeclaration.TypeBoolean:
        if text.lower() in TRUE:
            return True
        if text.lower() in FALSE:
            return False
        raise PCellParamError(f"{key} = {text!r} is not true or false")
    return text          # strings, and lists as the PCell takes them: comma-separated


def parse_params(pcell, words):
    params = {}
    for word in words:
        key, sep, text = word.partition("=")
        if not sep or not key:
            raise PCellParamError(f"{word!r} is not key=value")
        if key in params:
            raise PCellParamError(f"{key} is given twice")
        params[key] = parse_value(pcell, key, text)
    return params


def build(pcell, params, out):
    """Write the variant to out; returns the path. Raises on a refusal, writing nothing."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = make_variant(layout, pcell, **params)
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False   # a plain GDS: no PCell context for other readers
    opts.select_cell(cell.cell_index())
    folder = os.path.dirname(out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    layout.write(out, opts)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m opal_slice.pcells.variant",
                                 description="Make one OpalSlice PCell variant as GDS.",
                                 epilog="The parameters are checked against the kit's rules "
                                 "first, and a variant that KLayout built empty or with an "
                                 "error text is refused: the refusal names the rule and "
                                 "nothing is written. The GDS holds the variant as drawn, "
                                 "not flattened.")
    ap.add_argument("pcell", help=f"one of {', '.join(DECLARATIONS)}")
    ap.add_argument("params", nargs="*", metavar="key=value",
                    help="parameters; lists comma-separated (gates=A,B terminals=Y,,VSS)")
    ap.add_argument("--out", required=True, help="GDS file to write")
    args = ap.parse_args(argv)
    try:
        path = build(args.pcell, parse_params(args.pcell, args.params), args.out)
    except (PCellParamError, PCellBuildError, TechError) as exc:
        print(f"{args.pcell}: refused: {exc}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
