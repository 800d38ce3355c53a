"""Deliberate test bug (fault lef_pin_moved): moves one pin of a committed LEF by a distance in x.

    python3 tests/faults/move_lef_pin.py LEF PIN DX

Design review, finding 4: a committed view that is stale must fail signoff's rebuilt check.
The script edits the committed file in signoff's copy of the project; it fails if the pin or
its RECT is not found, so a miss cannot pass for a catch.
"""
import re
import sys


def move(path, pin, dx):
    lines = open(path).read().split("\n")
    inside, moved = False, 0
    for i, line in enumerate(lines):
        words = line.split()
        if words[:2] == ["PIN", pin]:
            inside = True
        elif words[:2] == ["END", pin]:
            inside = False
        elif inside and words[:1] == ["RECT"]:
            x1, y1, x2, y2 = (float(v) for v in words[1:5])
            indent = re.match(r"\s*", line).group(0)
            lines[i] = f"{indent}RECT {x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g} ;"
            moved += 1
    if not moved:
        raise SystemExit(f"move_lef_pin: no RECT of pin {pin} in {path}")
    open(path, "w").write("\n".join(lines))
    print(f"move_lef_pin: moved {moved} RECT(s) of {pin} by {dx} um in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    move(sys.argv[1], sys.argv[2], float(sys.argv[3]))
