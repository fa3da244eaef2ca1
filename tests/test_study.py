import math

import pytest

from conftest import ROOT
from ovel import loop, ngspice, study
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


def test_drawn_band_by_hand():
    # ovel_lsup_1 as drawn and extracted, W x (L + 0.38) per device: the inverter, two pull-downs, two precharge PMOS,
    # two NMOS cascodes, two floors, two rest switches, two latch PMOS, the output PMOS and its cascode, the output
    # cascode and NMOS, the XN precharge and the XP rest switch; 66 sites wide, of which the frame takes 4.9 um and
    # the three rest switches' NWell islands 2.42 um each
    thin, thick_n, thick_p = 0.51, 0.98, 0.88
    transistors = (0.74 * thin + 2.48 * thin + 2 * 4.92 * thin + 2 * 0.5 * thin + 2 * 11.75 * thick_n
                   + 2 * 3.8 * thick_p + 2 * 1.0 * thick_p + 2 * 0.5 * thick_p + 3.76 * thick_p + 5.76 * thick_p
                   + 7.72 * thick_n + 3.68 * thin + 0.5 * thin + 0.3 * (1.0 + 0.38))
    assert study.pitch_area(study.EXTRACTED.read_text(), study.EXTRACTED) == (pytest.approx(transistors),
                                                                              pytest.approx(2 * 5.5 * 5.5), 3)
    assert study.drawn_band() == pytest.approx(transistors / (31.68 - 4.9 - 3 * 2.42))
    assert study.area_estimate(study.EXTRACTED, study.drawn_band()) == pytest.approx(31.68 * 7.56)


