"""Units of a Liberty file's header, as factors to SI units."""
import re

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class UnitError(RuntimeError):
    pass


def _text(value):
    return str(getattr(value, "value", value)).strip().strip('"')


def _scale(path, key, text, base):
    """'1ns' with base 's' as 1e-9; anything else is an error that names the key."""
    m = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)" + base + r"\s*", text, re.I)
    if not m:
        raise UnitError(f"{path}: {key} {text!r} not understood")
    return float(m.group(1)) * PREFIX[m.group(2).lower()]


def scales(library):
    """{time, capacitance, voltage, leakage, energy} of a libread Library, each in s, F, V, W, J.

    Internal energy is in the capacitive load unit times the voltage unit squared, as Liberty
    defines it (the kit's files: 1 pF x 1 V^2 = 1 pJ).
    """
    header, path = library.header, library.path
    for key in ("time_unit", "capacitive_load_unit", "voltage_unit", "leakage_power_unit"):
        if header.get(key) is None:
            raise UnitError(f"{path}: no {key} in the library header")
    cap = header["capacitive_load_unit"]
    if not isinstance(cap, (list, tuple)) or len(cap) != 2:
        raise UnitError(f"{path}: capacitive_load_unit {cap!r} not understood")
    result = {
        "time": _scale(path, "time_unit", _text(header["time_unit"]), "s"),
        "capacitance": float(cap[0]) * _scale(path, "capacitive_load_unit",
                                              "1" + _text(cap[1]).lower(), "f"),
        "voltage": _scale(path, "voltage_unit", _text(header["voltage_unit"]), "V"),
        "leakage": _scale(path, "leakage_power_unit", _text(header["leakage_power_unit"]), "W"),
    }
    result["energy"] = result["capacitance"] * result["voltage"] ** 2
    return result
