"""The xschem netlist export (opal_slice/views/xschem_export.py) and the schematics it reads."""
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import tech  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402

CASES = REPO / "tests" / "cases"
PINS = {
    "opal_mux2_1": ["A0", "A1", "S", "Y", "VDD", "VSS"],
    "opal_mux2i_1": ["A0", "A1", "S", "Y", "VDD", "VSS"],
    "opal_einvn_1": ["A", "TE_B", "Z", "VDD", "VSS"],
    "opal_tap": ["VDD", "VSS"],
}
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
# (model, drain, gate, source, bulk) of each mux device, from the cell's specification
MUX_DEVICES = Counter([
    (NMOS, "s_b", "S", "VSS", "VSS"), (NMOS, "n1", "A0", "VSS", "VSS"),
    (NMOS, "y_b", "s_b", "n1", "VSS"), (NMOS, "y_b", "S", "n3", "VSS"),
    (NMOS, "n3", "A1", "VSS", "VSS"), (NMOS, "Y", "y_b", "VSS", "VSS"),
    (PMOS, "s_b", "S", "VDD", "VDD"), (PMOS, "p1", "A0", "VDD", "VDD"),
    (PMOS, "y_b", "S", "p1", "VDD"), (PMOS, "y_b", "s_b", "p3", "VDD"),
    (PMOS, "p3", "A1", "VDD", "VDD"), (PMOS, "Y", "y_b", "VDD", "VDD"),
])
MUX_PARAMS = {NMOS: {"w": "0.74u", "l": "0.13u", "ng": "1", "m": "1"},
              PMOS: {"w": "1.0u", "l": "0.13u", "ng": "1", "m": "1"}}


