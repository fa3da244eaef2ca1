import re
from pathlib import Path

from ovel.sizing import SizingError


def parameters(sizing):
    values = {}
    for name, size in sizing["devices"].items():
        values[f"{name}_w"] = f"{size['w'] / 1000:g}u"
        values[f"{name}_l"] = f"{size['l'] / 1000:g}u"
        values[f"{name}_fingers"] = str(size["fingers"])
    return values


def fill(template, sizing):
    """The hand-written schematic with its .param sizes replaced by the sizing's, written out as numbers."""
    text = Path(template).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"^\.param (.*)$", joined, re.M | re.I)
    if not found:
        raise SizingError(f"{template}: no .param line to fill")
    declared = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[1]))
    values = parameters(sizing)
    for name in declared:
        if name not in values:
            raise SizingError(f"{sizing['path']}: no value for the schematic's parameter {name}")
    for name in values:
        if name not in declared:
            raise SizingError(f"{template}: the schematic does not use {name} of {sizing['path']}")
    lines = []
    for line in joined.splitlines():
        if line.lower().startswith(".param"):
            lines.append(f"* sizes filled in from {sizing['path']}")
            continue
        if not line.startswith("*"):
            line = re.sub(r"=(\w+)", lambda match: "=" + values.get(match[1], match[1]), line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def cdl(text):
    """The filled schematic as the kit's KLayout LVS reads it: kit transistors as M elements, MIMs as C elements."""
    text = re.sub(r"^[xX](\S+)(?=(?:\s+\S+){4}\s+sg13_)", r"M\1", text, flags=re.M)
    return re.sub(r"^[xX](\S+)(?=(?:\s+\S+){2}\s+cap_cmim\b)", r"C\1", text, flags=re.M)
