"""Every Metal2 pin of a placed or routed DEF on the router's 0.48 um tracks (design review, finding 2)."""
import argparse
import os
import re
import sys

from opal_slice import tech
from opal_slice.views.lef_tracks import LefReadError, pin_rects

LAYER = "Metal2"


class TrackError(RuntimeError):
    pass


def read_def(path):
    """(die x, DBU per um, {instance: (cell, x, y, orient)}, [(pin, x1, x2)] of Metal2 block pins)."""
    if not os.path.isfile(path):
        raise TrackError(f"DEF missing: {path}")
    text = open(path).read()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+) ;", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \)", text)
    if not units or not die:
        raise TrackError(f"{path}: no UNITS or DIEAREA")
    components = {}
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not section:
        raise TrackError(f"{path}: no COMPONENTS section")
    for entry in section.group(1).split(";"):
        if not entry.strip():
            continue
        m = re.match(r"\s*- (\S+) (\S+) .*?\+ (?:FIXED|PLACED) \( (-?\d+) (-?\d+) \) (\w+)",
                     entry, re.S)
        if not m:
            raise TrackError(f"{path}: component not understood: {entry.strip()[:80]}")
        components[m.group(1)] = (m.group(2), int(m.group(3)), int(m.group(4)), m.group(5))
    block_pins = []
    section = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.S | re.M)
    if not section:
        raise TrackError(f"{path}: no PINS section")
    for entry in section.group(1).split(";"):
        if not entry.strip():
            continue
        name = re.match(r"\s*- (\S+)", entry)
        if not name:
            raise TrackError(f"{path}: pin not understood: {entry.strip()[:80]}")
        for layer, x1, x2, x, orient in re.findall(
                r"\+ LAYER (\S+) \( (-?\d+) -?\d+ \) \( (-?\d+) -?\d+ \).*?"
                r"\+ (?:FIXED|PLACED) \( (-?\d+) -?\d+ \) (\w+)", entry, re.S):
            if layer == LAYER:
                if orient not in ("N", "FS"):
                    raise TrackError(f"{path}: pin {name.group(1)} has orientation {orient}")
                block_pins.append((name.group(1), int(x) + int(x1), int(x) + int(x2)))
    return int(die.group(1)), int(units.group(1)), components, block_pins


def cell_pins(lef_dir, cell, dbu):
    path = os.path.join(lef_dir, f"{cell}.lef")
    if not os.path.isfile(path):
        raise TrackError(f"no LEF of {cell}: {path}")
    try:
        _, width, rects = pin_rects(open(path).read())
    except LefReadError as exc:
        raise TrackError(f"{path}: {exc}") from exc
    return round(width * dbu), [(pin, round(x1 * dbu), round(x2 * dbu))
                                for pin, layer, x1, _, x2, _ in rects if layer == LAYER]


def off_track(def_path, lef_dir):
    """[(what, centre x in um)] of every Metal2 pin whose centre is off the track grid."""
    die_x, dbu, components, block_pins = read_def(def_path)
    pitch = round(tech.routing(LAYER, "pitch") * dbu)
    shapes = [(f"PIN {name}", x1, x2) for name, x1, x2 in block_pins]
    cache = {}
    for inst, (cell, x, _, orient) in sorted(components.items()):
        if cell not in cache:
            cache[cell] = cell_pins(lef_dir, cell, dbu)
        width, rects = cache[cell]
        for pin, x1, x2 in rects:
            if orient in ("N", "FS"):
                shapes.append((f"{inst}/{pin}", x + x1, x + x2))
            elif orient in ("FN", "S"):
                shapes.append((f"{inst}/{pin}", x + width - x2, x + width - x1))
            else:
                raise TrackError(f"{inst}: orientation {orient} not handled")
    bad = []
    for what, x1, x2 in shapes:
        if (x1 + x2 - 2 * die_x) % (2 * pitch):
            bad.append((what, (x1 + x2) / 2 / dbu))
    return bad, len(shapes)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("def_path")
    ap.add_argument("--lef", default="build/lef", help="folder of the cells' LEF views")
    args = ap.parse_args(argv)
    try:
        bad, count = off_track(args.def_path, args.lef)
    except (TrackError, tech.TechError) as exc:
        print(f"tracks: error: {exc}", file=sys.stderr)
        return 1
    for what, x in bad:
        print(f"tracks: {what} centred at x = {x:g} um, off the {LAYER} tracks")
    if bad:
        return 1
    print(f"tracks: {count} {LAYER} pin shapes of {args.def_path} on the tracks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
