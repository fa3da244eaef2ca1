import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, kit_run
from ovel import extract, kit

CELL = "ovel_lsup_1"
PATCH = ROOT / "tests" / "faults" / "swapped_inputs.patch"
SUPPLIES = {"VDD", "VDDH", "VSS"}


def copy_of_project(folder):
    for part in ("ovel", "cells", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def build(project):
    subprocess.run([sys.executable, "-m", "ovel", "build", CELL, "--out", str(project / "build")], cwd=project,
                   check=True, capture_output=True, text=True)
    return project / "build" / "gds" / f"{CELL}.gds", project / "build" / "cells" / f"{CELL}.cdl"


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            drain, gate, source, bulk, model = words[1:6]
            found.append({"d": drain, "g": gate, "s": source, "b": bulk, "model": model})
    return found


def pull_down_feeds(path):
    """(drain node, gate node) of each pull-down finger, the nodes named by their place in the circuit."""
    found = devices(path)
    inverter = [{one["d"], one["s"]} - SUPPLIES for one in found if one["model"].startswith("sg13_lv_")]
    (ab,) = set.intersection(*inverter)
    (n1,) = {one["g"] for one in found if "X" in (one["d"], one["s"])}
    (n2,) = {one["g"] for one in found if one["model"] == "sg13_hv_pmos" and n1 in (one["d"], one["s"])}
    names = {"A": "A", ab: "AB", n1: "N1", n2: "N2"}
    assert len(names) == 4, f"A, AB, N1 and N2 are not four nets in {path}"
    feeds = []
    for one in found:
        ends = {one["d"], one["s"]}
        if one["model"] == "sg13_hv_nmos" and "VSS" in ends and "X" not in ends:
            (drain,) = ends - {"VSS"}
            feeds.append((names.get(drain, drain), names.get(one["g"], one["g"])))
    return sorted(feeds)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    clean = copy_of_project(tmp_path_factory.mktemp("clean"))
    patched = copy_of_project(tmp_path_factory.mktemp("patched"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=patched, check=True,
                   capture_output=True)
    return {"clean": build(clean), "patched": build(patched)}


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


@pytest.mark.parametrize("which, expected", [
    ("clean", [("N1", "A"), ("N1", "A"), ("N2", "AB"), ("N2", "AB")]),
    ("patched", [("N1", "AB"), ("N1", "AB"), ("N2", "A"), ("N2", "A")]),
])
def test_extracted_pull_down_fingers_are_gated_as_drawn(cells, tmp_path, which, expected):
    gds, cdl = cells[which]
    netlist = extract.extract(gds, CELL, cdl, tmp_path)
    assert len(devices(netlist.path)) == 11, netlist.path.read_text()
    assert pull_down_feeds(netlist.path) == expected


def test_patched_layout_is_exactly_the_swapped_circuit(cells, tmp_path):
    gds, cdl = cells["patched"]
    text = cdl.read_text()
    swapped = re.sub(r"^(Mpull1 N1) A ", r"\1 AB ", text, flags=re.M)
    swapped = re.sub(r"^(Mpull2 N2) AB ", r"\1 A ", swapped, flags=re.M)
    assert swapped.count("Mpull1 N1 AB ") == 1 and swapped.count("Mpull2 N2 A ") == 1
    schematic = tmp_path / f"{CELL}_swapped.cdl"
    schematic.write_text(swapped)
    code, log = kit_run(kit.tech_path("klayout", "tech", "lvs", "run_lvs.py"),
                        [f"--layout={gds}", f"--netlist={schematic}", f"--topcell={CELL}",
                         f"--run_dir={tmp_path / 'lvs'}", "--run_mode=deep"], tmp_path)
    assert code == 0 and "Netlists match" in log, log[-2000:]
