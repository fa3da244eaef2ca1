import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from ovel import liberty, library, ngspice, stress
from ovel.ngspice import SimulationError

CELL = "ovel_lsup_1"
BENCH = library.ROOT / "benches" / "history.sp"
INSTANCE = "xdut"
EDGES = ("rise", "fall")                           # of X, and of A
HOLDS = {"10ns": 10e-9, "1us": 1e-6, "100us": 100e-6, "10ms": 10e-3, "1s": 1.0}
STARTS = (*HOLDS, "dc")
SUPPLIES = ("vdd", "vddh")
DIRECTIONS = {"up": 0.3, "down": -0.3}             # V off the node's unpushed level
PORTS_OF_ELEMENTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "s": 4, "m": 4}

# TIMING of the deck (s)
RAMP = 0.1e-9 / 0.6                                # input edge from rail to rail, 100 ps from 20 to 80 %
BEFORE = 0.1e-9                                    # metering opens this long before the ramp
SHORTEST = 10e-9                                   # and stays open at least this long after it
PUSH_AFTER, PUSH_LENGTH = 10e-9, 0.2e-9            # after the end of the first ramp of a push run

# SETTLING: a supply is settled within 1 % of its leakage or within 2 nA of it. Leakage can be under a picoampere,
# and the stacks' middle nodes (XP, XN) reach their leakage balance only over milliseconds, so 1 % alone is never
# met; past 2 nA the rest of a rested cell's tail adds about 3 fJ over the next 10 ms, under 1 % of an edge.
SETTLED_SHARE, SETTLED_FLOOR = 0.01, 2e-9

# ALLOWANCES, each the larger of a share of the least value and a floor
DELAY = (0.05, 2e-12)                              # s
ENERGY = (0.05, 5e-15)                             # J
PUSH_REACHED = 0.03                                # V, how near a pushed node must come to its target
RETURNED = 0.03                                    # V, how near it must be back when the next edge starts


class HistoryError(SimulationError):
    pass


@dataclass
class Result:
    judged: dict = field(default_factory=dict)     # name: worst spread over its allowance
    faults: list = field(default_factory=list)     # (judged names it leaves unmeasured, why)
    worst: dict = field(default_factory=dict)      # name: where the worst spread is
    raw: dict = field(default_factory=dict)        # name: delay in ps or energy in fJ


# SCHEMATIC AND DECK

def internal_nodes(schematic, cell=CELL):
    """The nodes of the cell's subcircuit that are not its ports, in the order they first appear."""
    try:
        lines = stress.logical_lines(schematic)
    except stress.StressError as error:
        raise HistoryError(str(error)) from None
    ports, found, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == cell.lower():
            ports, inside = set(words[2:]), True
        elif words[0] == ".ends":
            inside = False
        elif inside and not words[0].startswith("."):
            for node in element_nodes(words, schematic):
                if node not in ports and node != "0" and node not in found:
                    found.append(node)
    if ports is None:
        raise HistoryError(f"{schematic}: no .subckt {cell}")
    if not found:
        raise HistoryError(f"{schematic}: {cell} has no internal node")
    return found


def element_nodes(words, schematic):
    if words[0].startswith("x"):
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    count = PORTS_OF_ELEMENTS.get(words[0][0])
    if count is None or len(words) <= count:
        raise HistoryError(f"{schematic}: {words[0]} is an element the history bench does not know")
    return words[1:1 + count]


def pushed_nodes(deck):
    """The nodes of the cell that a switch of the deck can push, by their names in the cell."""
    try:
        text = Path(deck).read_text()
    except FileNotFoundError:
        raise HistoryError(f"{deck}: no deck") from None
    return {found.lower() for found in re.findall(rf"^s\w*\s+{INSTANCE}\.(\w+)\s", text, re.M | re.I)}


# WAVEFORMS

def read(folder, name, nodes=()):
    path = Path(folder) / f"{name}.raw"
    try:
        waves = stress.read_raw(path)
    except stress.StressError as error:
        raise HistoryError(str(error)) from None
    for vector in ("a", "x", "vdd", "vddh", "ivdd", "ivddh", *(f"{INSTANCE}.{node}" for node in nodes)):
        if vector not in waves:
            raise HistoryError(f"{path}: no vector {vector}")
    times = waves["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HistoryError(f"{path}: time does not increase, a garbled waveform")
    waves["path"] = path
    return waves


def at(waves, vector, moment):
    try:
        return liberty.value_at(waves["time"], waves[vector], moment)
    except SimulationError:
        raise HistoryError(f"{waves['path']}: {moment:.6g} s is outside the run") from None


def crossings(waves, vector, level, rising, after=-math.inf):
    """The times at which a vector crosses a level in one direction, after a moment."""
    times, values = waves["time"], waves[vector]
    found = []
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before < 0 <= now) if rising else (before > 0 >= now):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - now))
    return found


