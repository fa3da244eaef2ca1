import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution
from scipy.stats import qmc

from ovel import library

SETTINGS = library.ROOT / "limits" / "loop.toml"
OTHER_TABLES = {"recheck", "bounds"}    # read by the loop, not here
KEYS = ("seed", "population", "generations", "max_evaluations", "reach", "recombination", "weights")
SMALLEST_POPULATION = 5                 # scipy never takes fewer members
PENALTY = 1e3                           # objective of an infeasible candidate
CEILING = 999.0                         # a feasible candidate stays below the penalty, however poor
STEER = 10.0                            # objective added per unit of excess over the start
MARGIN_SCALE = 100.0                    # mV, the least start margin that a margin's shortfall is taken relative to


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Settings:
    seed: int
    population: int
    generations: int
    max_evaluations: int
    reach: float                         # of each variable's range to either side of the start, in the first population
    recombination: float                 # scipy's crossover probability, the share of variables a trial takes over
    weights: tuple                       # weight vectors of (delay, energy, area)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    integer: bool = False


@dataclass(frozen=True)
class Scores:
    delay: tuple                         # ns, the worst edge at each scored load
    energy: tuple                        # fJ per transition at each scored load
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
    for key, least in (("seed", 0), ("population", SMALLEST_POPULATION), ("generations", 1), ("max_evaluations", 1)):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise SearchError(f"{path}: [search] {key} = {value!r}, not a whole number of at least {least}")
        counts[key] = value
    reach = entry["reach"]
    if isinstance(reach, bool) or not isinstance(reach, (int, float)) or not 0 < reach <= 1:
        raise SearchError(f"{path}: [search] reach = {reach!r}, not a share of a range above 0 and at most 1")
    counts["reach"] = float(reach)
    recombination = entry["recombination"]
    if isinstance(recombination, bool) or not isinstance(recombination, (int, float)) or not 0 <= recombination <= 1:
        raise SearchError(f"{path}: [search] recombination = {recombination!r}, not a probability from 0 to 1")
    counts["recombination"] = float(recombination)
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


def evaluations(settings):
    """Evaluations of one weight vector's run: the population once, then once per generation."""
    return settings.population * (settings.generations + 1)


def check_budget(settings, variables):
    """The evaluations of one weight vector's run over a count of variables, or a SearchError saying why not."""
    count = evaluations(settings)
    if count > settings.max_evaluations:
        raise SearchError(f"a population of {settings.population} over {settings.generations} generations needs "
                          f"{count} evaluations, more than max_evaluations {settings.max_evaluations}")
    # Fewer members than variables leave the first population in a subspace that mutation alone does not leave
    if variables >= settings.population:
        raise SearchError(f"{variables} variables cannot be searched by a population of {settings.population} "
                          f"in {count} evaluations: it needs more members than variables")
    return count


# OBJECTIVE

def per_load(values, what):
    if not isinstance(values, tuple) or not values:
        raise SearchError(f"{what} {values!r} is not a figure per load")
    return values


def criteria(scores):
    """Delay and energy at each load, area and the negated margin, so that lower is better in all."""
    values = (*per_load(scores.delay, "delay"), *per_load(scores.energy, "energy"), scores.area, scores.margin)
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"scores {scores} hold {value!r}, not a finite number")
    return (*values[:-1], -values[-1])


def worse(values, base):
    """The greater ratio of a figure to the start's over the scored loads."""
    if len(values) != len(base):
        raise SearchError(f"{len(values)} loads scored against the start's {len(base)}")
    return max(value / reference for value, reference in zip(values, base))


def check_start(start):
    if not start.feasible:
        raise SearchError(f"the start is infeasible ({start.reason})")
    if min(criteria(start)[:-1]) <= 0:
        raise SearchError(f"the start's scores {start} must be positive to divide by")


def weighted(scores, start, weights):
    """The weighted sum of the worse load's delay and energy and of the area, each over the start's, divided by the
    weights' total."""
    criteria(scores)
    terms = (worse(scores.delay, start.delay), worse(scores.energy, start.energy), scores.area / start.area)
    return sum(weight * term for weight, term in zip(weights, terms)) / sum(weights)


def excess(scores, start):
    """How far a point is worse than the start: the relative excess of each delay, energy and the area over the
    start's, and the margin's shortfall relative to the start's margin, summed; 0 for a point no worse in any."""
    criteria(scores)
    over = sum(max(0.0, value / base - 1) for value, base in zip((*scores.delay, *scores.energy, scores.area),
                                                                  (*start.delay, *start.energy, start.area)))
    return over + max(0.0, start.margin - scores.margin) / max(abs(start.margin), MARGIN_SCALE)


