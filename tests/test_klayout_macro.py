"""The OpalSlice library loads in the KLayout application beside the kit's SG13_dev."""
import os
import shutil
import subprocess

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = """
import pya
lib = pya.Library.library_by_name("OpalSlice")
print("OpalSlice:", "" if lib is None else " ".join(sorted(lib.layout().pcell_names())))
print("SG13_dev:", pya.Library.library_by_name("SG13_dev") is not None)
"""


def test_library_loads_beside_sg13_dev(tmp_path):
    """Through the macro klayout/pymacros/opal_slice.py, as the README's "PCells in the KLayout
    editor" starts it."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    script = tmp_path / "check.py"
    script.write_text(SCRIPT)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    env = dict(os.environ, KLAYOUT_PATH=f"{kit}:{os.path.join(REPO, 'klayout')}",
               HOME=str(tmp_path))
    out = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                         env=env, timeout=120)
    assert out.returncode == 0, out.stderr
    assert "OpalSlice: mos_stack strap tap_strip tgate" in out.stdout, out.stdout + out.stderr
    assert "SG13_dev: True" in out.stdout, out.stdout + out.stderr
