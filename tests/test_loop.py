import copy
import itertools

import pytest

from conftest import ROOT
from ovel import liberty, library, loop, ngspice, recheck, sizing
from ovel.devices import DeviceError

CASES = ROOT / "tests" / "cases"
TT = ngspice.Corner("tt", "tt", 1.2, 3.3, 25)


def start():
    return sizing.load(library.sizing_path("ovel_lsup_1"))


# SIZING

def test_start_is_a_point_of_the_bounds_and_comes_back_from_it():
    spans = loop.bounds("ovel_lsup_1")
    first = start()
    vector = loop.vector_of(first, spans)
    assert all(0 <= value <= 1 for value in vector)
    assert loop.widths_of(first, vector, spans)["devices"] == first["devices"]


def test_widths_snap_to_10_nm_a_finger():
    spans = loop.bounds("ovel_lsup_1")
    chosen = loop.widths_of(start(), [0.123, 0.456, 0.789, 0.5, 0.333, 0.777], spans)
    for size in chosen["devices"].values():
        assert (size["w"] // size["fingers"]) % 10 == 0 and size["w"] % size["fingers"] == 0


def test_a_start_outside_its_bounds_fails(tmp_path):
    text = (ROOT / "limits" / "loop.toml").read_text().replace("pull_n = [4.36, 5.56]", "pull_n = [5.10, 5.56]")
    settings = tmp_path / "loop.toml"
    settings.write_text(text)
    with pytest.raises(loop.LoopError, match="outside its bounds"):
        loop.vector_of(start(), loop.bounds("ovel_lsup_1", settings))


@pytest.mark.parametrize("span", ["[5.56, 4.36]", "[4.36]", '["a", 1]', "[0, 1]"])
def test_garbled_bounds_fail(tmp_path, span):
    text = (ROOT / "limits" / "loop.toml").read_text().replace("[4.36, 5.56]", span)
    settings = tmp_path / "loop.toml"
    settings.write_text(text)
    with pytest.raises(loop.LoopError, match="least, greatest"):
        loop.bounds("ovel_lsup_1", settings)


def test_a_cell_without_bounds_fails():
    with pytest.raises(loop.LoopError, match="no \\[bounds.nocell\\]"):
        loop.bounds("nocell")


def test_a_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sizing.yaml"
    path.write_text("cell: ovel_lsup_1\nload_ff: 10\ndevices: [")
    with pytest.raises(sizing.SizingError, match="not readable as YAML"):
        sizing.load(path)


def test_the_bounds_name_six_devices_of_the_cell():
    spans = loop.bounds("ovel_lsup_1")
    assert list(spans) == ["pull_n", "cas_n", "floor_p", "latch_p", "out_p", "out_cas_p"]
    assert set(spans) <= set(start()["devices"])


@pytest.mark.parametrize("corner", list(itertools.product((0.0, 1.0), repeat=6)))
def test_every_corner_of_the_bounds_is_drawn(corner):
    chosen = loop.widths_of(start(), corner, loop.bounds("ovel_lsup_1"))
    library.CELLS["ovel_lsup_1"]["generator"].build(chosen)


@pytest.mark.parametrize("end", [0.0, 1.0])
def test_the_least_and_greatest_corners_pass_the_loops_drc_and_lvs(tmp_path, end):
    chosen = loop.widths_of(start(), [end] * 6, loop.bounds("ovel_lsup_1"))
    gds, _ = loop.draw(chosen, tmp_path)
    assert loop.drc("ovel_lsup_1", gds, tmp_path) == ""
    assert loop.lvs("ovel_lsup_1", gds, tmp_path) == ""


@pytest.mark.parametrize("device", ["pull_n", "cas_n", "floor_p", "latch_p", "out_p", "out_cas_p"])
def test_one_step_past_each_greatest_width_is_refused(device):
    chosen = copy.deepcopy(start())
    size = chosen["devices"][device]
    size["w"] = round(loop.bounds("ovel_lsup_1")[device][1] * 1000) + 10 * size["fingers"]
    with pytest.raises(DeviceError):
        library.CELLS["ovel_lsup_1"]["generator"].build(chosen)


# GATES

def gate_stub(monkeypatch, fails_at=None, current=0.0):
    monkeypatch.setattr(loop, "switches", lambda netlist, corner, folder: corner.name != fails_at)
    monkeypatch.setattr(loop, "static", lambda netlist, corner, folder: current)

    def no_arcs(*arguments):
        raise AssertionError("a candidate that fails a gate is never scored")
    monkeypatch.setattr(loop, "arcs", no_arcs)


@pytest.mark.parametrize("corner", ["contention", "sf_cold", "sf_hot", "fs_cold", "fs_hot", "tt", "ss"])
def test_a_candidate_that_fails_to_switch_at_one_point_is_rejected(monkeypatch, tmp_path, corner):
    gate_stub(monkeypatch, fails_at=corner)
    result = loop.scores("ovel_lsup_1", None, ngspice.corners(), 0.01, tmp_path)
    assert not result.feasible and result.reason == f"does not switch at {corner}"


def test_a_candidate_just_past_the_static_current_is_rejected(monkeypatch, tmp_path):
    gate_stub(monkeypatch, current=loop.STATIC_NA + 1)
    result = loop.scores("ovel_lsup_1", None, ngspice.corners(), 0.01, tmp_path)
    assert not result.feasible and "nA settled" in result.reason


def test_a_crashed_candidate_costs_that_candidate_only(monkeypatch, tmp_path):
    spans = loop.bounds("ovel_lsup_1")
    first = start()

    def evaluate(chosen, folder):
        if chosen["devices"]["pull_n"]["w"] == first["devices"]["pull_n"]["w"]:
            raise RuntimeError("planted in the test")
        return loop.Result(True, "", 1.0, 100.0, 10.0, 90.0, 72.0, -500.0, 0.0, "stub")
    monkeypatch.setattr(loop, "evaluate", evaluate)
    evaluator = loop.Evaluator(first, spans, tmp_path, 2)
    found = evaluator([loop.vector_of(first, spans), [0.0] * len(spans)])
    assert not found[0].feasible and "planted in the test" in found[0].reason
    assert found[1].feasible and len(evaluator.results) == 2


# SECOND SIMULATION

@pytest.fixture(scope="module")
def both_decks(tmp_path_factory):
    """The loop's arcs and the re-check's one transient on the extracted cell at tt and 10 fF."""
    folder = tmp_path_factory.mktemp("second")
    netlist = liberty.own_netlist("ovel_lsup_1", ROOT / "build" / "extracted" / "ovel_lsup_1.spice")
    load = 0.01
    ours = loop.arcs("ovel_lsup_1", netlist, TT, load, folder / "loop")
    printed = ngspice.values(ngspice.run(recheck.deck("ovel_lsup_1", netlist, TT, load), folder / "recheck", "recheck"))
    return ours, recheck.edges(printed, TT, load)


@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=pytest.mark.xfail(strict=True, reason=(
    "listed miss: the re-check times the fall 10 ns after the rise, the loop from an operating point with A high, and "
    "the kicked latch's fall depends on what came before (signoff/pending, loop:recheck:ovel_lsup_1)")))])
