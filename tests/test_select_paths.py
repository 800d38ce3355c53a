"""Second simulation of the select-path delays of the design review's case C4."""
import os
import re
import shutil
import subprocess

import pytest

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(REPO, "benches", "select_paths.sp")
DOC = os.path.join(REPO, "doc", "design_review.rst")
NETLIST = os.path.join(REPO, "build", "xschem", "opal_mux2_1.spice")


def reported():
    """{figure: ps} from the case 4 table of doc/design_review.rst."""
    rows = {}
    for line in open(DOC):
        m = re.match(r"\s*Y (rises|falls)\s+([0-9.]+)\s+([0-9.]+)\s*$", line)
        if m:
            edge = "rise" if m.group(1) == "rises" else "fall"
            rows[f"tpd_s_{edge}_sr"] = float(m.group(2))
            rows[f"tpd_s_{edge}_sf"] = float(m.group(3))
    if len(rows) != 4:
        raise AssertionError(f"{DOC}: case 4 table not found (read {rows})")
    return rows


def parse(text):
    out = {}
    for line in text.splitlines():
        m = re.match(r"\s*(tpd_\w+)\s*=\s*([-+0-9.eE]+)", line)
        if m:
            out[m.group(1)] = float(m.group(2)) * 1e12
    return out


def test_parse_refuses_nothing_silently():
    assert parse("tpd_s_rise_sr = 1.0e-10 targ= 1\nnoise\n") == {"tpd_s_rise_sr": 100.0}
    assert parse("tpd_s_rise_sr = failed\n") == {}


def test_schematic_agrees_with_reported_extracted_delays(tmp_path):
    """The reported delays come from the extracted opal_mux2_1 (`make select-paths`); here the
    same deck runs on the schematic's netlist."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.path.isfile(NETLIST), f"{NETLIST} missing: `make netlists` first"
    deck = open(DECK).read()
    include = ".include ../../extracted/opal_mux2_1.spice"
    assert include in deck
    (tmp_path / "deck.sp").write_text(deck.replace(include, f".include {NETLIST}"))
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, env=env, timeout=300)
    got = parse(run.stdout)
    want = reported()
    assert set(got) == set(want), run.stdout[-2000:] + run.stderr[-2000:]
    # The schematic has no wiring capacitance and no drawn diffusion areas, and came out within
    # 6% of the extracted figures at commit 6963035. 20% at every path and the order of the two
    # paths of each output edge still break on a factor of 2 or a swapped edge.
    for name, ps in want.items():
        assert got[name] == pytest.approx(ps, rel=0.20), (name, got[name], ps)
    for edge in ("rise", "fall"):
        sr, sf = f"tpd_s_{edge}_sr", f"tpd_s_{edge}_sf"
        assert (got[sr] < got[sf]) == (want[sr] < want[sf]), (edge, got, want)
