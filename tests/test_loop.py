import copy
import itertools
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from ovel import extract, liberty, library, loop, ngspice, recheck, search, sizing
from ovel.devices import DeviceError
from ovel.ngspice import SimulationError

CASES = ROOT / "tests" / "cases"
TT = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)
WIRING = CASES / "wiring.spice"
PULL_FINGER = "finger = [1.09, 1.39]"
EXTRACTED = ROOT / "build" / "extracted" / "ovel_lsup_1.spice"
SEARCHED = ["pull_n", "cas_n", "floor_p", "latch_p", "out_p", "out_cas_p", "out_n", "out_cas_n"]


START = sizing.load(library.sizing_path("ovel_lsup_1"))


def start():
    return copy.deepcopy(START)


# SIZING

def test_start_is_a_point_of_the_bounds_and_comes_back_from_it():
    spans = loop.bounds("ovel_lsup_1")
    first = start()
    vector = loop.vector_of(first, spans)
    for variable, value in zip(loop.variables(spans), vector):
        assert variable.low <= value <= variable.high, variable
    assert loop.sizing_of(first, vector, spans)["devices"] == first["devices"]


def test_widths_snap_to_10_nm_a_finger_and_counts_keep_their_step():
    spans = loop.bounds("ovel_lsup_1")
    variables = loop.variables(spans)
    vector = [variable.low + share * (variable.high - variable.low)
              for variable, share in zip(variables, (0.123, 0.456, 0.789, 0.5, 0.333, 0.777, 0.61, 0.2, 0.9, 0.4, 1.0, 0.05,
                                                                   0.66, 0.3))]
    vector = [round(value) if variable.integer else value for variable, value in zip(variables, vector)]
    chosen = loop.sizing_of(start(), vector, spans)
    for device, span in spans.items():
        size = chosen["devices"][device]
        assert (size["w"] // size["fingers"]) % 10 == 0 and size["w"] % size["fingers"] == 0
        if span.fingers:
            assert span.fingers[0] <= size["fingers"] <= span.fingers[1]
            assert (size["fingers"] - span.fingers[0]) % span.step == 0


def test_a_start_outside_its_bounds_fails(tmp_path):
    text = (ROOT / "limits" / "loop.toml").read_text()
    for old, new, message in ((PULL_FINGER, "finger = [1.30, 1.39]", "outside its bounds"),
                              ("fingers = [2, 6], step = 2", "fingers = [3, 7], step = 2", "not a count of its bounds")):
        settings = tmp_path / "loop.toml"
        settings.write_text(text.replace(old, new, 1))
        with pytest.raises(loop.LoopError, match=message):
            loop.vector_of(start(), loop.bounds("ovel_lsup_1", settings))


@pytest.mark.parametrize("entry, message", [
    ("[1.09, 1.39]", "must be {finger"), ("{finger = [1.39, 1.09]}", "least above 0"),
    ("{finger = [1.09]}", "least above 0"), ('{finger = ["a", 1]}', "least above 0"),
    ("{finger = [0, 1.39]}", "least above 0"), ("{finger = [1.09, 1.39], fingers = [2.0, 8]}", "least above 0"),
    ("{finger = [1.09, 1.39], fingers = [2, 8], step = 4}", "step must be"),
    ("{finger = [1.09, 1.39], step = 2}", "step must be"),
    ("{finger = [1.09, 1.39], count = [2, 8]}", "must be {finger"),
])
def test_garbled_bounds_fail(tmp_path, entry, message):
    text = (ROOT / "limits" / "loop.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith("pull_n = "))
    settings = tmp_path / "loop.toml"
    settings.write_text(text.replace(line, f"pull_n = {entry}"))
    with pytest.raises(loop.LoopError, match=re.escape(message) if "{" in message else message):
        loop.bounds("ovel_lsup_1", settings)


def test_a_cell_without_bounds_fails():
    with pytest.raises(loop.LoopError, match="no \\[bounds.nocell\\]"):
        loop.bounds("nocell")


def test_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.yaml"
    path.write_text("cell: ovel_lsup_1\nload_ff: 10\ndevices: [")
    with pytest.raises(sizing.SizingError, match="not readable as YAML"):
        sizing.load(path)


def test_the_bounds_name_eight_devices_of_the_cell():
    spans = loop.bounds("ovel_lsup_1")
    assert list(spans) == SEARCHED
    assert set(spans) <= set(start()["devices"])
    assert len(loop.variables(spans)) == 14


# The least counts, but two fingers of out_p and of out_n: one of out_p beside one of out_cas_p leaves XP a single
# column, and one out_n finger beside wide pull-downs crowds the AB contact, both refused by the generator. The
# greatest counts, out_n's eight included: since the rest switches' islands moved the PMOS rows right, eight out_n
# fingers beside eight pull-down fingers no longer bring cas_n's oxide under a row's at any corner of the widths.
LEAST_COUNTS = (0, 0, 0, 0, 1 / 7, 0, 1 / 7, 0)
GREATEST_COUNTS = (1, 1, 1, 1, 1, 1, 1, 1)


def corner_sizing(widths, counts):
    """The sizing at a corner of the box: each device's width a finger and finger count at its least (0) or
    greatest (1)."""
    spans = loop.bounds("ovel_lsup_1")
    vector = []
    for (device, span), width, count in zip(spans.items(), widths, counts):
        vector.append(span.finger[width])
        if span.fingers:
            vector.append(round(count * span.index(span.fingers[1])))
    return loop.sizing_of(start(), vector, spans)


@pytest.mark.parametrize("widths", list(itertools.product((0, 1), repeat=8)))
def test_every_corner_of_the_widths_is_drawn(widths):
    library.CELLS["ovel_lsup_1"]["generator"].build(corner_sizing(widths, LEAST_COUNTS if sum(widths) % 2 else
                                                                  GREATEST_COUNTS))


@pytest.mark.parametrize("device", ["pull_n", "cas_n", "out_p", "out_cas_p", "out_n", "out_cas_n"])
@pytest.mark.parametrize("count", [0, 1])
@pytest.mark.parametrize("width", [0, 1])
def test_each_end_of_a_finger_count_is_drawn(device, count, width):
    spans = loop.bounds("ovel_lsup_1")
    chosen = start()
    size = chosen["devices"][device]
    size["fingers"] = spans[device].fingers[count]
    size["w"] = round(spans[device].finger[width] * 1000) * size["fingers"]
    library.CELLS["ovel_lsup_1"]["generator"].build(chosen)


@pytest.mark.parametrize("end", [pytest.param(0, marks=pytest.mark.xfail(strict=True, reason=(
    "at the least corner the output NMOS cascode's ThickGateOx and the XP rest switch's merge into a 0.67 um neck "
    "(TGO.f), which the generator neither avoids nor refuses"))), 1])
def test_the_least_and_greatest_corners_pass_the_loops_drc_and_lvs(tmp_path, end):
    chosen = corner_sizing((end,) * 8, GREATEST_COUNTS if end else LEAST_COUNTS)
    gds, _ = loop.draw(chosen, tmp_path)
    assert loop.drc("ovel_lsup_1", gds, tmp_path) == ""
    assert loop.lvs("ovel_lsup_1", gds, tmp_path) == ""


@pytest.mark.parametrize("device", SEARCHED)
def test_one_step_past_each_greatest_width_is_refused(device):
    chosen = start()
    size = chosen["devices"][device]
    if device == "out_cas_n":
        # 2.09 um is the greatest at six fingers, where the oxide necks into the output PMOS row's past it
        size["fingers"] = 6
    size["w"] = (round(loop.bounds("ovel_lsup_1")[device].finger[1] * 1000) + 10) * size["fingers"]
    with pytest.raises(DeviceError):
        library.CELLS["ovel_lsup_1"]["generator"].build(chosen)


def test_the_area_is_the_width_in_sites_by_hand(tmp_path):
    chosen = copy.deepcopy(start())
    chosen["devices"]["out_p"].update(w=3 * 1000, fingers=3)
    _, area = loop.draw(chosen, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "ovel_lsup_1.gds"))
    boundary = layout.top_cell().dbbox_per_layer(layout.layer(189, 4))
    sites = round(boundary.width() / 0.48)
    assert abs(boundary.width() - sites * 0.48) < 1e-6
    assert area == pytest.approx(sites * 0.48 * 7.56, abs=1e-6)
    # One out_p finger fewer never widens the cell
    (tmp_path / "start").mkdir()
    _, start_area = loop.draw(copy.deepcopy(start()), tmp_path / "start")
    assert area <= start_area


# GATES

def gate_stub(monkeypatch, fails_at=None, current=0.0):
    monkeypatch.setattr(loop, "switches", lambda netlist, corner, folder: corner.name != fails_at)
    monkeypatch.setattr(loop, "static", lambda netlist, corner, folder: current)

    def no_edges(*arguments):
        raise AssertionError("a candidate that fails a gate is never scored")
    monkeypatch.setattr(loop, "edges", no_edges)


@pytest.mark.parametrize("corner", ["contention", "sf_cold", "sf_hot", "fs_cold", "fs_hot"])
def test_a_candidate_that_fails_to_switch_at_one_point_is_rejected(monkeypatch, tmp_path, corner):
    gate_stub(monkeypatch, fails_at=corner)
    result = loop.scores("ovel_lsup_1", None, ngspice.corners(), tmp_path)
    assert not result.feasible and result.reason == f"does not switch at {corner}"
    assert set(result.steps) == {"static", "switching"}


def test_a_candidate_just_past_the_static_current_is_rejected(monkeypatch, tmp_path):
    gate_stub(monkeypatch, current=loop.STATIC_NA + 1)
    result = loop.scores("ovel_lsup_1", None, ngspice.corners(), tmp_path)
    assert not result.feasible and "nA settled" in result.reason and set(result.steps) == {"static"}
    gate_stub(monkeypatch, current=loop.STATIC_NA)
    monkeypatch.setattr(loop, "edges", lambda cell, netlist, corner, loads, folder: scored_edges(1.0, [corner.name]))
    monkeypatch.setattr(loop, "stress_margin", lambda netlist, corner, folder: 50.0)
    assert loop.scores("ovel_lsup_1", None, ngspice.corners(), tmp_path).feasible


def test_an_edge_that_does_not_settle_makes_the_candidate_infeasible(monkeypatch, tmp_path):
    def unsettled(*arguments):
        raise SimulationError("X is at 1.2 V at the end of the rise, not settled to 3.3 V")
    monkeypatch.setattr(loop, "draw", lambda chosen, folder: (folder / "cell.gds", 200.0))
    monkeypatch.setattr(loop, "drc", lambda cell, gds, folder: "")
    monkeypatch.setattr(loop, "lvs", lambda cell, gds, folder: "")
    monkeypatch.setattr(loop, "netlist_for", lambda cell, gds, folder: extract.Extraction(WIRING, "kpex", ""))
    monkeypatch.setattr(loop, "scores", unsettled)
    result = loop.evaluate(start(), tmp_path)
    assert not result.feasible and result.reason.startswith("simulation: X is at 1.2 V")


def test_a_crashed_candidate_costs_that_candidate_only(monkeypatch, tmp_path):
    spans = loop.bounds("ovel_lsup_1")
    first = start()

    def evaluate(chosen, folder):
        if chosen["devices"]["pull_n"]["w"] == first["devices"]["pull_n"]["w"]:
            raise RuntimeError("planted in the test")
        return stub_result(chosen)
    monkeypatch.setattr(loop, "evaluate", evaluate)
    evaluator = loop.Evaluator(first, spans, tmp_path, 2, 2)
    low = [value for value in loop.vector_of(first, spans)]
    low[0] = spans["pull_n"].finger[0]
    found = evaluator([loop.vector_of(first, spans), low])
    assert not found[0].feasible and "planted in the test" in found[0].reason
    assert found[1].feasible and len(evaluator.results) == 2


@pytest.mark.parametrize("start_margin, margin, feasible", [(0.0, -0.1, False), (0.0, 0.0, True), (-5.0, -9.0, True)])
def test_a_candidate_past_the_device_limits_is_infeasible_once_the_start_meets_them(start_margin, margin, feasible):
    first = loop.Result(True, margin=start_margin)
    other = loop.Result(True, margin=margin)
    loop.Evaluator.within_limits(other, first)
    assert other.feasible == feasible
    assert feasible or "past the device limits" in other.reason


def test_infeasible_reasons_are_counted_without_their_figures_and_paths():
    found = loop.reasons(["layout: runs/ovel_lsup_1/candidates/002/sizing.yaml: out_p.w is too tall",
                          "simulation: ovel_lsup_1 at ss, 100 fF: X is at 0.16 V", "draws 101 nA settled at tt",
                          "simulation: ovel_lsup_1 at ss, 100 fF: X is at 1.6 V",
                          "layout: runs/ovel_lsup_1/candidates/013/sizing.yaml: out_p.w is too tall"])
    assert found == [("layout: out_p.w is too tall", 2), ("simulation: ovel_lsup_1 at ss, # fF: X is at # V", 2),
                     ("draws # nA settled at tt", 1)]


# FINAL CHECK

@pytest.mark.parametrize("bench, figure, misses", [
    ("stress", 0.0, False), ("stress", -0.1, True), ("stress", None, True),
    ("lowest_vdd", 1.08, False), ("lowest_vdd", 1.10, True), ("lowest_vdd", None, True),
    ("static", 100.0, False), ("static", 100.1, True)])
def test_a_final_point_misses_just_past_its_limit(monkeypatch, tmp_path, bench, figure, misses):
    monkeypatch.setattr(loop, {"stress": "stress_margin", "lowest_vdd": "lowest_vdd", "static": "static"}[bench],
                        lambda netlist, corner, folder: figure)
    said = loop.final_point("ovel_lsup_1", WIRING, bench, TT, tmp_path)
    assert bool(said) == misses and (not misses or "tt" in said)


@pytest.mark.parametrize("judged, faults, misses", [
    ({"delay_spread": 1.0, "push_moved": 0.2}, [], False), ({"delay_spread": 1.001, "push_moved": 0.2}, [], True),
    ({"delay_spread": 0.2, "push_moved": 1.001}, [], True),
    ({"delay_spread": 0.2}, [({"energy_spread_vdd"}, "VDD current never settles")], True)])
def test_a_history_point_misses_just_past_an_allowance_or_unmeasured(monkeypatch, tmp_path, judged, faults, misses):
    found = loop.history.Result(judged=judged, faults=faults, worst={name: "somewhere" for name in judged})
    monkeypatch.setattr(loop.history, "run", lambda netlist, corner, folder: found)
    said = loop.final_point("ovel_lsup_1", WIRING, "history", TT, tmp_path)
    assert bool(said) == misses and (not misses or "tt" in said)


def test_the_final_check_runs_the_history_rows_at_their_four_points():
    points = [(corner.process, corner.vdd, corner.vddh, corner.temp) for bench, corner in loop.FINAL if bench == "history"]
    assert points == [("tt", 1.2, 3.3, 25), ("ss", 1.08, 3.0, 125), ("sf", 1.08, 3.3, -40), ("ff", 1.32, 3.3, 125)]


def test_the_lowest_vdd_sweep_stops_at_the_limit(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        return "lowest_vdd_v = 1.08\n"
    monkeypatch.setattr(ngspice, "run", run)
    netlist = liberty.own_netlist("ovel_lsup_1", EXTRACTED)
    assert loop.lowest_vdd(netlist, TT, tmp_path) == 1.08
    assert "while count < 7\n" in decks[0] and "count < 46" not in decks[0]


def test_a_lowest_vdd_bench_without_its_sweep_fails(monkeypatch, tmp_path):
    bench = tmp_path / "lowest_vdd.sp"
    bench.write_text(loop.LOWEST_BENCH.read_text().replace("while count < 46", "repeat 46"))
    monkeypatch.setattr(loop, "LOWEST_BENCH", bench)
    with pytest.raises(SimulationError, match="no sweep"):
        loop.lowest_vdd(liberty.own_netlist("ovel_lsup_1", EXTRACTED), TT, tmp_path)


# STUBBED RUNS

def scored_edges(scale, corners=("tt", "ss")):
    return [loop.Edge(corner, edge, load, scale * (1.0 + load / 50) * (1.2 if corner == "ss" else 1.0), 5.0,
                      100.0 * scale + load) for corner in corners for edge in ("rise", "fall") for load in (1, 100)]


def stub_result(chosen, engine="kpex"):
    """Scores that fall as pull_n widens, at the start's area and margin, so that the search has a best point."""
    scale = 5.0 / (chosen["devices"]["pull_n"]["w"] / 1000)
    found = scored_edges(scale)
    delay, energy = loop.summary(found)
    return loop.Result(True, "", delay, energy, 217.7, 100.0, 126.9, engine, found, {"tt": 100.0, "ss": 120.0}, {},
                       f"pull_n {chosen['devices']['pull_n']['w']}")


def digest(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def stubbed_run(monkeypatch, tmp_path, capsys):
    """ovel size on the cell with every candidate and final point stubbed; the best point misses only at ff."""
    monkeypatch.setattr(loop, "evaluate", lambda chosen, folder: stub_result(chosen))
    monkeypatch.setattr(loop, "RUNS", tmp_path)

    def final_point(cell, netlist, bench, corner, folder):
        widest = max(int(name.split()[-1]) for name in stubbed_run.netlists)
        if netlist == f"pull_n {widest}" and (bench, corner.name) == ("stress", "ff_cold"):
            return "stress margin -3.0 mV at ff_cold"
        return ""
    stubbed_run.netlists = []
    original = loop.Evaluator.__call__

    def remember(self, vectors):
        found = original(self, vectors)
        stubbed_run.netlists[:] = [result.netlist for _, result in self.results if result.feasible]
        return found
    monkeypatch.setattr(loop.Evaluator, "__call__", remember)
    monkeypatch.setattr(loop, "final_point", final_point)
    before = digest(library.folder("ovel_lsup_1"))
    chosen, _, missed = loop.size("ovel_lsup_1", 2)
    widest = max(int(name.split()[-1]) for name in stubbed_run.netlists)
    return {"chosen": chosen, "missed": missed, "before": before, "runs": tmp_path, "widest": widest,
            "printed": capsys.readouterr().out}


def test_a_winner_that_fails_only_at_ff_gives_way_to_the_next(stubbed_run):
    chosen = stubbed_run["chosen"]
    assert not stubbed_run["missed"] and chosen["devices"]["pull_n"]["w"] < stubbed_run["widest"]
    assert "gives way at the final check: stress margin -3.0 mV at ff_cold" in stubbed_run["printed"]
    written = sizing.load(stubbed_run["runs"] / "ovel_lsup_1" / "chosen.yaml")
    assert written["devices"] == chosen["devices"]


def test_size_writes_only_under_runs(stubbed_run):
    assert digest(library.folder("ovel_lsup_1")) == stubbed_run["before"]
    written = {path.name for path in (stubbed_run["runs"] / "ovel_lsup_1").iterdir()}
    assert written >= {"chosen.yaml", "scores.toml", "pareto.csv", "costs.csv"}


def test_progress_lines_count_the_candidates_and_the_time(stubbed_run):
    lines = [line for line in stubbed_run["printed"].splitlines() if "] candidate" in line]
    assert len(lines) == 48 and lines[-1].startswith("[ 48/48 done, 0 min ")


# ADOPTION

def run_folder(tmp_path, engine="kpex", chosen_text=None):
    """A run's result as ovel size writes it, scored by the given extractor."""
    out = tmp_path / "runs"
    out.mkdir()
    first = start()
    result = stub_result(first, engine)
    loop.write_chosen(out, "ovel_lsup_1", first, result, "a test", search.read_settings(), True)
    if chosen_text is not None:
        (out / "chosen.yaml").write_text(chosen_text)
    return out


def test_adopt_copies_a_kpex_result_with_its_origin(monkeypatch, tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    monkeypatch.setattr(library, "folder", lambda cell: cells)
    out = run_folder(tmp_path)
    loop.adopt("ovel_lsup_1", out)
    for name in ("chosen.yaml", "scores.toml"):
        assert (cells / name).read_text().startswith("# adopted by ovel adopt ovel_lsup_1 from ")
    assert 'engine = "kpex"' in (cells / "scores.toml").read_text()


def test_adopt_refuses_a_result_scored_through_magic(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path / "cells")
    with pytest.raises(loop.LoopError, match="fallback extractor"):
        loop.adopt("ovel_lsup_1", run_folder(tmp_path, engine="magic"))
    assert not (tmp_path / "cells").exists()


def test_adopt_refuses_a_garbled_chosen_sizing_with_its_path(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path / "cells")
    out = run_folder(tmp_path, chosen_text="cell: ovel_lsup_1\nload_ff: 10\ndevices: [")
    with pytest.raises(loop.LoopError, match=f"{out / 'chosen.yaml'}: not readable as YAML"):
        loop.adopt("ovel_lsup_1", out)


def test_adopt_refuses_scores_of_another_sizing(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path / "cells")
    other = copy.deepcopy(start())
    other["devices"]["pull_n"]["w"] += 40
    out = run_folder(tmp_path, chosen_text=loop.sizing_text(other, "a test"))
    with pytest.raises(loop.LoopError, match="its \\[sizing\\] is not"):
        loop.adopt("ovel_lsup_1", out)


def test_the_library_draws_the_start_where_nothing_is_adopted(monkeypatch, tmp_path):
    (tmp_path / "sizing.yaml").write_text(library.sizing_path("ovel_lsup_1").read_text())
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path)
    assert library.drawn_sizing("ovel_lsup_1") == tmp_path / "sizing.yaml"
    (tmp_path / "chosen.yaml").write_text("cell: ovel_lsup_1\nload_ff: 10\ndevices: [")
    assert library.drawn_sizing("ovel_lsup_1") == tmp_path / "chosen.yaml"
    with pytest.raises(sizing.SizingError, match=f"{tmp_path / 'chosen.yaml'}: not readable as YAML"):
        sizing.load(library.drawn_sizing("ovel_lsup_1"))


def test_the_library_draws_the_adopted_sizing():
    committed = library.folder("ovel_lsup_1") / "chosen.yaml"
    assert library.drawn_sizing("ovel_lsup_1") == committed
    assert committed.read_text().startswith("# adopted by ovel adopt ovel_lsup_1")


# SECOND SIMULATION

@pytest.fixture(scope="module")
def both_decks(tmp_path_factory):
    """The loop's edges and the re-check's deck on the extracted cell at tt and 10 fF."""
    folder = tmp_path_factory.mktemp("second")
    netlist = liberty.own_netlist("ovel_lsup_1", EXTRACTED)
    load = 0.01
    ours = {edge.edge: edge for edge in loop.edges("ovel_lsup_1", netlist, TT, [load], folder / "loop")}
    printed = ngspice.values(ngspice.run(recheck.deck("ovel_lsup_1", netlist, TT, load), folder / "recheck", "recheck"))
    return ours, recheck.edges(printed, TT, load)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_loop_delay_and_energy_agree_with_the_recheck_decks(both_decks, edge):
    ours, theirs = both_decks
    assert ours[edge].delay_ns == pytest.approx(theirs[edge][0], rel=0.005), edge
    assert ours[edge].vdd_fj == pytest.approx(theirs[edge][1]["VDD"], rel=0.02, abs=0.5), edge
    assert ours[edge].vddh_fj == pytest.approx(theirs[edge][1]["VDDH"], rel=0.02, abs=0.5), edge


def test_the_two_edges_differ_so_a_swap_cannot_pass(both_decks):
    ours, _ = both_decks
    rise, fall = ours["rise"].delay_ns, ours["fall"].delay_ns
    assert abs(fall - rise) > 0.05 * min(fall, rise)
    assert abs(ours["fall"].vdd_fj - ours["rise"].vdd_fj) > 10


# RECHECK

SCORES = recheck.Figures((1.0, 2.0), (200.0, 300.0), 7.0)
ALLOWED = {"delay": 0.005, "energy": 0.005, "wiring": 0.01}


def with_value(figures, key, load, value):
    if key == "wiring":
        return recheck.Figures(figures.delay, figures.energy, value)
    values = list(getattr(figures, key))
    values[load] = value
    return recheck.Figures(**{**vars(figures), key: tuple(values)})


@pytest.mark.parametrize("key, load, inside, past", [
    ("delay", 0, 1.0049, 1.0051), ("delay", 1, 2.0099, 2.0102), ("energy", 0, 200.99, 201.01),
    ("energy", 1, 298.51, 298.49), ("wiring", 0, 7.0699, 7.0712)])
def test_recheck_fails_just_past_each_tolerance(key, load, inside, past):
    for value, fails in ((inside, False), (past, True)):
        found = recheck.differences(SCORES, with_value(SCORES, key, load, value), ALLOWED)
        assert bool(found) == fails and all(entry.startswith(key) for entry in found)


def test_recheck_fails_in_either_direction():
    for value in (0.99, 1.01):
        assert recheck.differences(SCORES, with_value(SCORES, "delay", 0, value), ALLOWED)


def test_recheck_of_an_unextracted_netlist_fails_on_the_wiring():
    found = recheck.differences(with_value(SCORES, "wiring", 0, 0.0), SCORES, ALLOWED)
    assert found and found[0].startswith("wiring")


def scores_text():
    first = start()
    return loop.scores_text("a test", first, stub_result(first), "the start alone")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("wiring = ", "wires = "), "no number for wiring"),
    (lambda text: text.replace("loads_ff = [1, 100]", "loads_ff = [1, 10]"), "loads_ff must be"),
    (lambda text: text.replace("[sizing]", "[sizes]"), "no \\[sizing\\] table"),
    (lambda text: text.replace('corner = "tt"', 'corner = "ss"'), "no rise and fall at tt"),
    (lambda text: text.replace("delay_ns = ", "delay = ", 1), "edge 1 lacks"),
    (lambda text: text.replace("vdd_fj = 5", "vdd_fj = nan", 1), "no finite number"),
    (lambda text: text + "delay = [", "not readable"),
])
def test_garbled_scores_fail(monkeypatch, tmp_path, edit, message):
    (tmp_path / "scores.toml").write_text(edit(scores_text()))
    (tmp_path / "chosen.yaml").write_text(loop.sizing_text(start(), "a test"))
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path)
    with pytest.raises(recheck.RecheckError, match=message):
        recheck.committed("ovel_lsup_1")