def input_edges(waves):
    """Every edge of A as (time at 50 % of VDD, rising), in order."""
    half = waves["vdd"][0] / 2
    edges = [(moment, True) for moment in crossings(waves, "a", half, True)]
    edges += [(moment, False) for moment in crossings(waves, "a", half, False)]
    return sorted(edges)


def last_edge(waves, edge, count):
    """The 50 % time of the run's last edge of A, which must be its count-th and of the named direction."""
    edges = input_edges(waves)
    if len(edges) != count or edges[-1][1] != (edge == "rise"):
        directions = ", ".join("rise" if rising else "fall" for _, rising in edges) or "none"
        raise HistoryError(f"{waves['path']}: A has edges {directions}; the run needs {count}, the last a {edge}")
    if count == 2 and edges[0][1] == edges[1][1]:
        raise HistoryError(f"{waves['path']}: A moves the same way twice")
    return edges[-1][0], edges[0][0]


def delay(waves, edge, moment):
    """From A at 50 % of VDD to X at 50 % of VDDH, on the edge of A at moment."""
    found = crossings(waves, "x", waves["vddh"][0] / 2, edge == "rise", moment)
    if not found:
        raise HistoryError(f"{waves['path']}: X does not {edge} after the edge of A at {moment:.6g} s")
    return found[0] - moment


def energy(waves, supply, moment, settled):
    """The energy (J) a supply delivers on the edge of A at moment, less its settled leakage: from BEFORE ahead of
    the ramp until the supply current is back within its band around the leakage and at least SHORTEST after it.
    Where the current is still outside the band at the end of the run, the energy to the end comes with the fault."""
    times, current = waves["time"], waves[f"i{supply}"]
    start = moment - RAMP / 2 - BEFORE
    earliest = moment - RAMP / 2 + SHORTEST
    band = max(SETTLED_SHARE * abs(settled), SETTLED_FLOOR)
    if times[-1] < earliest:
        raise HistoryError(f"{waves['path']}: the run ends {(times[-1] - moment) * 1e9:.3g} ns after the edge")
    outside = [index for index in range(len(times)) if times[index] > start and abs(current[index] - settled) > band]
    end, fault = earliest, None
    if outside and outside[-1] == len(times) - 1:
        end = times[-1]
        fault = (f"{waves['path'].name}: {supply.upper()} draws {current[-1] * 1e9:.4g} nA at the end of the run, "
                 f"{(end - moment) * 1e9:.3g} ns after the edge, not within {band * 1e9:.3g} nA of its settled "
                 f"{settled * 1e9:.4g} nA")
    elif outside:
        last = outside[-1]
        before, after = current[last] - settled, current[last + 1] - settled
        limit = band if before > 0 else -band
        back = times[last] + (times[last + 1] - times[last]) * (before - limit) / (before - after) \
            if abs(after) < band else times[last + 1]
        end = max(end, back)
    return waves[supply][0] * charge(waves, f"i{supply}", start, end, settled), fault


def charge(waves, vector, start, end, offset):
    """The integral of a vector less offset from start to end, trapezoidal over the samples and the ends."""
    return liberty.integral(*liberty.clip(waves["time"], waves[vector], start, end), offset)


def leakage(waves, supply):
    """The supply current at the run's DC point, which is the state its last edge ends in."""
    return waves[f"i{supply}"][0]


# JUDGEMENT

def allowance(values, share_floor):
    share, floor = share_floor
    return max(share * min(abs(value) for value in values), floor)


def spread(values, share_floor):
    """The spread of some values over their allowance."""
    return (max(values) - min(values)) / allowance(values, share_floor)


def worst(named):
    """The largest of {where: figure}, as (figure, where); the first such where on a tie."""
    where = max(named, key=lambda key: named[key])
    return named[where], where


def judge_starts(delays, energies):
    """The delay and energy spreads over the starts of each edge, each worst over the edges."""
    result = Result()
    result.judged["delay_spread"], result.worst["delay_spread"] = worst(
        {edge: spread(list(delays[edge].values()), DELAY) for edge in delays})
    for supply in SUPPLIES:
        name = f"energy_spread_{supply}"
        result.judged[name], result.worst[name] = worst(
            {edge: spread(list(energies[edge][supply].values()), ENERGY) for edge in energies})
    return result


