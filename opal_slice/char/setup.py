"""Corners, models and index grids of the characteriser, read from the lock and the kit."""
import os
import re
import tomllib
from dataclasses import dataclass

from opal_slice import libread, tech

REPO = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(REPO, "signoff", "opal.limits.toml")
# The kit's delay template: our tables sit on its points, so that they compare point for point.
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"


class SetupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str     # tt, ss
    vdd: float
    temp: float

    @property
    def section(self):
        """The section of cornerMOSlv.lib for this process."""
        return f"mos_{self.process}"


def corners(path=LIMITS):
    if not os.path.isfile(path):
        raise SetupError(f"limits file missing: {path}")
    with open(path, "rb") as f:
        try:
            data = tomllib.load(f)
        except tomllib.TOMLDecodeError as exc:
            raise SetupError(f"{path}: not readable ({exc})") from exc
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"])))
        except KeyError as exc:
            raise SetupError(f"{path}: corner {entry.get('name', '?')} has no {exc}") from exc
    if not found:
        raise SetupError(f"{path}: no [[corner]]")
    return found


def model_library(kit=tech.KIT):
    path = os.path.join(tech.kit_dir(kit), "libs.tech", "ngspice", "models", "cornerMOSlv.lib")
    if not os.path.isfile(path):
        raise SetupError(f"model file missing: {path}")
    return path


def osdi_files(kit=tech.KIT):
    """The compiled models that the kit's .spiceinit loads, as absolute paths."""
    init = os.path.join(tech.kit_dir(kit), "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise SetupError(f"the kit's ngspice set-up is missing: {init}")
    files = []
    for line in open(init):
        m = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
        if m:
            path = (m.group(1).replace("$PDK_ROOT", tech.pdk_root()).replace("$PDK", kit))
            if not os.path.isfile(path):
                raise SetupError(f"compiled model missing: {path} (named in {init})")
            files.append(path)
    if not files:
        raise SetupError(f"{init} loads no compiled model")
    return files


def kit_liberty(corner, kit=tech.KIT):
    path = os.path.join(tech.kit_dir(kit), "libs.ref", "sg13g2_stdcell", "lib",
                        f"sg13g2_stdcell_{corner}.lib")
    if not os.path.isfile(path):
        raise SetupError(f"the kit has no Liberty file of corner {corner}: {path}")
    return path


def grid(corner):
    """(slews in ns, loads in pF) of the kit's delay template at this corner."""
    lib = libread.load(kit_liberty(corner), cells=[])
    template = lib.templates.get(KIT_TEMPLATE)
    if not template or "index_1" not in template or "index_2" not in template:
        raise SetupError(f"{lib.path}: no lu_table_template {KIT_TEMPLATE} with two indices")
    return template["index_1"], template["index_2"]


def thresholds(corner):
    """The kit library's measurement thresholds, in percent of the swing."""
    lib = libread.load(kit_liberty(corner), cells=[])
    keys = ("input_threshold_pct_rise", "output_threshold_pct_rise",
            "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_derate_from_library")
    missing = [k for k in keys if k not in lib.header]
    if missing:
        raise SetupError(f"{lib.path}: no {', '.join(missing)}")
    return {k: float(lib.header[k]) for k in keys}
