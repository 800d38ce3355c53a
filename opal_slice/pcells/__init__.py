"""OpalSlice PCells: mos_stack, tgate, strap, tap_strip (architecture section 4)."""
from opal_slice.pcells.checks import PCellParamError  # noqa: F401
from opal_slice.pcells.library import (LIB_NAME, PCellBuildError, make_variant,  # noqa: F401
                                       register, verify_variant)
