import math

import pytest

from conftest import ROOT
from ovel import library, ngspice, schematic, sizing, study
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
    # 7.56 um high: 4.9 um of frame, 2.74 um2 at 2 um2 per um, one island of 2.42 um
    assert study.area_estimate(STAGE, 2.0) == pytest.approx(7.56 * (4.9 + 1.37 + 2.42))


def test_plates_count_only_past_the_devices(tmp_path):
    stage = edited(tmp_path, STAGE, "cap_cmim w=2u l=3u", "cap_cmim w=20u l=30u")
    assert study.area_estimate(stage, 2.0) == pytest.approx(600.0)


def test_drawn_band_by_hand(tmp_path):
    # ovel_lsup_1 as adopted from the loop, W x (L + 0.38) per device: the inverter, two pull-downs, two precharge
    # PMOS, two NMOS cascodes, two floors, two clamps, two latch PMOS, the output PMOS and its cascode, the output
    # cascode and NMOS; 58 sites wide
    thin, thick_n, thick_p = 0.51, 0.98, 0.88
    transistors = (0.74 * thin + 2.48 * thin + 2 * 4.92 * thin + 2 * 0.5 * thin + 2 * 11.75 * thick_n
                   + 2 * 3.8 * thick_p + 2 * 0.3 * thick_n + 2 * 0.5 * thick_p + 3.76 * thick_p + 5.76 * thick_p
                   + 7.72 * thick_n + 3.68 * thin)
    assert study.drawn_band() == pytest.approx(transistors / (27.84 - 4.9))
    drawn = tmp_path / "ovel_lsup_1.spice"
    drawn.write_text(schematic.fill(library.template_path("ovel_lsup_1"),
                                    sizing.load(library.drawn_sizing("ovel_lsup_1"))))
    assert study.area_estimate(drawn, study.drawn_band()) == pytest.approx(27.84 * 7.56)


@pytest.mark.parametrize("old, new, said", [("w=1u l=0.6u", "w=wide l=0.6u", "no size"),
                                            ("w=1u l=0.6u", "l=0.6u", "needs w and l"),
                                            ("sg13_hv_nmos w=1u", "ovel_inverter w=1u", "no kit transistor")])
def test_a_garbled_size_fails(tmp_path, old, new, said):
    with pytest.raises(StudyError, match=said):
        study.pitch_area(edited(tmp_path, STAGE, old, new).read_text(), STAGE)


# VERDICT

def row(static=50.0, margin=10.0, switches=True, stress_switches=True):
    currents = {("VDD", "low"): 1.0, ("VDD", "high"): 1.0, ("VDDH", "low"): 1.0, ("VDDH", "high"): static}
    return Figures("tt", switches, currents, stress_switches, margin, "x", margin, "x")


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


def test_the_points_are_the_studys_seven():
    found = study.points()
    assert [(corner.name, corner.process, corner.vdd, corner.vddh, corner.temp) for corner in found] == [
        ("tt", "tt", 1.2, 3.3, 25), ("ss", "ss", 1.08, 3.0, 125), ("contention", "ss", 1.08, 3.3, 125),
        ("sf_cold", "sf", 1.08, 3.3, -40), ("sf_hot", "sf", 1.08, 3.3, 125), ("ff", "ff", 1.32, 3.3, -40),
        ("ff_hot", "ff", 1.32, 3.3, 125)]


# STAGES AT TT

@pytest.fixture(scope="module")
def wired(tmp_path_factory):
    totals = study.node_capacitance()
    folder = tmp_path_factory.mktemp("stages")
    sources = {stage.name: stage.write(folder / f"{stage.name}_source.spice") if isinstance(stage, study.Present)
               else stage.path for stage in study.STAGES}
    return {name: study.with_wiring(path, totals, folder / f"{name}.spice") for name, path in sources.items()}


@pytest.fixture(scope="module")
def at_tt(wired, tmp_path_factory):
    """Each stage's figures at tt, measured once for the tests below."""
    found = {}

    def figures(stage):
        if stage not in found:
            found[stage] = study.measure(wired[stage], study.points()[0], tmp_path_factory.mktemp(stage))
        return found[stage]
    return figures