def objective(scores, start, weights):
    """The weighted sum, steered towards the points the run may end on, which are no worse than the start in any
    criterion."""
    if not scores.feasible:
        return PENALTY
    return min(weighted(scores, start, weights) + STEER * excess(scores, start), CEILING)


# SEARCH

def check_point(variables, point):
    point = tuple(float(value) for value in point)
    if len(point) != len(variables) or not variables:
        raise SearchError(f"start {point} does not give one value to each of {len(variables)} variables")
    for variable, value in zip(variables, point):
        if not variable.low <= value <= variable.high or (variable.integer and value != round(value)):
            raise SearchError(f"start {variable.name} = {value:g} is not a{'n integer' if variable.integer else ''} "
                              f"value from {variable.low:g} to {variable.high:g}")
    return point


def first_population(variables, start, settings):
    """The start, then a Latin hypercube over the start's neighbourhood: each variable within its reach to either
    side, an integer variable within at least one step, both cut at the bounds."""
    rest = qmc.LatinHypercube(d=len(variables), rng=settings.seed).random(settings.population - 1)
    rows = [start]
    for sample in rest:
        row = []
        for variable, value, share in zip(variables, start, sample):
            span = variable.high - variable.low
            if variable.integer:
                steps = max(1, int(settings.reach * span))
                low, high = max(variable.low, value - steps), min(variable.high, value + steps)
                count = int(high - low) + 1
                row.append(float(low + min(int(share * count), count - 1)))
            else:
                low, high = max(variable.low, value - settings.reach * span), min(variable.high,
                                                                                   value + settings.reach * span)
                row.append(low + share * (high - low))
        rows.append(tuple(row))
    return np.array(rows)


def search(evaluate_many, settings, variables, start, weights):
    """Every evaluated (vector, Scores) in order, the start first, and the start's Scores."""
    start = check_point(variables, start)
    weights = weight_vector(weights, "search weights")
    budget = check_budget(settings, len(variables))
    points = []

    def evaluate_batch(function, vectors):
        batch = [tuple(float(value) for value in vector) for vector in vectors]
        first = not points
        if first:
            # scipy scales the first population into its unit cube and back, which can move the start by a rounding
            # step, so the first member is checked against the start and then evaluated exactly as given.
            if not np.allclose(batch[0], start, rtol=1e-9, atol=1e-9):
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
    differential_evolution(unbatched, [(variable.low, variable.high) for variable in variables], rng=settings.seed,
                           maxiter=settings.generations, polish=False, tol=0, atol=0,
                           recombination=settings.recombination,
                           init=first_population(variables, start, settings), updating="deferred",
                           workers=evaluate_batch, integrality=[variable.integer for variable in variables])
    return points, points[0][1]


# ARCHIVE

def dominates(a, b):
    """a is no worse than b in delay and energy at each load, area and margin, and better in one."""
    first, second = criteria(a), criteria(b)
    if len(first) != len(second):
        raise SearchError(f"scores {a} and {b} are not of the same loads")
    return all(x <= y for x, y in zip(first, second)) and first != second


def front(points):
    """Positions of the feasible Scores that no other feasible Scores dominates."""
    feasible = [index for index, scores in enumerate(points) if scores.feasible]
    return [index for index in feasible
            if not any(dominates(points[other], points[index]) for other in feasible if other != index)]


def ranked(start, points, weights):
    """The evaluated (vector, Scores) pairs that may end the run, best first: each is feasible and dominates the
    start, so it is never worse in stress margin, at either load or in area. Ties in the weighted sum break on the
    criteria and then on the vector, the same way in any order."""
    base = start[1]
    check_start(base)
    weights = weight_vector(weights, "choice weights")
    allowed = [(vector, scores) for vector, scores in points if scores.feasible and dominates(scores, base)]
    return sorted(allowed, key=lambda point: (weighted(point[1], base, weights), criteria(point[1]), point[0]))


def write_archive(path, names, rows, scores):
    """One CSV line per evaluation, values taken from a dict per row, marking the feasible Pareto front."""
    if len(rows) != len(scores):
        raise SearchError(f"{path}: {len(rows)} rows for {len(scores)} scores")
    for number, row in enumerate(rows):
        missing = [name for name in names if name not in row]
        extra = sorted(set(row) - set(names))
        if missing:
            raise SearchError(f"{path}: row {number} lacks {missing[0]}")
        if extra:
            raise SearchError(f"{path}: row {number} has {extra[0]}, which is no column")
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
