from pathlib import Path

import yaml

FIELDS = ("w", "l", "fingers")


class SizingError(ValueError):
    pass


def load(path):
    """The sizing file as {device: {w: nm, l: nm, fingers: n}}, with its cell name and load."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except yaml.YAMLError as error:
        raise SizingError(f"{path}: not readable as YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path}: expected a mapping with cell, load_ff and devices")
    for key in ("cell", "load_ff", "devices"):
        if key not in data:
            raise SizingError(f"{path}: field '{key}' is missing")
    if not isinstance(data["devices"], dict) or not data["devices"]:
        raise SizingError(f"{path}: field 'devices' must map device names to sizes")
    if not isinstance(data["load_ff"], (int, float)) or data["load_ff"] <= 0:
        raise SizingError(f"{path}: field 'load_ff' must be a positive number")
    devices = {}
    for name, size in data["devices"].items():
        where = f"{path}: field 'devices.{name}"
        if not isinstance(size, dict):
            raise SizingError(f"{where}' must map w, l and fingers")
        unknown = sorted(set(size) - set(FIELDS))
        if unknown:
            raise SizingError(f"{where}.{unknown[0]}' is not a sizing field")
        for key in FIELDS:
            if key not in size:
                raise SizingError(f"{where}.{key}' is missing")
        fingers = size["fingers"]
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise SizingError(f"{where}.fingers' must be a whole number of at least 1")
        entry = {"fingers": fingers}
        for key in ("w", "l"):
            value = size[key]
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
                raise SizingError(f"{where}.{key}' must be a positive number of um")
            nm = value * 1000
            if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
                raise SizingError(f"{where}.{key}' = {value} um is off the 5 nm grid")
            entry[key] = round(nm)
        if entry["w"] % (5 * fingers):
            raise SizingError(f"{where}.w' = {size['w']} um does not split into {fingers} fingers on the 5 nm grid")
        devices[name] = entry
    return {"cell": data["cell"], "load_ff": data["load_ff"], "devices": devices, "path": path}


def expect(sizing, names):
    """Fail unless the sizing holds exactly these devices."""
    have = set(sizing["devices"])
    for name in names:
        if name not in have:
            raise SizingError(f"{sizing['path']}: field 'devices.{name}' is missing")
    for name in sorted(have - set(names)):
        raise SizingError(f"{sizing['path']}: field 'devices.{name}' is not a device of {sizing['cell']}")
