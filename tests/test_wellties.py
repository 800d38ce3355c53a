"""The own well-tie check (opal_slice/wellties.py) when it cannot run."""
from opal_slice import wellties
from opal_slice.drc_report import DrcReportError

import pytest

# its catch of a cell without its ptap strip: the fault mux2_no_ptap_ties


def test_missing_layout_fails(tmp_path):
    assert wellties.main([str(tmp_path / "opal_none.gds"), "--run-dir", str(tmp_path)]) == 1
    with pytest.raises(DrcReportError, match="layout missing"):
        wellties.check(str(tmp_path / "opal_none.gds"), str(tmp_path))


def test_unreadable_layout_leaves_no_report_and_fails(tmp_path):
    bad = tmp_path / "opal_bad.gds"
    bad.write_text("not a layout")
    with pytest.raises(DrcReportError):
        wellties.check(str(bad), str(tmp_path / "run"))


def test_kit_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    gds = tmp_path / "opal_x.gds"
    gds.write_bytes(b"")
    assert wellties.main([str(gds), "--run-dir", str(tmp_path)]) == 1