def test_loop_delay_and_energy_agree_with_the_recheck_decks(both_decks, edge):
    ours, theirs = both_decks
    assert ours[edge][0] == pytest.approx(theirs[edge][0], rel=0.005), edge
    for supply in ("VDD", "VDDH"):
        assert ours[edge][1][supply] == pytest.approx(theirs[edge][1][supply], rel=0.02, abs=0.5), (edge, supply)


def test_the_two_edges_differ_so_a_swap_cannot_pass(both_decks):
    ours, _ = both_decks
    # Which edge is slower depends on the extraction (Magic's fall is the slower, kpex's the faster), so only the
    # difference is asked for
    rise, fall = ours["rise"][0], ours["fall"][0]
    assert abs(fall - rise) > 0.1 * min(fall, rise)


# RECHECK

SCORES = {"delay": 1.0, "energy": 200.0, "wiring": 7.0}
ALLOWED = {"delay": 0.005, "energy": 0.005, "wiring": 0.01}


@pytest.mark.parametrize("key, inside, past", [("delay", 1.0049, 1.0051), ("energy", 200.99, 201.01),
                                               ("wiring", 7.0699, 7.0712)])
def test_recheck_fails_just_past_each_tolerance(key, inside, past):
    for value, fails in ((inside, False), (past, True)):
        figures = recheck.Figures(**{**SCORES, key: value})
        found = recheck.differences(SCORES, figures, ALLOWED)
        assert bool(found) == fails and all(entry.startswith(key) for entry in found)


def test_recheck_fails_in_either_direction():
    for value in (0.99, 1.01):
        assert recheck.differences(SCORES, recheck.Figures(**{**SCORES, "delay": value}), ALLOWED)


def test_recheck_of_an_unextracted_netlist_fails_on_the_wiring():
    found = recheck.differences({**SCORES, "wiring": 0.0}, recheck.Figures(**SCORES), ALLOWED)
    assert found and found[0].startswith("wiring")


@pytest.mark.parametrize("text, message", [
    ("delay = 1.0\nenergy = 2.0\n", "no number for wiring"),
    ("delay = [", "not readable"),
])
def test_garbled_scores_fail(monkeypatch, tmp_path, text, message):
    (tmp_path / "scores.toml").write_text(text)
    monkeypatch.setattr(library, "folder", lambda cell: tmp_path)
    with pytest.raises(recheck.RecheckError, match=message):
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


def test_committed_scores_name_their_generator():
    for name in ("chosen.yaml", "scores.toml"):
        assert (library.folder("ovel_lsup_1") / name).read_text().startswith("# generated by ovel size ovel_lsup_1")
    chosen, scores = recheck.committed("ovel_lsup_1")
    assert chosen["cell"] == "ovel_lsup_1" and scores["engine"] in ("kpex", "magic")