@pytest.mark.parametrize("stage", [stage.name for stage in study.STAGES])
def test_each_stage_gives_every_figure_at_tt(at_tt, stage):
    found = at_tt(stage)
    assert len(found.static_na) == 4 and all(math.isfinite(value) for value in found.static_na.values())
    assert math.isfinite(found.margin_mv) and found.worst
    assert found.thick_margin_mv >= found.margin_mv and found.worst_thick


@pytest.mark.parametrize("stage", [stage.name for stage in study.STAGES if stage.name != "stacked_latch"])
def test_each_stage_but_the_plain_stacked_latch_switches_and_is_timed_at_tt(wired, at_tt, tmp_path, stage):
    found = at_tt(stage)
    assert found.switches and found.stress_switches
    timing = study.edges(wired[stage], study.points()[0], tmp_path)
    assert set(timing) == {"rise", "fall"}
    for delay, energy in timing.values():
        assert delay > 0 and set(energy) == {"VDD", "VDDH"}


def test_the_plain_stacked_latch_has_no_rise_to_time_at_tt(wired, at_tt, tmp_path):
    # The study's finding for this stage: X has not settled when the characterisation bench ends.
    assert not at_tt("stacked_latch").stress_switches
    with pytest.raises(SimulationError, match="A_X_rise: X ends at .* not settled"):
        study.edges(wired["stacked_latch"], study.points()[0], tmp_path)


# HAND CALCULATION AT A DC POINT

def threshold(model, width, length, source_bulk, folder):
    """|VGS| at which the device carries 100 nA x W/L with 0.1 V across it, its bulk source_bulk beyond its source."""
    corner = study.points()[0]
    sign = 1 if model.endswith("nmos") else -1
    source = 0.0 if sign > 0 else corner.vddh
    deck = "\n".join([
        f"* threshold of {model}", ngspice.header(corner).rstrip(),
        f"vs s 0 {source}", f"vb b 0 {source - sign * source_bulk}", f"vd d 0 {source + sign * 0.1}", f"vg g 0 {source}",
        f"x1 d g s b {model} w={width}u l={length}u ng=1",
        f".dc vg {source} {source + sign * 2.5} {sign * 0.005}",
        ".control", "run", "let drain = abs(i(vd))", f"meas dc gate find v(g) when drain={100e-9 * width / length}",
        ".endc", ".end", ""])
    return abs(ngspice.values(ngspice.run(deck, folder, "threshold"))["gate"][0] - source)


def hand_misses(values, corner, floor_threshold, cascode_threshold):
    """Each terminal pair of kicked_latch, settled with A low, that lies off its hand value.

    Side 1 is released: its M node sits at VDD (precharged), its D and P nodes at VDDH. Side 2 and the output pull-down
    conduct, so M2, D2, XN and X sit at 0 V. XP is held by the output cascode just above its gate, between VDD and
    VDD plus its threshold, and P2 lies between the floor's and the clamp's cut-off about VDD.
    """
    vdd, vddh = corner.vdd, corner.vddh
    exact = {("xcasn1", "g-d"): vddh - vdd, ("xcasn1", "g-s"): 0.0, ("xcasn2", "g-s"): vdd, ("xcasn2", "g-d"): vdd,
             ("xfloor1", "g-s"): vddh - vdd, ("xclamp1", "g-s"): vddh - vdd, ("xcasp", "g-d"): vdd,
             ("xcaso", "g-s"): vdd, ("xlatch2", "g-s"): 0.0, ("xoutp", "g-s"): 0.0}
    bounded = {("xcasp", "g-s"): (0.0, cascode_threshold),
               ("xoutp", "g-d"): (vddh - vdd - cascode_threshold, vddh - vdd),
               ("xlatch1", "g-s"): (vddh - vdd - floor_threshold, vddh - vdd + floor_threshold)}
    misses = [f"{device} {pair}: {values[(device, pair)]:.3f} V, by hand {volts:.3f} V"
              for (device, pair), volts in exact.items() if abs(values[(device, pair)] - volts) > 0.01]
    misses += [f"{device} {pair}: {values[(device, pair)]:.3f} V, by hand {low:.3f} to {high:.3f} V"
               for (device, pair), (low, high) in bounded.items() if not low <= values[(device, pair)] <= high]
    return misses


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("threshold")
    corner = study.points()[0]
    # The output cascode's source sits near VDD, so its bulk (VDDH) is VDDH - VDD beyond it; the floor's likewise.
    return (threshold("sg13_hv_pmos", 4.0, 0.5, corner.vddh - corner.vdd, folder / "floor"),
            threshold("sg13_hv_pmos", 6.0, 0.5, corner.vddh - corner.vdd, folder / "cascode"))


