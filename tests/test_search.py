import csv

import pytest

from conftest import ROOT
from ovel import search
from ovel.search import Scores, SearchError, Variable

CASES = ROOT / "tests" / "cases" / "search"
WEIGHTS = (1.0, 1.0, 1.0)
BASE = Scores(delay=(1.0, 2.0), energy=(10.0, 12.0), area=50.0, margin=20.0, feasible=True)


def space(count, integers=0):
    """count variables on [0, 1], the last `integers` of them whole numbers from 0 to 3."""
    return [Variable(f"x{index}", 0.0, 3.0, True) if index >= count - integers else Variable(f"x{index}", 0.0, 1.0)
            for index in range(count)]


def start_of(variables):
    return tuple(1.0 if variable.integer else 0.5 for variable in variables)


START = start_of(space(6))


def scores(delay=1.0, energy=10.0, area=50.0, margin=20.0, feasible=True, large=None):
    """Scores at two loads, the larger load's figures in the start's proportion unless given."""
    large = large or (2 * delay, 1.2 * energy)
    return Scores((delay, large[0]), (energy, large[1]), area, margin, feasible, "" if feasible else "lvs")


class Stub:
    """A cheap objective that keeps every batch it is handed. Candidates with x[5] above 0.55 fail."""

    def __init__(self, flat=False):
        self.batches = []
        self.flat = flat

    def __call__(self, vectors):
        self.batches.append(list(vectors))
        if self.flat:
            return [BASE for _ in vectors]
        return [scores(1 + sum((x - 0.3) ** 2 for x in vector), 10 + vector[0], 50 + vector[1], 20 - vector[2],
                       vector[5] <= 0.55) for vector in vectors]


# SETTINGS

def test_default_settings_give_exactly_48_evaluations():
    settings = search.read_settings()
    assert search.evaluations(settings) == 48
    assert search.check_budget(settings, 6) == 48


@pytest.mark.parametrize("count, integers", [(6, 0), (12, 6), (13, 5)])
def test_the_default_run_is_48_evaluations_at_any_searchable_count(count, integers):
    variables = space(count, integers)
    stub = Stub()
    points, _ = search.search(stub, search.read_settings(), variables, start_of(variables), WEIGHTS)
    assert [len(batch) for batch in stub.batches] == [16, 16, 16] and len(points) == 48
    for vector, _ in points:
        assert all(value == round(value) and 0 <= value <= 3 for value in vector[count - integers:])


def test_the_first_population_lies_within_reach_of_the_start():
    variables = [Variable("wide", 0.0, 10.0), Variable("edge", 0.0, 1.0), Variable("count", 0.0, 7.0, True),
                 Variable("pair", 0.0, 1.0, True)]
    start = (5.0, 0.95, 0.0, 1.0)
    rows = search.first_population(variables, start, search.read_settings())
    assert tuple(rows[0]) == start and len(rows) == 16
    assert all(4.0 <= row[0] <= 6.0 for row in rows) and min(row[0] for row in rows) < 4.2
    assert all(0.85 <= row[1] <= 1.0 for row in rows)
    assert {row[2] for row in rows} == {0.0, 1.0} and {row[3] for row in rows} == {0.0, 1.0}


def test_a_variable_count_that_48_evaluations_cannot_search_is_refused():
    settings = search.read_settings()
    assert search.check_budget(settings, 15) == 48
    variables = space(16)
    stub = Stub()
    with pytest.raises(SearchError, match="16 variables cannot be searched by a population of 16"):
        search.search(stub, settings, variables, start_of(variables), WEIGHTS)
    assert stub.batches == []


def test_search_evaluates_exactly_the_budget_with_the_start_first():
    stub = Stub()
    points, start = search.search(stub, search.read_settings(), space(6), START, WEIGHTS)
    assert len(points) == 48 and stub.batches[0][0] == START
    assert points[0] == (START, start) and start == stub([START])[0]
    assert any(not point.feasible for _, point in points)
    assert search.search(Stub(), search.read_settings(), space(6), START, WEIGHTS)[0] == points


def test_an_all_equal_population_stops_after_one_generation():
    stub = Stub(flat=True)
    points, _ = search.search(stub, search.read_settings(), space(6), START, WEIGHTS)
    assert len(points) == 32


