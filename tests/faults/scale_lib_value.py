"""Deliberate test bug (fault lib_value_2pct): scales one value of a committed Liberty table."""
import re
import sys

USAGE = "usage: python3 tests/faults/scale_lib_value.py LIB CELL FACTOR"


def scale(path, cell, factor):
    """Multiply the first number of the first cell_rise table of cell by factor, in signoff's
    copy of the project. A committed Liberty file that no longer equals the rebuilt one must
    fail rebuilt. A cell or table not found fails, so a miss cannot pass for a catch."""
    text = open(path).read()
    start = re.search(rf"^\s*cell \({re.escape(cell)}\) {{", text, re.M)
    if not start:
        raise SystemExit(f"scale_lib_value: no cell {cell} in {path}")
    table = re.compile(r"cell_rise \([^)]*\) \{\s*values \( \\\s*\"\s*([-+0-9.eE]+)")
    m = table.search(text, start.end())
    if not m:
        raise SystemExit(f"scale_lib_value: no cell_rise table of {cell} in {path}")
    old = float(m.group(1))
    new = f"{old * factor:.6g}"
    text = text[:m.start(1)] + new + text[m.end(1):]
    open(path, "w").write(text)
    print(f"scale_lib_value: {cell} cell_rise {old:g} -> {new} in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(USAGE)
    scale(sys.argv[1], sys.argv[2], float(sys.argv[3]))
