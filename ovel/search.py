import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from ovel import library

SETTINGS = library.ROOT / "limits" / "loop.toml"
OTHER_TABLES = {"recheck", "bounds"}    # read by the loop, not here
KEYS = ("seed", "popsize", "generations", "max_evaluations", "weights")
SMALLEST_POPULATION = 5                 # scipy never draws fewer members
PENALTY = 1e3                           # objective of an infeasible candidate
CEILING = 999.0                         # a feasible candidate stays below the penalty, however poor
COLUMNS = ("delay_ns", "energy_fj", "energy_vdd_fj", "energy_vddh_fj", "area_um2", "margin_mv", "feasible", "reason")


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    seed: int
    popsize: int
    generations: int
    max_evaluations: int
    weights: tuple                       # weight vectors of (delay, energy, area)


@dataclass(frozen=True)
class Scores:
    delay: float                         # ns
    energy: float                        # fJ
    area: float                          # um2
    margin: float                        # mV of stress margin, higher is better
    feasible: bool
    reason: str = ""


# SETTINGS

def read_settings(path=SETTINGS):
    """The [search] table of the loop's settings, every key checked."""
    table = library.read_config(path, SearchError)
    unknown = set(table) - {"search"} - OTHER_TABLES
    if unknown:
        raise SearchError(f"{path}: unknown table [{sorted(unknown)[0]}]")
    if not isinstance(table.get("search"), dict):
        raise SearchError(f"{path}: no [search] table")
    entry = table["search"]
    unknown = set(entry) - set(KEYS)
    if unknown:
        raise SearchError(f"{path}: [search] {sorted(unknown)[0]} is not a setting")
    for key in KEYS:
        if key not in entry:
            raise SearchError(f"{path}: [search] {key} is missing")
    counts = {}
    for key, least in (("seed", 0), ("popsize", 1), ("generations", 1), ("max_evaluations", 1)):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SearchError(f"{path}: [search] {key} = {value!r}, not a whole number of at least {least}")
        counts[key] = value
    vectors = entry["weights"]
    if not isinstance(vectors, list) or not vectors:
        raise SearchError(f"{path}: [search] weights must be a list of weight vectors")
    weights = tuple(weight_vector(vector, f"{path}: [search] weights") for vector in vectors)
    return Settings(weights=weights, **counts)


def weight_vector(vector, where):
    if not isinstance(vector, (list, tuple)) or len(vector) != 3:
        raise SearchError(f"{where}: {vector!r} is not three weights (delay, energy, area)")
    for weight in vector:
        if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not 0 <= weight < math.inf:
            raise SearchError(f"{where}: {vector!r} holds {weight!r}, not a non-negative number")
    if not any(vector):
        raise SearchError(f"{where}: {vector!r} weighs nothing")
    return tuple(float(weight) for weight in vector)


def evaluations(settings, variables):
    """Evaluations of one weight vector's run: the population once, then once per generation."""
    population = max(SMALLEST_POPULATION, settings.popsize * variables)
    return population * (settings.generations + 1)


def check_budget(settings, variables):
    """The evaluations of one weight vector's run; more than max_evaluations raises."""
    count = evaluations(settings, variables)
    if count > settings.max_evaluations:
        raise SearchError(f"popsize {settings.popsize} and {settings.generations} generations over {variables} "
                          f"variables need {count} evaluations, more than max_evaluations {settings.max_evaluations}")
    return count


# OBJECTIVE

def criteria(scores):
    """Delay, energy, area and the negated margin, so that lower is better in all four."""
    values = (scores.delay, scores.energy, scores.area, scores.margin)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"scores {scores} hold {value!r}, not a finite number")
    return values[0], values[1], values[2], -values[3]


def check_start(start):
    if not start.feasible:
        raise SearchError(f"the start is infeasible ({start.reason})")
    if min(criteria(start)[:3]) <= 0:
        raise SearchError(f"the start's scores {start} must be positive to divide by")


def weighted(scores, start, weights):
    """The weighted sum of delay, energy and area, each over the start's value, divided by the weights' total."""
    values = criteria(scores)[:3]
    total = sum(weight * value / base for weight, value, base in zip(weights, values, criteria(start)[:3]))
    return total / sum(weights)


def objective(scores, start, weights):
    if not scores.feasible:
        return PENALTY
    return min(weighted(scores, start, weights), CEILING)