def judge_check(delays, energies, checked):
    """The reltol 1e-4 runs against the default ones, each pair over its allowance, worst over edges and figures.
    checked holds {edge: (delay, {supply: energy})} of the former."""
    pairs = {}
    for edge, (checked_delay, checked_energy) in checked.items():
        pairs[f"{edge} delay"] = spread([delays[edge]["1s"], checked_delay], DELAY)
        for supply in SUPPLIES:
            pairs[f"{edge} {supply.upper()} energy"] = spread([energies[edge][supply]["1s"], checked_energy[supply]],
                                                              ENERGY)
    return worst(pairs)


def judge_pushes(references, pushed):
    """Each next edge after a push against the unpushed run, over its allowance (a share of the unpushed delay).
    references holds {edge: delay}, pushed {(edge, node, direction): delay}."""
    share, floor = DELAY
    return worst({key: abs(value - references[key[0]]) / max(share * abs(references[key[0]]), floor)
                  for key, value in pushed.items()})


# THE BENCH'S RUNS

def opposite(edge):
    return "fall" if edge == "rise" else "rise"


def measure(folder, deck, schematic=None):
    """Every figure of one run of the bench, from the raw files it wrote in folder."""
    folder = Path(folder)
    nodes = internal_nodes(schematic or library.template_path(CELL))
    missing = [node for node in nodes if node not in pushed_nodes(deck)]
    if missing:
        raise HistoryError(f"{deck}: no switch pushes {INSTANCE}.{missing[0]}, an internal node of the schematic")

    delays, energies, checked, raw, faults = {}, {}, {}, {}, []
    for edge in EDGES:
        delays[edge], energies[edge] = {}, {supply: {} for supply in SUPPLIES}
        settled = None
        for start in STARTS:
            waves = read(folder, f"hold_{edge}_{start}" if start in HOLDS else f"dc_{edge}")
            moment, first = last_edge(waves, edge, 2 if start in HOLDS else 1)
            if start in HOLDS:
                held = moment - first - RAMP
                if abs(held - HOLDS[start]) > 0.01 * HOLDS[start]:
                    raise HistoryError(f"{waves['path']}: A is held {held:.6g} s, not {start}")
                # every hold run starts settled in the state its edge ends in; the DC start's run does not
                settled = settled or {supply: leakage(waves, supply) for supply in SUPPLIES}
            delays[edge][start] = delay(waves, edge, moment)
            for supply in SUPPLIES:
                energies[edge][supply][start], fault = energy(waves, supply, moment, settled[supply])
                if fault:
                    voided = {f"energy_spread_{supply}"} | ({"self_check"} if start == "1s" else set())
                    faults.append((voided, fault))
        waves = read(folder, f"check_{edge}_1s")
        moment, _ = last_edge(waves, edge, 2)
        checked[edge] = (delay(waves, edge, moment), {})
        for supply in SUPPLIES:
            checked[edge][1][supply], fault = energy(waves, supply, moment, leakage(waves, supply))
            if fault:
                faults.append(({"self_check"}, fault))
        raw[f"delay_{edge}_check_1s_ps"] = checked[edge][0] * 1e12
        for supply in SUPPLIES:
            raw[f"energy_{supply}_{edge}_check_1s_fj"] = checked[edge][1][supply] * 1e15
        for start in STARTS:
            raw[f"delay_{edge}_{start}_ps"] = delays[edge][start] * 1e12
            for supply in SUPPLIES:
                raw[f"energy_{supply}_{edge}_{start}_fj"] = energies[edge][supply][start] * 1e15

    references, pushed, returns = pushes(folder, nodes, raw)
    result = judge_starts(delays, energies)
    result.judged["self_check"], where = judge_check(delays, energies, checked)
    result.worst["self_check"] = f"{where} at reltol 1e-4 against the default"
    result.judged["push_moved"], result.worst["push_moved"] = push_moved(references, pushed)
    result.judged["push_returned"], result.worst["push_returned"] = push_returned(returns)
    result.raw, result.faults = raw, faults
    for name, value in (*result.judged.items(), *raw.items()):
        if not math.isfinite(value):
            raise HistoryError(f"{folder}: {name} is {value}, no finite number")
    return result


