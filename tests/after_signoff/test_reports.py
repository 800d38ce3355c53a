"""Run by `make test` after `signoff run` and `make reports` (design review, finding 5): the
reports made from this run's report.json equal the committed ones. The line naming the run
(commit and cores of the machine) is the only line allowed to differ."""
import os

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PAIRS = [("build/reports/comparison.md", "docs/comparison.md")]


def body(path):
    return [line for line in open(path).read().splitlines() if not line.startswith("Run:")]


@pytest.mark.parametrize("built,committed", PAIRS)
def test_report_equals_committed(built, committed):
    built, committed = os.path.join(REPO, built), os.path.join(REPO, committed)
    assert os.path.isfile(built), f"{built} was not made: run `make reports` after signoff"
    assert body(built) == body(committed), \
        f"{committed} is stale: `make views` copies the report just made"
