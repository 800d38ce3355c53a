"""A cell's exported schematic devices, and its benches of tests/cases on its extracted netlist."""
import os
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))  # so `pytest tests/` imports the package as `python3 -m pytest` does

from opal_slice import tech  # noqa: E402
from opal_slice.cells.table import CELLS  # noqa: E402
from opal_slice.char import setup  # noqa: E402
from opal_slice.views import xschem_export  # noqa: E402


def exported_devices(cell, folder, params_of):
    """Counter of (model, drain, gate, source, bulk) of the exported schematic; each card's
    parameters must equal params_of(words), the card split into words."""
    assert shutil.which("xschem"), "xschem not found on PATH"
    home = folder / "home"
    home.mkdir()
    run = subprocess.run([sys.executable, "-m", "opal_slice.views.xschem_export", "-o",
                          str(folder), cell], cwd=REPO, env=dict(os.environ, HOME=str(home)),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"export failed ({run.returncode}):\n{run.stdout}\n{run.stderr}"
    netlist = folder / f"{cell}.spice"
    xschem_export.check_first_card(netlist, cell, CELLS[cell].port_order)
    cards = [l.strip() for l in open(netlist) if l.strip() and not l.strip().startswith("*")]
    assert cards[-1].lower() == ".ends", f"{netlist} does not end with .ends"
    devices = Counter()
    for card in cards[1:-1]:
        words = card.split()
        assert words[0].startswith("X") and len(words) >= 6, f"unexpected card: {card}"
        assert dict(w.split("=", 1) for w in words[6:]) == params_of(words), card
        devices[(words[5], *words[1:5])] += 1
    return devices


def run_deck(deck, cell, folder, meas):
    """The deck beside the cell's extracted netlist, with the kit's models by absolute path and
    a .spiceinit that loads the kit's OSDI files; ({name: value} of the lines meas matches, log)."""
    netlist = REPO / "build" / "extracted" / f"{cell}.spice"
    assert shutil.which("ngspice"), "ngspice not found on PATH"
    assert netlist.is_file(), f"{netlist} missing: `make extracted` writes it (signoff extract)"
    xschem_export.check_first_card(netlist, cell, CELLS[cell].port_order)
    text = deck.read_text()
    assert "$PDK_ROOT/" in text, f"{deck} does not read the kit's models from $PDK_ROOT"
    (folder / deck.name).write_text(text.replace("$PDK_ROOT", tech.pdk_root()))
    shutil.copy(netlist, folder)
    (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in setup.osdi_files()))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         env=dict(os.environ, OMP_NUM_THREADS="1"),
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, f"ngspice exited {run.returncode}:\n{log}"
    values = {}
    for line in log.splitlines():
        m = meas.match(line.strip())
        if m:
            assert m.group(1) not in values, f"{m.group(1)} printed twice:\n{log}"
            values[m.group(1)] = float(m.group(2))
    return values, log
