"""Violations per rule in a KLayout DRC report database (.lyrdb), as the kit's deck writes it."""
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path


class DrcReportError(RuntimeError):
    """A report that is missing or not a KLayout report database."""


def _rule_name(text):
    # items name their category quoted ('M1.b'); a sub-category is 'parent'.'child'
    return ".".join(part.strip("'") for part in text.strip().split("'.'"))


def read_report(path):
    """(rules the report declares, Counter of violations per rule) of a .lyrdb file.

    The kit's run_drc.py says pass or fail by its exit code, and its merge step skips a partial
    report it cannot parse and goes on. So a test that wants zero violations reads the report
    here, where a missing, unreadable or malformed report raises DrcReportError and never reads
    as zero."""
    path = Path(path)
    if not path.is_file():
        raise DrcReportError(f"DRC report missing: {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise DrcReportError(f"DRC report {path} is not readable XML: {exc}") from exc
    if root.tag != "report-database":
        raise DrcReportError(f"{path} is not a KLayout report database (root <{root.tag}>)")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise DrcReportError(f"DRC report {path} has no <categories> or no <items>")
    rules = set()
    stack = [("", c) for c in categories.findall("category")]
    while stack:
        parent, cat = stack.pop()
        name = (cat.findtext("name") or "").strip()
        if not name:
            raise DrcReportError(f"DRC report {path} has a category without a name")
        full = f"{parent}.{name}" if parent else name
        rules.add(full)
        sub = cat.find("categories")
        if sub is not None:
            stack.extend((full, c) for c in sub.findall("category"))
    counts = Counter()
    for item in items.findall("item"):
        text = item.findtext("category")
        if not text or not text.strip():
            raise DrcReportError(f"DRC report {path} has an item without a category")
        counts[_rule_name(text)] += 1
    unknown = set(counts) - rules
    if unknown:
        raise DrcReportError(f"DRC report {path} has items of undeclared rules {sorted(unknown)}")
    return rules, counts


def violations(path):
    """Counter of violations per rule (empty when the layout is clean)."""
    return read_report(path)[1]