def test_a_drawn_cell_without_its_netlist_or_outline_fails(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        study.drawn_band(extracted=tmp_path / "none.spice")
    lef = tmp_path / "ovel_lsup_1.lef"
    lef.write_text(study.LEF.read_text().replace("SIZE", "SIZES"))
    with pytest.raises(StudyError, match="no SIZE line"):
        study.drawn_band(lef=lef)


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


UNTIMED = {
    "cascoded_output": "the characteriser's rise arc at tt refuses the stage: 10 ns after the edge its VDDH current is "
                       "still 21.2 nA off its settled leakage, within 5 ns of the run's end, against a 20 nA bound",
    "boosted_latch": "the characteriser's rise arc at tt refuses the stage: its DC start with A high needs ngspice's "
                     "pseudo-transient fallback, whose leakage is not settled",
}


@pytest.mark.parametrize("stage", [pytest.param(stage.name, marks=pytest.mark.xfail(strict=True, reason=UNTIMED[stage.name]))
                                   if stage.name in UNTIMED else stage.name
                                   for stage in study.STAGES if stage.name != "stacked_latch"])
def test_each_stage_but_the_plain_stacked_latch_switches_and_is_timed_at_tt(wired, at_tt, tmp_path, stage):
    found = at_tt(stage)
    assert found.switches and found.stress_switches
    timing = study.edges(wired[stage], study.points()[0], tmp_path)
    assert set(timing) == {"rise", "fall"}
    for delay, energy in timing.values():
        assert delay > 0 and set(energy) == {"VDD", "VDDH"}


def test_the_plain_stacked_latch_has_no_rise_to_time_at_tt(wired, at_tt, tmp_path):
    # The study's finding for this stage: X does not settle. The characteriser's rise arc starts 10 ns after a fall,
    # where X is still short of 0 V.
    assert not at_tt("stacked_latch").stress_switches
    with pytest.raises(SimulationError, match="A_X_rise: the opposite edge leaves X at .* not settled to 0 V"):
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


def hand_misses(stage, values, corner, floor_threshold, cascode_threshold):
    """Each terminal pair of kicked_latch or rested_latch, settled with A low, that lies off its hand value.

    Side 1 is released: its M node sits at VDD (precharged), its D and P nodes at VDDH. Side 2 and the output pull-down
    conduct, so M2, D2, XN and X sit at 0 V. XP is held by the output cascode just above its gate, between VDD and
    VDD plus its threshold. In kicked_latch P2 lies between the floor's and the clamp's cut-off about VDD, and in
    rested_latch the rest switch, on with D2 at 0 V, holds it on VDD while the released side's switch sees no voltage
    from gate to source.
    """
    vdd, vddh = corner.vdd, corner.vddh
    exact = {("xcasn1", "g-d"): vddh - vdd, ("xcasn1", "g-s"): 0.0, ("xcasn2", "g-s"): vdd, ("xcasn2", "g-d"): vdd,
             ("xfloor1", "g-s"): vddh - vdd, ("xcasp", "g-d"): vdd, ("xcaso", "g-s"): vdd, ("xlatch2", "g-s"): 0.0,
             ("xoutp", "g-s"): 0.0}
    bounded = {("xcasp", "g-s"): (0.0, cascode_threshold),
               ("xoutp", "g-d"): (vddh - vdd - cascode_threshold, vddh - vdd)}
    if stage == "kicked_latch":
        exact[("xclamp1", "g-s")] = vddh - vdd
        bounded[("xlatch1", "g-s")] = (vddh - vdd - floor_threshold, vddh - vdd + floor_threshold)
    else:
        exact.update({("xlatch1", "g-s"): vddh - vdd, ("xfloor2", "g-s"): 0.0, ("xrest1", "g-s"): 0.0,
                      ("xrest1", "g-d"): vddh - vdd, ("xrest2", "g-s"): vdd, ("xrest2", "g-d"): vdd})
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


@pytest.mark.parametrize("stage", ["kicked_latch", "rested_latch"])
def test_stage_at_dc_against_the_hand_calculation(wired, thresholds, tmp_path, stage):
    values = study.dc_point(wired[stage], study.points()[0], tmp_path)
    assert hand_misses(stage, values, study.points()[0], *thresholds) == []


BULK_ON_VDDH = pytest.mark.xfail(strict=True, reason="not seen at this DC point: with its bulk on VDDH the second rest "
                                                      "switch only has a higher threshold, and with D2 at 0 V it still "
                                                      "holds P2 on VDD")


@pytest.mark.parametrize("stage, old, new", [("kicked_latch", "xcasn1 D1 VDD M1", "xcasn1 D1 VDDH M1"),
                                             ("kicked_latch", "xcasp X VDD XP", "xcasp X VSS XP"),
                                             ("kicked_latch", "xcasn1 D1 VDD M1", "xcasn1 VDD D1 M1"),
                                             ("kicked_latch", "xcasp X VDD XP", "xcasp XP VDD X"),
                                             ("rested_latch", "xcasn1 D1 VDD M1", "xcasn1 D1 VDDH M1"),
                                             ("rested_latch", "xrest2 VDD D2 P2", "xrest2 VDD VDD P2"),
                                             ("rested_latch", "xrest2 VDD D2 P2", "xrest2 VDDH D2 P2"),
                                             pytest.param("rested_latch", "xrest2 VDD D2 P2 P2", "xrest2 VDD D2 P2 VDDH",
                                                          marks=BULK_ON_VDDH)])
def test_the_hand_calculation_catches_a_wrong_rail_or_a_swapped_terminal(wired, thresholds, tmp_path, stage, old, new):
    planted = edited(tmp_path, wired[stage], old, new)
    values = study.dc_point(planted, study.points()[0], tmp_path / "run")
    assert hand_misses(stage, values, study.points()[0], *thresholds)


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


@pytest.mark.xfail(strict=True, reason="kicked_latch, a study stage the library no longer draws (design review S4): the "
                                       "P node of the pulled side floats between the clamp's and the floor's cut-off, "
                                       "so the fall depends on how long A was high")
def test_kicked_latch_falls_alike_whatever_came_before(wired, tmp_path):
    _, spread = study.history(wired["kicked_latch"], study.points()[0], tmp_path)
    assert spread <= HISTORY_BOUND_PCT


@pytest.mark.parametrize("point", ["tt", "ss"])
def test_rested_latch_falls_alike_whatever_came_before(wired, tmp_path, point):
    corner = next(corner for corner in study.points() if corner.name == point)
    delays, spread = study.history(wired["rested_latch"], corner, tmp_path)
    assert spread <= HISTORY_BOUND_PCT, f"falls {delays} ps, {spread:.1f} % apart"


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


# ONE DC POINT

UNIQUE_DECK = """* rested_latch started from a wrong state
{header}
.include {netlist}
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
vss VSS 0 0
va A 0 {a}
xdut A X VDD VDDH VSS ovel_lsup_1
cx X 0 10f
{start}
.control
{analysis}
{prints}
.endc
.end
"""
UNIQUE_POINTS = ("tt", "ss", "sf_cold", "sf_hot", "ff", "ff_hot")
WRONG_STATES = ("old", "both_p_vdd", "both_rests_on")
SETTLE_NS = 100
LATCH_NODES = ("p1", "p2", "d1", "d2", "xp", "x")
ON_VDD = ("ff, A high, both P nodes on VDD: from this start Newton, gmin stepping and source stepping fail, and "
          "ngspice's pseudo-transient fallback ends 0.34 mV from the right state with unsettled currents of 429 nA "
          "(VDD) and 2268 nA (VDDH); the transient from the same start settles to 0.12 nA and 0.02 nA")


def right_state(level, corner):
    if level == "low":
        return {"p1": corner.vddh, "d1": corner.vddh, "p2": corner.vdd, "d2": 0.0, "x": 0.0}
    return {"p1": corner.vdd, "d1": 0.0, "p2": corner.vddh, "d2": corner.vddh, "x": corner.vddh}


def wrong_state(state, level, corner):
    """The latch in its state for the other input level, both P nodes on VDD with the rest left to the solver, or
    both P nodes on VDD with both D nodes at 0 V, where both rest switches conduct."""
    if state == "old":
        old = right_state("high" if level == "low" else "low", corner)
        return {**old, "xp": corner.vddh if old["x"] else corner.vdd}
    if state == "both_p_vdd":
        return {"p1": corner.vdd, "p2": corner.vdd}
    return {"p1": corner.vdd, "p2": corner.vdd, "d1": 0.0, "d2": 0.0}


def probe(node):
    return "v(x)" if node == "x" else f"v(xdut.{node})"


def started_wrong(netlist, corner, level, state, analysis, folder):
    """The operating point found from a .nodeset at the wrong state, or a transient from an .ic there, as
    ({node: volts at the start}, {node: volts at the end}, {supply: nA}, ngspice's output); an operating point has
    no start of its own, so it gives its end there as well."""
    start = wrong_state(state, level, corner)
    card = ".nodeset" if analysis == "op" else ".ic"
    lines = []
    if analysis == "op":
        for node in LATCH_NODES:
            lines += [f"let end_{node} = {probe(node)}", f"print end_{node}", f"let start_{node} = end_{node}",
                      f"print start_{node}"]
        lines += ["let supply_vdd = i(vdd)", "print supply_vdd", "let supply_vddh = i(vddh)", "print supply_vddh"]
        command = "op"
    else:
        for node in LATCH_NODES:
            lines += [f"let start_{node} = {probe(node)}[0]", f"print start_{node}",
                      f"let end_{node} = {probe(node)}[length(time) - 1]", f"print end_{node}"]
        lines += [f"meas tran supply_vdd avg i(vdd) from={SETTLE_NS - 5}n to={SETTLE_NS}n",
                  f"meas tran supply_vddh avg i(vddh) from={SETTLE_NS - 5}n to={SETTLE_NS}n"]
        command = f"tran 10p {SETTLE_NS}n"
    deck = UNIQUE_DECK.format(header=ngspice.header(corner).rstrip(), netlist=netlist, vdd=corner.vdd,
                              vddh=corner.vddh, a=0 if level == "low" else corner.vdd,
                              start=card + " " + " ".join(f"{probe(node)}={volts:g}" for node, volts in start.items()),
                              analysis=command, prints="\n".join(lines))
    output = ngspice.run(deck, folder, "wrong_start")
    printed = ngspice.values(output)
    read = {name: values[0] for name, values in printed.items()}
    return ({node: read[f"start_{node}"] for node in LATCH_NODES}, {node: read[f"end_{node}"] for node in LATCH_NODES},
            {"VDD": abs(read["supply_vdd"]) * 1e9, "VDDH": abs(read["supply_vddh"]) * 1e9}, output)


@pytest.mark.parametrize("point, level, state, analysis", [
    pytest.param(point, level, state, analysis, id=f"{point}-{level}-{state}-{analysis}",
                 marks=[pytest.mark.xfail(strict=True, reason=ON_VDD)]
                 if (point, level, state, analysis) == ("ff", "high", "both_p_vdd", "op") else [])
    for point in UNIQUE_POINTS for level in ("low", "high") for state in WRONG_STATES for analysis in ("op", "tran")])
def test_rested_latch_leaves_every_wrong_state(wired, tmp_path, point, level, state, analysis):
    corner = next(corner for corner in study.points() if corner.name == point)
    start, end, currents, output = started_wrong(wired["rested_latch"], corner, level, state, analysis, tmp_path)
    assert "transient op" not in output.lower(), "ngspice's pseudo-transient fallback: its currents are not settled"
    if analysis == "tran":
        held = {node: start[node] for node in wrong_state(state, level, corner)}
        assert held == pytest.approx(wrong_state(state, level, corner), abs=0.01), "the run did not start there"
    right = right_state(level, corner)
    assert {node: end[node] for node in right} == pytest.approx(right, abs=0.01)
    assert max(currents.values()) <= loop.STATIC_NA, f"supplies {currents} nA"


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


def drawn_misses(volts, corner, cascode_threshold):
    """Each node of the extracted cell, settled with A low, that lies more than 10 mV off its hand value or range
    (hand_misses for rested_latch, node by node)."""
    vdd, vddh = corner.vdd, corner.vddh
    exact = {"m1": vdd, "d1": vddh, "p1": vddh, "m2": 0.0, "d2": 0.0, "p2": vdd, "xn": 0.0, "x": 0.0}
    bounded = {"xp": (vdd, vdd + cascode_threshold)}
    misses = [f"{node}: {volts[node]:.3f} V, by hand {value:.3f} V"
              for node, value in exact.items() if abs(volts[node] - value) > 0.01]
    misses += [f"{node}: {volts[node]:.3f} V, by hand {low:.3f} to {high:.3f} V"
               for node, (low, high) in bounded.items() if not low - 0.01 <= volts[node] <= high + 0.01]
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


def second_rest_switch(words):
    return words[5] == "sg13_hv_pmos" and words[2].split("__")[0].lower() == "d2" and \
        words[4].split("__")[0].lower() == "p2"


def test_drawn_cell_at_dc_against_the_hand_calculation(thresholds, tmp_path):
    assert EXTRACTED.exists(), f"{EXTRACTED} is missing; make extract writes it"
    assert drawn_misses(drawn_nodes(EXTRACTED, tmp_path), study.points()[0], thresholds[1]) == []


MISSED_OUTPUT_CASCODE = pytest.mark.xfail(strict=True, reason=(
    "since the XP rest switch was drawn, the cell with its output cascode's gate on VSS settles at A low inside every "
    "bound the drawn hand calculation checks"))


@pytest.mark.parametrize("role, terminal, net", [(first_cascode, 2, "VDDH"),
                                                 pytest.param(output_cascode, 2, "VSS", marks=MISSED_OUTPUT_CASCODE),
                                                 (second_rest_switch, 2, "VDD"), (second_rest_switch, 1, "VDDH")],
                         ids=["first cascode gate on VDDH", "output cascode gate on VSS", "second rest switch gate on VDD",
                              "second rest switch drain on VDDH"])
def test_the_drawn_hand_calculation_catches_a_wrong_rail(thresholds, tmp_path, role, terminal, net):
    netlist = planted(tmp_path, role, terminal, net)
    assert drawn_misses(drawn_nodes(netlist, tmp_path / "run"), study.points()[0], thresholds[1])


@pytest.mark.parametrize("node, shift, thresholds_up, inside", [
    ("p2", 0.009, 0, True), ("p2", 0.011, 0, False), ("p2", -0.009, 0, True), ("p2", -0.011, 0, False),
    ("d1", -0.009, 0, True), ("d1", -0.011, 0, False), ("xp", -0.009, 0, True), ("xp", -0.011, 0, False),
    ("xp", 0.009, 1, True), ("xp", 0.011, 1, False)])
def test_the_drawn_hand_calculation_just_inside_and_past_each_bound(thresholds, node, shift, thresholds_up, inside):
    corner = study.points()[0]
    volts = {"m1": corner.vdd, "d1": corner.vddh, "p1": corner.vddh, "m2": 0.0, "d2": 0.0, "p2": corner.vdd,
             "xn": 0.0, "x": 0.0, "xp": corner.vdd}
    volts[node] += shift + thresholds_up * thresholds[1]
    assert (drawn_misses(volts, corner, thresholds[1]) == []) == inside
