import math

import pytest

from conftest import ROOT
from ovel import study
from ovel.ngspice import SimulationError
from ovel.study import Figures, StudyError

CASES = ROOT / "tests" / "cases"
WIRING = CASES / "study_wiring.spice"
STAGE = CASES / "study_stage.spice"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# WIRING ESTIMATE

def test_node_capacitance_joins_the_pieces_of_a_net():
    totals = study.node_capacitance(WIRING)
    expected = {"n1": 1.5, "x": 2.5, "ab": 1.0, "vss": 3.0, "vdd": 1.0}
    assert totals.keys() == expected.keys()
    for net, value in expected.items():
        assert totals[net] == pytest.approx(value)


@pytest.mark.parametrize("old, new, said", [("Cw2 X VSS__label2xt0 2f", "Cw2 X VSS__label2xt0 lots", "not a capacitor"),
                                            ("Cw3 ab VDD 1e-15", "Cw3 ab VDD", "not a capacitor"),
                                            ("Cw0 n1 VSS 1f", "Cw0 n1 VSS -1f", "not a capacitor")])
def test_garbled_wiring_fails(tmp_path, old, new, said):
    with pytest.raises(StudyError, match=said):
        study.node_capacitance(edited(tmp_path, WIRING, old, new))


def test_missing_or_empty_wiring_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.node_capacitance(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt ovel_lsup_1 A X VDD VDDH VSS\n.ends\n")
    with pytest.raises(StudyError, match="no wiring"):
        study.node_capacitance(empty)


def test_drawn_nodes_keep_their_wiring_and_new_nodes_take_the_mean():
    nodes = study.stage_nodes(STAGE.read_text(), STAGE)
    assert nodes == ["n1", "p1", "new"]
    estimate = study.wiring_estimate(nodes, study.node_capacitance(WIRING))
    assert estimate == pytest.approx({"x": 2.5, "n1": 1.5, "p1": 1.25, "new": 1.25})


def test_wiring_goes_in_before_ends(tmp_path):
    text = study.with_wiring(STAGE, study.node_capacitance(WIRING), tmp_path / "stage.spice").read_text()
    body = text.split(".ends")[0]
    assert "cw_x x VSS 2.5f" in body and "cw_new new VSS 1.25f" in body
    assert text.count(".ends") == 1


@pytest.mark.parametrize("old, new, said", [(".subckt ovel_lsup_1 A X VDD VDDH VSS", ".subckt ovel_lsup_1 A X VDD VSS",
                                             "ports"),
                                            (".subckt ovel_lsup_1", ".subckt ovel_other", "no .subckt")])
def test_a_stage_without_the_cells_pins_fails(tmp_path, old, new, said):
    with pytest.raises(StudyError, match=said):
        study.with_wiring(edited(tmp_path, STAGE, old, new), study.node_capacitance(WIRING), tmp_path / "out.spice")


# AREA

def test_area_by_hand():
    assert study.pitch_area(STAGE.read_text(), STAGE) == (pytest.approx(2.74), pytest.approx(6.0), 1)
    assert study.area_estimate(STAGE, 2.0) == pytest.approx(2 * 2.74 + 6 + study.WELL_ISLAND)


def test_drawn_ratio_by_hand():
    # ovel_lsup_1's start: 0.74 x 0.51 + 1.12 x 0.51 + 2 x 3.6 x 0.98 + 2 x 0.3 x 0.88 + 1.0 x 0.98 + 2.0 x 0.88
    transistors = 0.74 * 0.51 + 1.12 * 0.51 + 2 * 3.6 * 0.98 + 2 * 0.3 * 0.88 + 1.0 * 0.98 + 2.0 * 0.88
    assert study.drawn_ratio() == pytest.approx(9.6 * 7.56 / transistors)


@pytest.mark.parametrize("old, new, said", [("w=1u l=0.6u", "w=wide l=0.6u", "no size"),
                                            ("w=1u l=0.6u", "l=0.6u", "needs w and l"),
                                            ("sg13_hv_nmos w=1u", "ovel_inverter w=1u", "no kit transistor")])
def test_a_garbled_size_fails(tmp_path, old, new, said):
    with pytest.raises(StudyError, match=said):
        study.pitch_area(edited(tmp_path, STAGE, old, new).read_text(), STAGE)


# VERDICT

def row(static=50.0, margin=10.0, switches=True, stress_switches=True):
    currents = {("VDD", "low"): 1.0, ("VDD", "high"): 1.0, ("VDDH", "low"): 1.0, ("VDDH", "high"): static}
    return Figures("tt", switches, currents, stress_switches, margin, "x")


def test_a_point_passes_up_to_each_bound():
    assert study.passes(row(static=100.0, margin=0.0))
    assert not study.passes(row(static=100.01))
    assert not study.passes(row(margin=-0.01))
    assert not study.passes(row(switches=False))
    assert not study.passes(row(stress_switches=False))
    assert not study.passes("tt: the bench printed no switches")


@pytest.mark.parametrize("high", [(500.0, 1.0), (1.0, 500.0)])
def test_the_worse_static_state_decides_in_either_order(high):
    found = row()
    found.static_na[("VDD", "low")], found.static_na[("VDD", "high")] = high
    assert not study.passes(found)


def test_a_missing_or_non_finite_figure_fails():
    with pytest.raises(SimulationError, match="no switches"):
        study.figure({"static": [1.0]}, "switches", "stage")
    with pytest.raises(SimulationError, match="no switches"):
        study.figure({"switches": [math.nan]}, "switches", "stage")


def test_the_points_are_the_studys_six():
    found = study.points()
    assert [(corner.name, corner.process, corner.vdd, corner.vddh, corner.temp) for corner in found] == [
        ("tt", "tt", 1.2, 3.3, 25), ("ss", "ss", 1.08, 3.0, 125), ("contention", "ss", 1.08, 3.3, 125),
        ("sf_cold", "sf", 1.08, 3.3, -40), ("sf_hot", "sf", 1.08, 3.3, 125), ("ff", "ff", 1.32, 3.3, -40)]