@pytest.mark.parametrize("name, count", [("generations_3", 64), ("population_17", 51), ("max_evaluations_47", 48)])
def test_settings_past_the_budget_are_refused(name, count):
    settings = search.read_settings(CASES / f"{name}.toml")
    assert search.evaluations(settings) == count
    with pytest.raises(SearchError, match="more than max_evaluations"):
        search.check_budget(settings, 6)
    stub = Stub()
    with pytest.raises(SearchError):
        search.search(stub, settings, space(6), START, WEIGHTS)
    assert stub.batches == []


def test_the_loop_tables_are_left_to_the_loop():
    assert search.read_settings(CASES / "other_tables.toml") == search.read_settings()


@pytest.mark.parametrize("name", [
    "garbled", "absent", "missing_seed", "unknown_key", "unknown_table", "no_search", "population_text",
    "population_bool", "population_4", "generations_float", "reach_zero", "reach_past_one", "missing_reach", "recombination_past_one", "seed_negative", "weights_empty", "weights_flat",
    "weights_short", "weights_negative", "weights_zero", "weights_text",
])
def test_garbled_or_missing_settings_fail(name):
    with pytest.raises(SearchError):
        search.read_settings(CASES / f"{name}.toml")


@pytest.mark.parametrize("start", [(), (0.5,) * 5 + (1.2,), (0.5,) * 5 + (float("nan"),), (0.5,) * 5])
def test_a_start_outside_the_bounds_fails(start):
    with pytest.raises(SearchError):
        search.search(Stub(), search.read_settings(), space(6), start, WEIGHTS)


def test_a_fractional_start_of_an_integer_variable_fails():
    variables = space(6, 1)
    with pytest.raises(SearchError, match="not an integer"):
        search.search(Stub(), search.read_settings(), variables, (0.5,) * 5 + (1.5,), WEIGHTS)


def test_an_infeasible_start_or_a_short_answer_fails():
    with pytest.raises(SearchError, match="infeasible"):
        search.search(lambda vectors: [scores(feasible=False)] * len(vectors), search.read_settings(), space(6),
                      START, WEIGHTS)
    with pytest.raises(SearchError, match="not one Scores each"):
        search.search(lambda vectors: [BASE], search.read_settings(), space(6), START, WEIGHTS)


def test_an_evaluation_error_keeps_its_message():
    def evaluate_many(vectors):
        raise ValueError("off the 5 nm grid")
    with pytest.raises(SearchError, match="off the 5 nm grid"):
        search.search(evaluate_many, search.read_settings(), space(6), START, WEIGHTS)


# LOADS

@pytest.mark.parametrize("values, base, worse", [((1.1, 2.0), (1.0, 2.0), 1.1), ((1.0, 2.4), (1.0, 2.0), 1.2)])
def test_the_load_score_is_the_worse_load_in_either_order(values, base, worse):
    assert search.worse(values, base) == pytest.approx(worse)
    assert search.worse(values[::-1], base[::-1]) == pytest.approx(worse)


def test_a_point_cannot_win_at_one_load_by_losing_at_the_other():
    start = ("start", BASE)
    trade = ("a", scores(delay=0.5, large=(2.2, 12.0)))
    assert search.ranked(start, [start, trade], WEIGHTS) == []
    assert search.weighted(trade[1], BASE, (1.0, 0.0, 0.0)) == pytest.approx(1.1)


@pytest.mark.parametrize("delay, energy", [((1.0,), (10.0, 12.0)), ((1.0, 2.0), (10.0,)), ((1.0, None), (10.0, 12.0)),
                                           (1.0, (10.0, 12.0))])
def test_a_candidate_missing_one_loads_figure_fails(delay, energy):
    short = Scores(delay, energy, 50.0, 20.0, True)
    with pytest.raises(SearchError):
        search.weighted(short, BASE, WEIGHTS)
    with pytest.raises(SearchError):
        search.dominates(short, BASE)


# STEERING

@pytest.mark.parametrize("worse, amount", [(scores(delay=1.1), 0.1 + 0.1), (scores(energy=9.0, area=55.0), 0.1),
                                           (scores(margin=15.0), 0.05), (scores(delay=0.9, margin=21.0), 0.0)])
def test_the_excess_sums_each_criterion_past_the_start(worse, amount):
    assert search.excess(worse, BASE) == pytest.approx(amount)


def test_a_small_margin_shortfall_is_taken_against_the_margin_scale():
    start = scores(margin=20.0)
    assert search.excess(scores(margin=19.0), start) == pytest.approx(1 / search.MARGIN_SCALE)
    big = scores(margin=400.0)
    assert search.excess(scores(margin=396.0), big) == pytest.approx(0.01)


