"""The reports and datasheets made from this run's report.json equal the committed ones."""
import os
import sys

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if REPO not in sys.path:
    sys.path.insert(0, REPO)  # plain `pytest` finds the package as `python3 -m pytest` does

from opal_slice.cells.table import BUILT, CELLS  # noqa: E402

# one datasheet per built cell with logic
PAIRS = [("build/reports/comparison.md", "doc/comparison.md")] + [
    (f"build/datasheets/{name}.md", f"datasheets/{name}.md") for name in BUILT
    if CELLS[name].kind != "tap" and CELLS[name].function]


def body(path):
    """The lines of a report less the one naming the run, its 'Run:' line, which may differ."""
    return [line for line in open(path).read().splitlines() if not line.startswith("Run:")]


@pytest.mark.parametrize("built,committed", PAIRS)
def test_report_equals_committed(built, committed):
    """`make test` runs this after `signoff run` and `make reports` (design review, finding 5)."""
    built, committed = os.path.join(REPO, built), os.path.join(REPO, committed)
    assert os.path.isfile(built), f"{built} was not made: run `make reports` after signoff"
    assert os.path.isfile(committed), f"{committed} is not committed: `make views` copies it"
    assert body(built) == body(committed), \
        f"{committed} is stale: `make views` copies the report just made"
