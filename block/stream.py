"""GDS of the routed block: the routed DEF read by KLayout with the cells' own GDS merged in."""
import argparse
import os
import sys

import klayout.db as db

from opal_slice import tech


class StreamError(RuntimeError):
    pass


def map_file(kit=tech.KIT):
    path = os.path.join(tech.kit_dir(kit), "libs.tech", "klayout", "tech", "sg13g2.map")
    if not os.path.isfile(path):
        raise StreamError(f"the kit's LEF/DEF layer map is missing: {path}")
    return path


def components(def_path):
    """{instance: cell} of the DEF's COMPONENTS section."""
    found, inside = {}, False
    for line in open(def_path):
        words = line.split()
        if words[:1] == ["COMPONENTS"]:
            inside = True
        elif words[:2] == ["END", "COMPONENTS"]:
            inside = False
        elif inside and words[:1] == ["-"] and len(words) >= 3:
            found[words[1]] = words[2]
    if not found:
        raise StreamError(f"{def_path}: no COMPONENTS")
    return found


def stream(def_path, lefs, gds_dir, out, top):
    for path in [def_path] + list(lefs):
        if not os.path.isfile(path):
            raise StreamError(f"missing: {path}")
    cells = sorted(set(components(def_path).values()))
    macros = []
    for cell in cells:
        path = os.path.join(gds_dir, f"{cell}.gds")
        if not os.path.isfile(path):
            raise StreamError(f"no GDS of {cell}: {path}")
        layout = db.Layout()
        layout.read(path)
        found = layout.cell(cell)
        if found is None or found.bbox().empty():
            raise StreamError(f"{path} holds no cell {cell}, or it is empty")
        macros.append(layout)

    config = db.LEFDEFReaderConfiguration()
    config.map_file = map_file()
    config.lef_files = [os.path.abspath(path) for path in lefs]
    config.macro_layouts = macros
    config.produce_cell_outlines = False
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(def_path, options)
    if layout.cell(top) is None:
        raise StreamError(f"{def_path}: no design {top}")

    # each cell of the DEF must now be the drawn one, not an abstract
    for cell in cells:
        made = layout.cell(cell)
        if made is None or made.bbox().empty():
            raise StreamError(f"{cell} came out empty in the block")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    return layout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("def_path")
    ap.add_argument("--lef", nargs="+", required=True)
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        stream(args.def_path, args.lef, args.gds_dir, args.out, args.top)
    except (StreamError, tech.TechError) as exc:
        print(f"stream: error: {exc}", file=sys.stderr)
        return 1
    print(f"stream: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
