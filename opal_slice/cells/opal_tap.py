"""opal_tap: the slice end. NWell and substrate ties under both rails, no logic."""
import sys

from opal_slice import template as T
from opal_slice.cells.frame import CellFrame

NAME = "opal_tap"
# 0.96 um: nothing but ties and rails, so track 1 (x = 0.48) stays free for the block's
# Metal1-to-Metal4 via stack on each rail
SITES = 2


def build(out_dir):
    f = CellFrame(NAME, bits=SITES * T.SITE_WIDTH / T.BIT_PITCH)
    return f.finish(out_dir)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