def test_a_point_worse_in_one_criterion_scores_above_one_that_dominates_in_either_order():
    dominating = scores(delay=0.95, energy=9.9)
    trading = scores(delay=0.8, energy=9.0, margin=19.0)
    assert search.weighted(trading, BASE, WEIGHTS) < search.weighted(dominating, BASE, WEIGHTS)
    pair = [search.objective(point, BASE, WEIGHTS) for point in (dominating, trading)]
    assert pair[0] < pair[1]
    assert search.objective(scores(feasible=False), BASE, WEIGHTS) == search.PENALTY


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


def choose(start, points, weights):
    found = search.ranked(start, points, weights)
    return (found[0], False) if found else (start, True)


def test_a_candidate_worse_in_margin_is_not_chosen():
    candidate = ("a", scores(delay=0.5, energy=5.0, area=25.0, margin=19.9))
    assert choose(("start", BASE), [("start", BASE), candidate], WEIGHTS) == (("start", BASE), True)


def test_a_negative_margin_is_not_chosen_once_the_start_meets_the_limit():
    start = ("start", scores(margin=0.0))
    candidate = ("a", scores(delay=0.5, margin=-1.0))
    assert choose(start, [start, candidate], WEIGHTS) == (start, True)
    below = ("start", scores(margin=-20.0))
    assert choose(below, [below, candidate], WEIGHTS) == (candidate, False)


def test_a_start_nothing_beats_is_a_miss():
    start = ("start", BASE)
    points = [start, ("a", scores(delay=0.5, energy=11.0)), ("b", scores(delay=0.5, feasible=False)), ("c", BASE)]
    assert choose(start, points, WEIGHTS) == (start, True)


@pytest.mark.parametrize("weights, best", [((1.0, 1.0, 1.0), "a"), ((0.0, 1.0, 0.0), "b")])
def test_the_best_weighted_sum_is_chosen_in_either_order(weights, best):
    start = ("start", BASE)
    pair = [("a", scores(delay=0.5, energy=9.0)), ("b", scores(delay=0.9, energy=8.0))]
    for points in (pair, pair[::-1]):
        chosen, missed = choose(start, [start, *points], weights)
        assert chosen[0] == best and not missed


def test_the_ranking_puts_the_next_best_second():
    start = ("start", BASE)
    trio = [("a", scores(delay=0.5)), ("b", scores(delay=0.7)), ("c", scores(delay=0.6))]
    for points in (trio, trio[::-1]):
        assert [name for name, _ in search.ranked(start, [start, *points], WEIGHTS)] == ["a", "c", "b"]


def test_a_tie_in_the_weighted_sum_breaks_the_same_way_in_either_order():
    start = ("start", BASE)
    pair = [("a", scores(delay=0.9, energy=10.0)), ("b", scores(delay=1.0, energy=9.0))]
    for points in (pair, pair[::-1]):
        assert choose(start, [start, *points], (1.0, 1.0, 0.0)) == (pair[0], False)


NAMES = ["delay_small", "delay_large", "area", "margin", "feasible", "reason"]


def archive_rows(points, names):
    return [{**dict(zip(names, vector)), "delay_small": point.delay[0], "delay_large": point.delay[1],
             "area": point.area, "margin": point.margin, "feasible": point.feasible, "reason": point.reason}
            for vector, point in points]


def test_the_archive_has_one_row_per_evaluation_and_marks_the_front(tmp_path):
    names = [f"x{index}" for index in range(6)]
    points, _ = search.search(Stub(), search.read_settings(), space(6), START, WEIGHTS)
    path = tmp_path / "runs" / "cell" / "pareto.csv"
    search.write_archive(path, names + NAMES, archive_rows(points, names), [point for _, point in points])
    with path.open() as handle:
        lines = list(csv.DictReader(handle))
    assert list(lines[0]) == ["index", *names, *NAMES, "on_front"]
    assert [line["index"] for line in lines] == [str(index) for index in range(48)]
    marked = [int(line["index"]) for line in lines if line["on_front"] == "1"]
    assert marked == search.front([point for _, point in points]) and marked
    assert all(line["feasible"] == "1" for line in lines if line["on_front"] == "1")


@pytest.mark.parametrize("edit", [lambda row: row.pop("margin"), lambda row: row.update(extra=1)])
def test_an_archive_row_with_a_missing_or_unknown_field_fails(tmp_path, edit):
    rows = archive_rows([((0.5,), BASE)], ["x0"])
    edit(rows[0])
    with pytest.raises(SearchError):
        search.write_archive(tmp_path / "pareto.csv", ["x0", *NAMES], rows, [BASE])
