import csv

import pytest

from conftest import ROOT
from ovel import search
from ovel.search import Scores, SearchError

CASES = ROOT / "tests" / "cases" / "search"
START = (0.5,) * 6
WEIGHTS = (1.0, 1.0, 1.0)
BASE = Scores(delay=1.0, energy=10.0, area=50.0, margin=20.0, feasible=True)


def scores(delay=1.0, energy=10.0, area=50.0, margin=20.0, feasible=True):
    return Scores(delay, energy, area, margin, feasible, "" if feasible else "lvs")


class Stub:
    """A cheap objective that keeps every batch it is handed. Candidates with x[5] above 0.8 fail."""

    def __init__(self, flat=False):
        self.batches = []
        self.flat = flat

    def __call__(self, vectors):
        self.batches.append(list(vectors))
        if self.flat:
            return [BASE for _ in vectors]
        return [scores(1 + sum((x - 0.3) ** 2 for x in vector), 10 + vector[0], 50 + vector[1], 20 - vector[2],
                       vector[5] <= 0.8) for vector in vectors]


# SETTINGS

def test_default_settings_give_exactly_48_evaluations():
    settings = search.read_settings()
    assert search.evaluations(settings, 6) == 48
    assert search.check_budget(settings, 6) == 48


def test_search_evaluates_exactly_the_budget_with_the_start_first():
    stub = Stub()
    points, start = search.search(stub, search.read_settings(), START, WEIGHTS)
    assert [len(batch) for batch in stub.batches] == [12, 12, 12, 12]
    assert len(points) == 48 and stub.batches[0][0] == START
    assert points[0] == (START, start) and start == stub([START])[0]
    assert any(not point.feasible for _, point in points)
    assert search.search(Stub(), search.read_settings(), START, WEIGHTS)[0] == points


def test_an_all_equal_population_stops_after_one_generation():
    stub = Stub(flat=True)
    points, _ = search.search(stub, search.read_settings(), START, WEIGHTS)
    assert len(points) == 24


@pytest.mark.parametrize("name, count", [("generations_4", 60), ("popsize_3", 72), ("max_evaluations_47", 48)])
def test_settings_past_the_budget_are_refused(name, count):
    settings = search.read_settings(CASES / f"{name}.toml")
    assert search.evaluations(settings, 6) == count
    with pytest.raises(SearchError, match="more than max_evaluations"):
        search.check_budget(settings, 6)
    stub = Stub()
    with pytest.raises(SearchError):
        search.search(stub, settings, START, WEIGHTS)
    assert stub.batches == []


def test_the_loop_tables_are_left_to_the_loop():
    assert search.read_settings(CASES / "other_tables.toml") == search.read_settings()


@pytest.mark.parametrize("name", [
    "garbled", "absent", "missing_seed", "unknown_key", "unknown_table", "no_search", "popsize_text", "popsize_bool",
    "generations_float", "seed_negative", "weights_empty", "weights_flat", "weights_short", "weights_negative",
    "weights_zero", "weights_text",
])
def test_garbled_or_missing_settings_fail(name):
    with pytest.raises(SearchError):
        search.read_settings(CASES / f"{name}.toml")


@pytest.mark.parametrize("start", [(), (0.5, 1.2), (0.5, float("nan"))])
def test_a_start_outside_the_unit_cube_fails(start):
    with pytest.raises(SearchError):
        search.search(Stub(), search.read_settings(), start, WEIGHTS)


def test_an_infeasible_start_or_a_short_answer_fails():
    with pytest.raises(SearchError, match="infeasible"):
        search.search(lambda vectors: [scores(feasible=False)] * len(vectors), search.read_settings(), START, WEIGHTS)
    with pytest.raises(SearchError, match="not one Scores each"):
        search.search(lambda vectors: [BASE], search.read_settings(), START, WEIGHTS)


def test_an_evaluation_error_keeps_its_message():
    def evaluate_many(vectors):
        raise ValueError("off the 5 nm grid")
    with pytest.raises(SearchError, match="off the 5 nm grid"):
        search.search(evaluate_many, search.read_settings(), START, WEIGHTS)


# ARCHIVE

@pytest.mark.parametrize("better", [scores(delay=0.9), scores(energy=9.0), scores(area=49.0), scores(margin=21.0)])
def test_dominance_in_both_orders(better):
    assert search.dominates(better, BASE)
    assert not search.dominates(BASE, better)


