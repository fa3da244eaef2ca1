from pathlib import Path

from ovel import lsup

ROOT = Path(__file__).resolve().parent.parent

CELLS = {
    "ovel_lsup_1": {
        "generator": lsup,
        "ports": {"A": ("INPUT", "SIGNAL"), "X": ("OUTPUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
                  "VDDH": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")},
    },
}


def folder(cell):
    return ROOT / "cells" / cell


def sizing_path(cell):
    return folder(cell) / "sizing.yaml"


def template_path(cell):
    return folder(cell) / f"{cell}.spice"
