from pathlib import Path

from ovel import lsup

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    "ovel_lsup_1": {
        "generator": lsup,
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


def folder(cell):
    return ROOT / "cells" / cell


def sizing_path(cell):
    return folder(cell) / "sizing.yaml"


def template_path(cell):
    return folder(cell) / f"{cell}.spice"