def test_kicked_latch_at_dc_against_the_hand_calculation(wired, thresholds, tmp_path):
    values = study.dc_point(wired["kicked_latch"], study.points()[0], tmp_path)
    assert hand_misses(values, study.points()[0], *thresholds) == []


@pytest.mark.parametrize("old, new", [("xcasn1 D1 VDD M1", "xcasn1 D1 VDDH M1"),
                                      ("xcasp X VDD XP", "xcasp X VSS XP"),
                                      ("xcasn1 D1 VDD M1", "xcasn1 VDD D1 M1"),
                                      ("xcasp X VDD XP", "xcasp XP VDD X")])
def test_the_hand_calculation_catches_a_wrong_rail_or_a_swapped_terminal(wired, thresholds, tmp_path, old, new):
    stage = edited(tmp_path, wired["kicked_latch"], old, new)
    values = study.dc_point(stage, study.points()[0], tmp_path / "run")
    assert hand_misses(values, study.points()[0], *thresholds)


# HISTORY AND VDD OFF

HISTORY_BOUND_PCT = 5.0      # the arcs check's agreement between Liberty and a fresh ngspice run


@pytest.mark.parametrize("stage", [stage.name for stage in study.STAGES if stage.name != "stacked_latch"])
def test_each_stage_gives_its_history_and_vdd_off_figures_at_tt(wired, tmp_path, stage):
    delays, spread = study.history(wired[stage], study.points()[0], tmp_path / "history")
    assert set(delays) == set(study.HISTORIES) and all(delay > 0 for delay in delays.values())
    assert spread == pytest.approx(100 * (max(delays.values()) - min(delays.values())) / min(delays.values()))
    assert math.isfinite(study.vdd_off(wired[stage], study.points()[0], tmp_path / "off").margin_mv)


def test_a_fall_that_never_comes_fails_the_history_bench(tmp_path):
    stuck = tmp_path / "stuck.spice"
    stuck.write_text(".subckt ovel_lsup_1 A X VDD VDDH VSS\nxhold X VDD VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1\n"
                     ".ends\n")
    with pytest.raises(SimulationError):
        study.history(stuck, study.points()[0], tmp_path / "history")


@pytest.mark.xfail(strict=True, reason="listed miss (review S4, signoff/pending study:history:kicked_latch): the P node "
                                       "of the pulled side floats between the clamp's and the floor's cut-off, so the "
                                       "fall depends on how long A was high")
def test_kicked_latch_falls_alike_whatever_came_before(wired, tmp_path):
    _, spread = study.history(wired["kicked_latch"], study.points()[0], tmp_path)
    assert spread <= HISTORY_BOUND_PCT


@pytest.mark.parametrize("values, spread", [((100.0, 150.0, 120.0), 50.0), ((150.0, 100.0, 120.0), 50.0),
                                            ((120.0, 100.0, 150.0), 50.0)])
def test_history_spread_by_hand_in_any_order(monkeypatch, values, spread):
    monkeypatch.setattr(study.loop, "run_bench", lambda *args: {name: [value] for name, value in zip(study.HISTORIES, values)})
    assert study.history(STAGE, study.points()[0], "unused")[1] == pytest.approx(spread)


