import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, kit_run
from ovel import extract, kit, ngspice

CELL = "ovel_lsup_1"
PATCH = ROOT / "tests" / "faults" / "swapped_inputs.patch"


def copy_of_project(folder):
    for part in ("ovel", "cells", "signoff"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def build(project):
    subprocess.run([sys.executable, "-m", "ovel", "build", CELL, "--out", str(project / "build")], cwd=project,
                   check=True, capture_output=True, text=True)
    return project / "build" / "gds" / f"{CELL}.gds", project / "build" / "cells" / f"{CELL}.cdl"


# NETLISTS

def transistors(path):
    found = []
    for line in extract.joined(path.read_text()):
        words = line.split()
        if words and words[0][0] in "xXmM" and len(words) > 5 and words[5].lower() in extract.MOSFETS:
            drain, gate, source, bulk, model = words[1:6]
            found.append({"d": drain, "g": gate, "s": source, "b": bulk, "model": model.lower()})
    return found


def capacitors(path):
    """(node, node, fF) of each capacitor; fF is None where the MIM stays a cap_cmim device."""
    found = []
    for line in extract.joined(path.read_text()):
        words = line.split()
        if not words or words[0][0] not in "xXcC" or len(words) < 4:
            continue
        if "cap_cmim" in (word.lower() for word in words):
            found.append((words[1], words[2], None))
        elif words[0][0] in "cC" and (value := ngspice.number(words[3])) is not None:
            found.append((words[1], words[2], value * 1e15))
    return found


def schematic_counts(cdl):
    """The fingers of each MOSFET by instance name, and the number of MIMs, in the schematic."""
    fingers, mims = {}, 0
    for line in extract.joined(cdl.read_text()):
        words = line.split()
        if words and words[0][0] in "mM":
            found = re.search(r"\bng=(\d+)", line)
            fingers[words[0].lower()] = int(found[1]) if found else 1
        elif words and words[0][0] in "cC" and "cap_cmim" in line.lower():
            mims += 1
    return fingers, mims


# ROLES

def only(values, what, path):
    assert len(values) == 1, f"{what} is not one net in {path}: {sorted(values)}"
    return next(iter(values))


def roles(found, path):
    """The inner nets named by their place in the circuit, starting from X."""
    def ends(one):
        return {one["d"], one["s"]}

    def of(model, gate=None, touching=None):
        return [one for one in found if one["model"] == model and (gate is None or one["g"] == gate)
                and (touching is None or touching in ends(one))]

    xn = only({net for one in of("sg13_hv_nmos", "VDD", "X") for net in ends(one) - {"X"}}, "XN", path)
    ab = only({one["g"] for one in of("sg13_lv_nmos", touching=xn)}, "AB", path)
    xp = only({net for one in of("sg13_hv_pmos", "VDD", "X") for net in ends(one) - {"X"}}, "XP", path)
    p1 = only({one["g"] for one in of("sg13_hv_pmos", touching=xp) if "X" not in ends(one) | {one["g"]}}, "P1", path)
    p2 = only({one["g"] for one in of("sg13_hv_pmos", touching=p1) if ends(one) == {p1, "VDDH"}}, "P2", path)
    names = {"A": "A", ab: "AB", xn: "XN"}
    for side, p in (("1", p1), ("2", p2)):
        d = only({net for one in of("sg13_hv_pmos", "VDD", p) for net in ends(one) - {p}}, f"D{side}", path)
        m = only({net for one in of("sg13_hv_nmos", "VDD", d) for net in ends(one) - {d}}, f"M{side}", path)
        names.update({p: f"P{side}", d: f"D{side}", m: f"M{side}"})
    assert len(names) == 9, f"A, AB, XN and the P, D and M nets of both sides are not nine nets in {path}"
    return names


def pull_down_feeds(found, names):
    """(drain, gate) of each thin NMOS finger to VSS other than the inverter's and out_n's."""
    feeds = []
    for one in found:
        ends = {one["d"], one["s"]}
        if one["model"] != "sg13_lv_nmos" or "VSS" not in ends:
            continue
        (drain,) = ends - {"VSS"}
        if names.get(drain) not in ("AB", "XN"):
            feeds.append((names.get(drain, drain), names.get(one["g"], one["g"])))
    return sorted(feeds)


def kicks(path, names):
    """The sides whose P node has a whole MIM or its largest capacitor on its own D node."""
    net = {role: name for name, role in names.items()}
    found = capacitors(path)
    sides = []
    for side in ("1", "2"):
        p, d = net[f"P{side}"], net[f"D{side}"]
        on_p = [one for one in found if p in one[:2]]
        largest = max(on_p, key=lambda one: float("inf") if one[2] is None else one[2], default=None)
        if largest and set(largest[:2]) == {p, d}:
            sides.append(side)
    return sides


# TESTS

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    clean = copy_of_project(tmp_path_factory.mktemp("clean"))
    patched = copy_of_project(tmp_path_factory.mktemp("patched"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=patched, check=True,
                   capture_output=True)
    return {"clean": build(clean), "patched": build(patched)}


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


@pytest.mark.parametrize("which, gates", [("clean", ("A", "AB")), ("patched", ("AB", "A"))])
def test_extracted_pull_down_fingers_are_gated_as_drawn(cells, tmp_path, which, gates):
    gds, cdl = cells[which]
    netlist = extract.extract(gds, CELL, cdl, tmp_path)
    found = transistors(netlist.path)
    fingers, mims = schematic_counts(cdl)
    assert len(found) == sum(fingers.values()), netlist.path.read_text()
    names = roles(found, netlist.path)
    assert len(kicks(netlist.path, names)) == mims, netlist.path.read_text()

    expected = [("M1", gates[0])] * fingers["mpull1"] + [("M2", gates[1])] * fingers["mpull2"]
    assert pull_down_feeds(found, names) == sorted(expected)


def test_patched_layout_is_exactly_the_swapped_circuit(cells, tmp_path):
    gds, cdl = cells["patched"]
    text = cdl.read_text()
    swapped = re.sub(r"^(Mpull1 M1) A ", r"\1 AB ", text, flags=re.M)
    swapped = re.sub(r"^(Mpull2 M2) AB ", r"\1 A ", swapped, flags=re.M)
    assert swapped.count("Mpull1 M1 AB ") == 1 and swapped.count("Mpull2 M2 A ") == 1
    schematic = tmp_path / f"{CELL}_swapped.cdl"
    schematic.write_text(swapped)
    code, log = kit_run(kit.tech_path("klayout", "tech", "lvs", "run_lvs.py"),
                        [f"--layout={gds}", f"--netlist={schematic}", f"--topcell={CELL}",
                         f"--run_dir={tmp_path / 'lvs'}", "--run_mode=deep"], tmp_path)
    assert code == 0 and "Netlists match" in log, log[-2000:]