# SEARCH

def search(evaluate_many, settings, start, weights):
    """Every evaluated (vector, Scores) in order, the start first, and the start's Scores."""
    start = tuple(float(value) for value in start)
    if not start or not all(0 <= value <= 1 for value in start):
        raise SearchError(f"start {start} is not a point of the unit cube")
    weights = weight_vector(weights, "search weights")
    budget = check_budget(settings, len(start))
    points = []

    def evaluate_batch(function, vectors):
        batch = [tuple(float(value) for value in vector) for vector in vectors]
        first = not points
        if first:
            # scipy scales x0 into its unit cube and back, which can move it by a rounding step, so
            # the first member is checked against the start and then evaluated exactly as given.
            if not np.allclose(batch[0], start, rtol=0, atol=1e-9):
                raise SearchError(f"scipy's first member {batch[0]} is not the start {start}")
            batch[0] = start
        if len(points) + len(batch) > budget:
            raise SearchError(f"{len(points) + len(batch)} evaluations, more than the {budget} budgeted")
        # scipy replaces a TypeError or ValueError from the map with its own message about the map's form,
        # so these are passed on as a SearchError that keeps the cause.
        try:
            results = list(evaluate_many(batch))
        except (TypeError, ValueError) as problem:
            raise SearchError(f"evaluation failed ({type(problem).__name__}: {problem})") from problem
        if len(results) != len(batch) or not all(isinstance(result, Scores) for result in results):
            raise SearchError(f"{len(batch)} candidates returned {len(results)} results, not one Scores each")
        if first:
            check_start(results[0])
        points.extend(zip(batch, results))
        return [objective(result, points[0][1], weights) for result in results]

    def unbatched(vector):
        raise SearchError(f"scipy asked for {vector} outside a generation's batch")

    # With tol and atol at 0 scipy stops early only when every member's objective is equal,
    # and that run is short of the budget, never over it.
    differential_evolution(unbatched, [(0.0, 1.0)] * len(start), rng=settings.seed, popsize=settings.popsize,
                           maxiter=settings.generations, polish=False, tol=0, atol=0,
                           init="latinhypercube", x0=start, updating="deferred", workers=evaluate_batch)
    return points, points[0][1]


# ARCHIVE

def dominates(a, b):
    """a is no worse than b in delay, energy, area and margin, and better in one."""
    first, second = criteria(a), criteria(b)
    return all(x <= y for x, y in zip(first, second)) and first != second


def front(points):
    """Positions of the feasible Scores that no other feasible Scores dominates."""
    feasible = [index for index, scores in enumerate(points) if scores.feasible]
    return [index for index in feasible
            if not any(dominates(points[other], points[index]) for other in feasible if other != index)]


def choose(start, points, weights):
    """The (vector, Scores) to end on and whether the search missed, from the start's pair and the evaluated pairs.

    A candidate must be feasible and dominate the start. It is then never worse in stress margin, so once the
    start's margin is not negative, no candidate with a negative margin is taken.
    """
    base = start[1]
    check_start(base)
    weights = weight_vector(weights, "choice weights")
    allowed = [(vector, scores) for vector, scores in points if scores.feasible and dominates(scores, base)]
    if not allowed:
        return start, True
    return min(allowed, key=lambda point: (weighted(point[1], base, weights), criteria(point[1]), point[0])), False


def write_archive(path, rows, variables):
    """One CSV line per evaluation, values taken from a dict per row, marking the feasible Pareto front."""
    names = [*variables, *COLUMNS]
    for number, row in enumerate(rows):
        missing = [name for name in names if name not in row]
        extra = sorted(set(row) - set(names))
        if missing:
            raise SearchError(f"{path}: row {number} lacks {missing[0]}")
        if extra:
            raise SearchError(f"{path}: row {number} has {extra[0]}, which is no column")
    scores = [Scores(row["delay_ns"], row["energy_fj"], row["area_um2"], row["margin_mv"], row["feasible"],
                     row["reason"]) for row in rows]
    marked = set(front(scores))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["index", *names, "on_front"])
        for number, row in enumerate(rows):
            writer.writerow([number, *(cell(row[name]) for name in names), cell(number in marked)])


def cell(value):
    if value is None:
        return ""
    if isinstance(value, bool):
        return int(value)
    return value
