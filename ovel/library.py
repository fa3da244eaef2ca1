import tomllib
from pathlib import Path

from ovel import lsup

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ovel.toml"

CELLS = {
    "ovel_lsup_1": {
        "generator": lsup,
        "about": ("Thin-oxide pull-downs on A and its inverse pull the latch's D nodes down through thick-oxide NMOS "
                  "cascodes, whose gates sit on VDD. Thick-oxide PMOS floors, also gated by VDD, keep the latch's P "
                  "nodes above VDD, and a MIM capacitor from each D node kicks its P node down, so the PMOS latch on "
                  "VDDH flips without any thick-oxide gate seeing the full swing. A thick-oxide PMOS in an NWell tied "
                  "to each P node, gated by its D node, then holds the pulled P node on VDD. The output stacks a PMOS "
                  "on P1 over a cascode and a thin NMOS under one. Their middle nodes rest on VDD while their halves "
                  "are off, XN through a thin PMOS gated by AB and XP through a thick-oxide PMOS gated by X in an "
                  "NWell tied to XP, so every node rests."),
        "ports": {"A": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                  "VDDH": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
        "inputs": {"A": "VDD"},                  # related power pin of each input
        "outputs": {"X": ("VDDH", "A")},         # related power pin and function
        "ground": "VSS",
        "arcs": [("A", "X", "positive_unate")],
        "sides": {},                             # other inputs held while an arc is measured
        "input_range": (1.08, 1.32),
        "output_range": (3.0, 3.3),
    },
}


def read_config(path, error):
    """A TOML file (a signoff configuration or a limits table) as a table; a missing or unreadable file raises error."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not readable as TOML ({problem})") from None


def domain(cell, pin):
    """The supply of a signal pin's domain (VDD or VDDH), or None for a supply pin."""
    entry = CELLS[cell]
    return entry["inputs"].get(pin) or entry["outputs"].get(pin, (None,))[0]


def thick_pins(cell):
    """The signal pins of a cell that sit in the 3.3 V domain."""
    entry = CELLS[cell]
    return [pin for pin in [*entry["inputs"], *entry["outputs"]] if domain(cell, pin) == "VDDH"]


def folder(cell):
    return ROOT / "cells" / cell


def sizing_path(cell):
    """The hand-sized start, the loop's reference."""
    return folder(cell) / "sizing.yaml"


def drawn_sizing(cell):
    """The sizing the library draws: the adopted loop result where one is committed, else the start."""
    chosen = folder(cell) / "chosen.yaml"
    return chosen if chosen.exists() else sizing_path(cell)


def template_path(cell):
    return folder(cell) / f"{cell}.spice"