def pushes(folder, nodes, raw):
    """The next edge's delay in each unpushed run, as {edge: delay}, after each push of each node, as
    {(edge, node, direction): delay}, and how far the pushed node is from its unpushed level when the next ramp
    starts, as {(edge, node, direction): volts}; every figure also goes into raw, in ps and mV."""
    references, pushed, returns = {}, {}, {}
    for edge in EDGES:
        reference = read(folder, f"push_{edge}_none", nodes)
        moment, first = last_edge(reference, opposite(edge), 2)
        references[edge] = delay(reference, opposite(edge), moment)
        raw[f"push_{edge}_none_ps"] = references[edge] * 1e12
        middle = first - RAMP / 2 + RAMP + PUSH_AFTER + PUSH_LENGTH / 2
        for node in nodes:
            level = at(reference, f"{INSTANCE}.{node}", middle)
            for direction, step in DIRECTIONS.items():
                waves = read(folder, f"push_{edge}_{node}_{direction}", [node])
                moment, _ = last_edge(waves, opposite(edge), 2)
                reached = at(waves, f"{INSTANCE}.{node}", middle)
                if abs(reached - level - step) > PUSH_REACHED:
                    raise HistoryError(f"{waves['path']}: {INSTANCE}.{node} is at {reached:.3f} V during the push, "
                                       f"not {level + step:.3f} V")
                pushed[(edge, node, direction)] = delay(waves, opposite(edge), moment)
                raw[f"push_{edge}_{node}_{direction}_ps"] = pushed[(edge, node, direction)] * 1e12
                ramp = moment - RAMP / 2
                returns[(edge, node, direction)] = abs(at(waves, f"{INSTANCE}.{node}", ramp)
                                                       - at(reference, f"{INSTANCE}.{node}", ramp))
                raw[f"push_{edge}_{node}_{direction}_back_mv"] = returns[(edge, node, direction)] * 1e3
    return references, pushed, returns


def push_moved(references, pushed):
    """The worst push over its allowance, and where it is."""
    figure, (edge, node, direction) = judge_pushes(references, pushed)
    return figure, f"the {opposite(edge)} after {INSTANCE}.{node} pushed {direction} after the {edge}"


def push_returned(returns):
    """The pushed node furthest from its unpushed level when the next ramp starts, over RETURNED, and where."""
    figure, (edge, node, direction) = worst({key: value / RETURNED for key, value in returns.items()})
    return figure, (f"{INSTANCE}.{node} pushed {direction} after the {edge}, "
                    f"{figure * RETURNED * 1e3:.1f} mV off when the {opposite(edge)} starts")


def unmeasured(result):
    return set().union(*(voided for voided, _ in result.faults))


def lines(result):
    """The post script's output: the raw figures, then where each worst spread is and the judged figures. A judged
    figure whose energy window never closed is left out, so that its row fails."""
    out = [f"{name} = {value:.4f}" for name, value in result.raw.items()]
    out += [f"not measured: {fault}" for _, fault in result.faults]
    judged = [name for name in result.judged if name not in unmeasured(result)]
    out += [f"worst {name}: {result.worst[name]}" for name in judged]
    return out + [f"{name} = {result.judged[name]:.4f}" for name in judged]


def misses(result, corner=None):
    """The reasons a judged figure of the bench exceeds 1 or could not be measured."""
    place = f" at {corner}" if corner else ""
    found = [f"history {', '.join(sorted(voided))} not measured{place}: {fault}" for voided, fault in result.faults]
    return found + [f"history {name} {value:.3g} times its allowance{place} ({result.worst[name]})"
                    for name, value in result.judged.items() if value > 1 and name not in unmeasured(result)]


def post(folder=None, deck="run.sp", schematic=None):
    """The bench's post script, on the run folder that signoff names."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise HistoryError("no run folder: give one or set SIGNOFF_DIR")
    result = measure(folder, Path(folder) / deck, schematic)
    return result, lines(result)


def run(netlist, corner, folder):
    """The bench on a netlist at a corner, as signoff would run it, with its figures."""
    folder = Path(folder)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    deck = ngspice.bench_deck(BENCH, netlist, corner, corner.vddh)
    check_nodes(netlist, pushed_nodes(BENCH))
    ngspice.run(deck, folder, BENCH.stem)
    return measure(folder, folder / f"{BENCH.stem}.sp")


def check_nodes(netlist, pushed):
    """Every net of the netlist under test must be pushed, and every pushed node must be one of its nets. An
    extracted sub-node (net__place) is taken as its net."""
    ports = {port.lower() for port in netlist.ports()}
    nets = {node.split("__")[0] for node in internal_nodes(netlist.path, netlist.subckt)} - ports
    unpushed, absent = sorted(nets - pushed), sorted(pushed - nets)
    if unpushed:
        raise HistoryError(f"{netlist.path}: no switch of the bench pushes {INSTANCE}.{unpushed[0]}")
    if absent:
        raise HistoryError(f"{netlist.path}: the bench pushes {INSTANCE}.{absent[0]}, which is no net of the netlist")
