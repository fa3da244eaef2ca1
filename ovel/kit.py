import json
import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist")
    return path


def tech_path(*parts):
    path = kit_root().joinpath("libs.tech", *parts)
    if not path.exists():
        raise KitError(f"{path} does not exist")
    return path


@lru_cache(maxsize=None)
def rules_um():
    """The kit's DRC values as its deck states them, in um and um2, keyed as in the deck (NW_b1, Gat_a3 ...)."""
    table = json.loads(tech_path("klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json").read_text())
    return {name: value for name, value in table["drc_rules"].items() if isinstance(value, (int, float))}


@lru_cache(maxsize=None)
def rules():
    """The kit's distance rules in nm."""
    return {name: round(value * 1000) for name, value in rules_um().items() if not name.endswith("_nr")}


def up(value, step=5):
    """value rounded up to a whole number of steps (the 5 nm grid by default)."""
    return -(-value // step) * step


def area_rule(name):
    """An area rule in nm2."""
    if name not in rules_um():
        raise KitError(f"the kit's DRC table has no rule {name}")
    return round(rules_um()[name] * 1e6)


def rule(name):
    table = rules()
    if name not in table:
        raise KitError(f"the kit's DRC table has no rule {name}")
    return table[name]


@lru_cache(maxsize=None)
def layers():
    """{'Metal1.drawing': (8, 0), ...} from the kit's KLayout layer properties."""
    text = tech_path("klayout", "tech", "sg13g2.lyp").read_text()
    found = {}
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", text):
        found.setdefault(name, (int(layer), int(datatype)))
    return found


def layer(name):
    table = layers()
    if name not in table:
        raise KitError(f"the kit's layer properties have no layer {name}")
    return table[name]