def run_export(out_dir, cells, env=None):
    return subprocess.run([sys.executable, "-m", "opal_slice.views.xschem_export", "-o",
                           str(out_dir), *cells], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def exported(tmp_path_factory):
    """Both cells exported once, as the flow does, under an empty HOME as under CI; the folder
    holding the netlists. A missing xschem fails, never skips."""
    assert shutil.which("xschem"), "xschem not found on PATH"
    base = tmp_path_factory.mktemp("xschem_export")
    home = base / "home"
    home.mkdir()
    out = base / "netlists"
    env = dict(os.environ, HOME=str(home))
    run = run_export(out, list(PINS), env)
    assert run.returncode == 0, f"export failed ({run.returncode}):\n{run.stdout}\n{run.stderr}"
    assert (home / ".xschem").is_dir(), "the export did not make $HOME/.xschem"
    return out


def cards(netlist):
    """(first card, device cards) of a one-subcircuit netlist; comments and blanks dropped."""
    lines = [l.strip() for l in open(netlist) if l.strip() and not l.strip().startswith("*")]
    assert lines and lines[-1].lower() == ".ends", f"{netlist} does not end with .ends: {lines[-1:]}"
    return lines[0], lines[1:-1]


# --- the symbols and the exported .subckt card -------------------------------------------------

@pytest.mark.parametrize("cell", sorted(PINS))
def test_symbol_pin_order(cell):
    pins = xschem_export.symbol_pins(REPO / "xschem" / f"{cell}.sym")
    assert pins == PINS[cell]
    assert pins == CELLS[cell].port_order, "symbol and cell table disagree on the pin order"


@pytest.mark.parametrize("cell", sorted(PINS))
def test_first_card_is_subckt_in_symbol_order(exported, cell):
    netlist = exported / f"{cell}.spice"
    first, _ = cards(netlist)
    assert first.split() == [".subckt", cell] + PINS[cell]
    assert xschem_export.check_first_card(netlist, cell, PINS[cell]) == first


def test_mux_devices(exported):
    _, body = cards(exported / "opal_mux2_1.spice")
    devices, params = Counter(), []
    for card in body:
        words = card.split()
        assert words[0].startswith("X") and len(words) >= 6, f"unexpected card: {card}"
        terminals, model = words[1:5], words[5]
        devices[(model, *terminals)] += 1
        params.append((model, dict(w.split("=", 1) for w in words[6:])))
    assert sum(1 for m, _ in params if m == NMOS) == 6
    assert sum(1 for m, _ in params if m == PMOS) == 6
    for model, values in params:
        assert values == MUX_PARAMS[model], f"{model} with {values}"
    assert devices == MUX_DEVICES


def test_tap_has_no_devices(exported):
    _, body = cards(exported / "opal_tap.spice")
    assert body == []


# --- refusals ----------------------------------------------------------------------------------

def test_garbled_first_card_refused():
    with pytest.raises(xschem_export.ExportError, match="first card"):
        xschem_export.check_first_card(CASES / "garbled_opal_mux2_1.spice", "opal_mux2_1",
                                       PINS["opal_mux2_1"])


@pytest.mark.parametrize("text", [
    ".subckt opal_mux2_1 A1 A0 S Y VDD VSS\n.ends\n",            # pins swapped
    ".subckt opal_mux2_1 A0 A1 S Y VDD\n.ends\n",                # a pin short
    ".subckt sg13g2_mux2_1 A0 A1 S Y VDD VSS\n.ends\n",          # another cell
    "** sch_path: xschem/opal_mux2_1.sch\n\n",                   # comments only
], ids=["pins_swapped", "pin_short", "other_cell", "comments_only"])
def test_wrong_first_cards_refused(tmp_path, text):
    netlist = tmp_path / "opal_mux2_1.spice"
    netlist.write_text(text)
    with pytest.raises(xschem_export.ExportError):
        xschem_export.check_first_card(netlist, "opal_mux2_1", PINS["opal_mux2_1"])


def test_continued_first_card_accepted(tmp_path):
    netlist = tmp_path / "opal_mux2_1.spice"
    netlist.write_text("* title\n.subckt opal_mux2_1 A0 A1 S\n+ Y VDD VSS\n.ends\n")
    xschem_export.check_first_card(netlist, "opal_mux2_1", PINS["opal_mux2_1"])


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(xschem_export.ExportError, match="no netlist"):
        xschem_export.check_first_card(tmp_path / "opal_mux2_1.spice", "opal_mux2_1",
                                       PINS["opal_mux2_1"])


def test_missing_xschem_fails(tmp_path):
    empty_bin = tmp_path / "bin"
    empty_bin.mkdir()
    run = run_export(tmp_path / "out", ["opal_tap"],
                     dict(os.environ, PATH=str(empty_bin), HOME=str(tmp_path)))
    assert run.returncode != 0
    assert "xschem not found" in run.stderr


def test_xschem_writing_nothing_fails(tmp_path):
    fake_bin = tmp_path / "bin"
    fake_bin.mkdir()
    fake = fake_bin / "xschem"
    fake.write_text("#!/bin/sh\nexit 0\n")  # exits 0 and writes nothing
    fake.chmod(0o755)
    run = run_export(tmp_path / "out", ["opal_tap"],
                     dict(os.environ, PATH=f"{fake_bin}{os.pathsep}{os.environ['PATH']}",
                          HOME=str(tmp_path)))
    assert run.returncode != 0
    assert "wrote no netlist" in run.stderr


def test_xschem_error_exit_fails(tmp_path, monkeypatch):
    """A schematic with a symbol xschem cannot find: xschem exits non-zero, the export fails."""
    assert shutil.which("xschem"), "xschem not found on PATH"
    sch_dir = tmp_path / "xschem"
    sch_dir.mkdir()
    source = (REPO / "xschem" / "opal_mux2_1.sch").read_text()
    (sch_dir / "opal_mux2_1.sch").write_text(
        source.replace("sg13g2_pr/sg13_lv_nmos.sym", "sg13g2_pr/no_such_nmos.sym"))
    shutil.copy(REPO / "xschem" / "opal_mux2_1.sym", sch_dir)
    monkeypatch.setattr(xschem_export, "SCHEMATIC_DIR", str(sch_dir))
    monkeypatch.setenv("HOME", str(tmp_path))
    with pytest.raises(xschem_export.ExportError, match="xschem exited"):
        xschem_export.export("opal_mux2_1", tmp_path / "out")


def test_unknown_cell_fails(tmp_path):
    run = run_export(tmp_path / "out", ["opal_no_such_cell"], dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode != 0
    assert "missing" in run.stderr


# --- function of the mux in ngspice --------------------------------------------------------------

MEAS = re.compile(r"^(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def test_mux_truth_table(exported, tmp_path):
    """The mux's truth table in ngspice on the kit's models: a function test of the schematic,
    not LVS. A missing ngspice fails, never skips."""
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    deck = "opal_mux2_1_truth.cir"
    shutil.copy(CASES / deck, tmp_path)
    shutil.copy(exported / "opal_mux2_1.spice", tmp_path)
    shutil.copy(Path(tech.kit_dir()) / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    run = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path,
                         env=dict(os.environ, PDK=tech.KIT),
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice exited {run.returncode}:\n{log}"
    values = {}
    for line in log.splitlines():
        m = MEAS.match(line.strip())
        if m:
            assert m.group(1) not in values, f"{m.group(1)} printed twice:\n{log}"
            values[m.group(1)] = float(m.group(2))
    assert "vdd_level" in values, f"no vdd_level in the ngspice output:\n{log}"
    vdd = values["vdd_level"]
    assert vdd > 1.0, f"supply {vdd} V"
    for s in (0, 1):
        for a1 in (0, 1):
            for a0 in (0, 1):
                name = f"y_s{s}_a1{a1}_a0{a0}"
                assert name in values, f"{name} not measured:\n{log}"
                rail = vdd if (a1 if s else a0) else 0.0
                assert abs(values[name] - rail) <= 0.1 * vdd, \
                    f"{name} = {values[name]} V, expected {rail} V"
