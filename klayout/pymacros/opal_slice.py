# $description: opal-slice PCell library OpalSlice (mos_stack, tgate, strap, tap_strip)
# $autorun
# $autorun-early
# Registers the OpalSlice library when KLayout starts with this folder's parent on KLAYOUT_PATH
# (README, 'PCells in the KLayout editor'). The repository root is two folders up.
import os
import sys

_root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if _root not in sys.path:
    sys.path.insert(0, _root)

from opal_slice.pcells import register  # noqa: E402

register()