def test_recheck_refuses_scores_of_another_sizing(monkeypatch, tmp_path):
    (tmp_path / "scores.toml").write_text(scores_text())
    other = copy.deepcopy(start())
    other["devices"]["out_p"]["fingers"] = 2
    (tmp_path / "chosen.yaml").write_text(loop.sizing_text(other, "a test"))
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path)
    with pytest.raises(recheck.RecheckError, match="scores are of another sizing"):
        recheck.committed("ovel_lsup_1")


def test_missing_scores_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path)
    with pytest.raises(recheck.RecheckError, match="no scores"):
        recheck.committed("ovel_lsup_1")


@pytest.mark.parametrize("edit", [("delay = 0.005", "delay = 1.5"), ("wiring = 0.01\n", "")])
def test_garbled_tolerances_fail(tmp_path, edit):
    settings = tmp_path / "loop.toml"
    settings.write_text((ROOT / "limits" / "loop.toml").read_text().replace(*edit))
    with pytest.raises(recheck.RecheckError):
        recheck.tolerances(settings)


def test_committed_scores_are_the_raw_figures_of_the_chosen_sizing():
    chosen, figures, table = recheck.committed("ovel_lsup_1")
    assert chosen["cell"] == "ovel_lsup_1" and table["engine"] == "kpex"
    assert len(figures.delay) == len(figures.energy) == len(loop.LOADS) == 2
    assert figures.delay[1] > figures.delay[0]


# A CLEAN RUN AND ITS RECHECK

def test_a_clean_start_only_run_then_adopt_then_recheck_passes(tmp_path):
    project = tmp_path / "project"
    for part in ("ovel", "cells", "limits", "benches", "signoff"):
        shutil.copytree(ROOT / part, project / part, ignore=shutil.ignore_patterns("__pycache__"))
    (project / "build").mkdir()
    (project / "build" / "kpex").symlink_to(ROOT / "build" / "kpex")
    for command in (["size", "ovel_lsup_1", "--start-only", "--workers", "1"], ["adopt", "ovel_lsup_1"],
                    ["recheck", "ovel_lsup_1"]):
        done = subprocess.run([sys.executable, "-m", "ovel", *command], cwd=project, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    assert "recheck fails" not in done.stdout