@pytest.mark.parametrize("printed, said", [({"fall_dc_ps": [100.0], "fall_repeat_ps": [150.0]}, "no fall_after_low_ps"),
                                           ({"fall_dc_ps": [0.0], "fall_repeat_ps": [1.0], "fall_after_low_ps": [1.0]},
                                            "not positive")])
def test_a_missing_or_empty_history_figure_fails(monkeypatch, printed, said):
    monkeypatch.setattr(study.loop, "run_bench", lambda *args: printed)
    with pytest.raises(SimulationError, match=said):
        study.history(STAGE, study.points()[0], "unused")


# HAND CALCULATION ON THE DRAWN CELL

EXTRACTED = ROOT / "build" / "extracted" / "ovel_lsup_1.spice"
DRAWN_DC = """* extracted ovel_lsup_1 settled with A low
{header}
.include {netlist}
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 0
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
.control
op
{prints}
.endc
.end
"""
DRAWN_NODES = ("m1", "d1", "p1", "m2", "d2", "p2", "xn", "xp", "x")


def drawn_nodes(netlist, folder):
    corner = study.points()[0]
    ports = {"x"}
    prints = "\n".join(f"let node_{node} = v({node if node in ports else 'xdut.' + node})\nprint node_{node}"
                       for node in DRAWN_NODES)
    deck = DRAWN_DC.format(header=ngspice.header(corner), netlist=netlist, vdd=corner.vdd, vddh=corner.vddh,
                           prints=prints)
    printed = ngspice.values(ngspice.run(deck, folder, "drawn_dc"))
    return {node: printed[f"node_{node}"][0] for node in DRAWN_NODES}


def drawn_misses(volts, corner, floor_threshold, cascode_threshold):
    """Each node of the extracted cell, settled with A low, that lies off its hand value (hand_misses, node by node)."""
    vdd, vddh = corner.vdd, corner.vddh
    exact = {"m1": vdd, "d1": vddh, "p1": vddh, "m2": 0.0, "d2": 0.0, "xn": 0.0, "x": 0.0}
    bounded = {"xp": (vdd, vdd + cascode_threshold), "p2": (vdd - floor_threshold, vdd + floor_threshold)}
    misses = [f"{node}: {volts[node]:.3f} V, by hand {value:.3f} V"
              for node, value in exact.items() if abs(volts[node] - value) > 0.01]
    misses += [f"{node}: {volts[node]:.3f} V, by hand {low:.3f} to {high:.3f} V"
               for node, (low, high) in bounded.items() if not low <= volts[node] <= high]
    return misses


def planted(tmp_path, role, terminal, net):
    """The extracted netlist with one terminal of every finger of a device moved to another net."""
    lines, moved = [], 0
    for line in EXTRACTED.read_text().splitlines():
        words = line.split()
        if line[:1] in "Xx" and len(words) > 5 and role(words):
            words[terminal] = net
            line = " ".join(words)
            moved += 1
        lines.append(line)
    assert moved, "no finger of the device was found"
    path = tmp_path / EXTRACTED.name
    path.write_text("\n".join(lines) + "\n")
    return path


def first_cascode(words):
    return words[5] == "sg13_hv_nmos" and {words[1].split("__")[0].lower(), words[3].split("__")[0].lower()} == {"d1", "m1"}


def output_cascode(words):
    return words[5] == "sg13_hv_pmos" and {words[1].split("__")[0].lower(), words[3].split("__")[0].lower()} == {"x", "xp"}


def test_drawn_cell_at_dc_against_the_hand_calculation(thresholds, tmp_path):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; make extract writes it"
    assert drawn_misses(drawn_nodes(EXTRACTED, tmp_path), study.points()[0], *thresholds) == []


@pytest.mark.parametrize("role, terminal, net", [(first_cascode, 2, "VDDH"), (output_cascode, 2, "VSS")],
                         ids=["first cascode gate on VDDH", "output cascode gate on VSS"])
def test_the_drawn_hand_calculation_catches_a_wrong_rail(thresholds, tmp_path, role, terminal, net):
    netlist = planted(tmp_path, role, terminal, net)
    assert drawn_misses(drawn_nodes(netlist, tmp_path / "run"), study.points()[0], *thresholds)