def test_equal_scores_do_not_dominate():
    assert not search.dominates(BASE, scores())
    assert not search.dominates(scores(delay=0.9, margin=19.0), BASE)
    assert not search.dominates(BASE, scores(delay=0.9, margin=19.0))


def test_front_holds_the_feasible_points_nothing_beats():
    points = [BASE, scores(delay=0.9), scores(delay=0.8, feasible=False), scores(delay=0.9, margin=30.0),
              scores(delay=0.5, margin=5.0)]
    assert search.front(points) == [3, 4]
    assert search.front(points[::-1]) == [0, 1]


def test_a_candidate_worse_in_margin_is_not_chosen():
    candidate = ("a", scores(delay=0.5, energy=5.0, area=25.0, margin=19.9))
    assert search.choose(("start", BASE), [("start", BASE), candidate], WEIGHTS) == (("start", BASE), True)


def test_a_negative_margin_is_infeasible_once_the_start_meets_the_limit():
    start = ("start", scores(margin=0.0))
    candidate = ("a", scores(delay=0.5, margin=-1.0))
    assert search.choose(start, [start, candidate], WEIGHTS) == (start, True)
    below = ("start", scores(margin=-20.0))
    assert search.choose(below, [below, candidate], WEIGHTS) == (candidate, False)


def test_a_start_nothing_beats_is_a_miss():
    start = ("start", BASE)
    points = [start, ("a", scores(delay=0.5, energy=11.0)), ("b", scores(delay=0.5, feasible=False)), ("c", BASE)]
    assert search.choose(start, points, WEIGHTS) == (start, True)


@pytest.mark.parametrize("weights, best", [((1.0, 1.0, 1.0), "a"), ((0.0, 1.0, 0.0), "b")])
def test_the_best_weighted_sum_is_chosen_in_either_order(weights, best):
    start = ("start", BASE)
    pair = [("a", scores(delay=0.5, energy=9.0)), ("b", scores(delay=0.9, energy=8.0))]
    for points in (pair, pair[::-1]):
        chosen, missed = search.choose(start, [start, *points], weights)
        assert chosen[0] == best and not missed


def test_a_tie_in_the_weighted_sum_breaks_the_same_way_in_either_order():
    start = ("start", BASE)
    pair = [("a", scores(delay=0.9, energy=10.0)), ("b", scores(delay=1.0, energy=9.0))]
    for points in (pair, pair[::-1]):
        assert search.choose(start, [start, *points], (1.0, 1.0, 0.0)) == (pair[0], False)


def archive_rows(points, names):
    return [{**dict(zip(names, vector)), "delay_ns": point.delay, "energy_fj": point.energy,
             "energy_vdd_fj": None if point.energy is None else point.energy / 4,
             "energy_vddh_fj": None if point.energy is None else point.energy * 3 / 4,
             "area_um2": point.area, "margin_mv": point.margin, "feasible": point.feasible, "reason": point.reason}
            for vector, point in points]


def test_the_archive_has_one_row_per_evaluation_and_marks_the_front(tmp_path):
    names = [f"x{index}" for index in range(6)]
    points, _ = search.search(Stub(), search.read_settings(), START, WEIGHTS)
    path = tmp_path / "runs" / "cell" / "pareto.csv"
    search.write_archive(path, archive_rows(points, names), names)
    with path.open() as handle:
        lines = list(csv.DictReader(handle))
    assert list(lines[0]) == ["index", *names, *search.COLUMNS, "on_front"]
    assert [line["index"] for line in lines] == [str(index) for index in range(48)]
    marked = [int(line["index"]) for line in lines if line["on_front"] == "1"]
    assert marked == search.front([point for _, point in points]) and marked
    assert all(line["feasible"] == "1" for line in lines if line["on_front"] == "1")


@pytest.mark.parametrize("edit", [lambda row: row.pop("margin_mv"), lambda row: row.update(extra=1)])
def test_an_archive_row_with_a_missing_or_unknown_field_fails(tmp_path, edit):
    rows = archive_rows([((0.5,), BASE)], ["x0"])
    edit(rows[0])
    with pytest.raises(SearchError):
        search.write_archive(tmp_path / "pareto.csv", rows, ["x0"])
