"""Deliberate test bug (fault lib_value_2pct): scales one value of a committed Liberty table.

    python3 tests/faults/scale_lib_value.py LIB CELL FACTOR

The first number of the first cell_rise table of CELL is multiplied by FACTOR in signoff's copy
of the project; a committed Liberty file that no longer equals the rebuilt one must fail
rebuilt. It fails if the cell or its table is not found, so a miss cannot pass for a catch.
"""
import re
import sys


def scale(path, cell, factor):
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
        raise SystemExit(__doc__)
    scale(sys.argv[1], sys.argv[2], float(sys.argv[3]))
