"""Deliberate test bug (fault lef_pin_moved): moves one pin of a committed LEF in x."""
import re
import sys

USAGE = "usage: python3 tests/faults/move_lef_pin.py LEF PIN DX"


def move(path, pin, dx):
    """Move every RECT of pin by dx um in the committed LEF of signoff's copy of the project.
    A stale committed view must fail signoff's rebuilt check (design review, finding 4). No
    RECT of the pin found fails, so a miss cannot pass for a catch."""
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
        raise SystemExit(USAGE)
    move(sys.argv[1], sys.argv[2], float(sys.argv[3]))
