import copy
import math
import os
import re
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ovel import extract, history, kit, liberty, library, ngspice, schematic, search, sizing, stress
from ovel.devices import DeviceError
from ovel.frame import HEIGHT
from ovel.ngspice import Corner, SimulationError
from ovel.sizing import SizingError

SETTINGS = library.ROOT / "limits" / "loop.toml"
RUNS = library.ROOT / "runs"
SLEW = 0.1               # ns, 20 to 80 %, the input edge of the scored delay and energy
LOADS = (liberty.LOADS[0], liberty.LOADS[-1])   # pF, the smallest and largest of the Liberty grid
STATIC_NA = 100          # nA from either supply in either settled state
LOWEST_VDD = 1.08        # V, the highest lowest VDD allowed
SWITCH_BENCH = library.ROOT / "benches" / "contention.sp"
STATIC_BENCH = library.ROOT / "benches" / "static.sp"
LOWEST_BENCH = library.ROOT / "benches" / "lowest_vdd.sp"

# TIMELINE (ns): A rises at RISE and falls at FALL, so that the fall follows a rise as it does in use; each edge's
# energy is taken from BEFORE ahead of it to BEFORE ahead of the next
RISE, FALL, STOP = 1.0, 11.0, 21.0
BEFORE = 0.1
RAMP = SLEW / 0.6        # ns from rail to rail

# GATES OF THE SEARCH
CONTENTION = Corner("contention", "ss", 1.08, 3.3, 125)
SKEW = tuple(Corner(f"{process}_{name}", process, 1.08, 3.3, temp)
             for process in ("sf", "fs") for name, temp in (("cold", -40), ("hot", 125)))

# POINTS OF THE FINAL CHECK, where signoff holds a row for the cell beyond the search's own: the history rows at tt,
# ss, sf cold and ff hot, the lowest VDD at tt and ss and at each skew corner cold and hot, stress at both VDDH at tt
# and ss, at ff cold and at sf cold and hot, and the static current at every corner, supply and temperature of the
# static rows that the search's own tt and ss runs leave out. The longest runs go first.
FINAL = (
    *(("history", corner) for corner in (
        Corner("tt", "tt", 1.2, 3.3, 25), Corner("ss", "ss", 1.08, 3.0, 125), Corner("sf_cold", "sf", 1.08, 3.3, -40),
        Corner("ff_hot", "ff", 1.32, 3.3, 125))),
    ("lowest_vdd", Corner("tt", "tt", 1.2, 3.3, 25)), ("lowest_vdd", Corner("ss", "ss", 1.08, 3.3, 125)),
    *(("lowest_vdd", Corner(f"{process}_{temp:g}c", process, 1.2, 3.3, temp))
      for process in ("tt", "sf", "fs", "ff") for temp in (-40, 125)),
    *(("stress", Corner(name, process, vdd, vddh, temp)) for name, process, vdd, vddh, temp in (
        ("tt_3v0", "tt", 1.2, 3.0, 25), ("ss_3v3", "ss", 1.08, 3.3, 125), ("ff_cold", "ff", 1.32, 3.3, -40),
        ("sf_cold", "sf", 1.08, 3.3, -40), ("sf_hot", "sf", 1.08, 3.3, 125))),
    ("static", Corner("ss_3v3", "ss", 1.08, 3.3, 125)),
    *(("static", Corner(f"{process}_{vdd:g}v_{temp:g}c", process, vdd, 3.3, temp))
      for process in ("tt", "sf", "fs", "ff") for vdd in (1.08, 1.32) for temp in (-40, 125)),
)


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    corner: str
    edge: str            # of X
    load_ff: float
    delay_ns: float
    vdd_fj: float
    vddh_fj: float


@dataclass
class Result:
    """What one candidate scored, or why it has no score."""
    feasible: bool
    reason: str = ""
    delay: tuple = ()            # ns, the worst edge over tt and ss at each load of LOADS
    energy: tuple = ()           # fJ per transition at tt, VDD plus VDDH, mean of both edges, at each load
    area: float = None           # um2
    margin: float = None         # mV, least stress margin over tt and ss
    wiring: float = None         # fF of wiring capacitance in the scored netlist
    engine: str = ""
    edges: list = field(default_factory=list)
    margins: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)    # seconds per step
    netlist: str = ""


@dataclass(frozen=True)
class Span:
    finger: tuple                # um a finger, least and greatest
    fingers: tuple = None        # least and greatest count, or None where the count stays at the start's
    step: int = 1                # between finger counts, 2 where the generator draws only odd or only even counts

    def count(self, value):
        return self.fingers[0] + self.step * int(round(value))

    def index(self, fingers):
        return (fingers - self.fingers[0]) / self.step


# SIZING

def bounds(cell, path=SETTINGS):
    """The search range of each device of a cell, from limits/loop.toml."""
    table = library.read_config(path, LoopError).get("bounds", {}).get(cell)
    if not table:
        raise LoopError(f"{path}: no [bounds.{cell}]")
    found = {}
    for device, entry in table.items():
        where = f"{path}: bounds.{cell}.{device}"
        if not isinstance(entry, dict) or "finger" not in entry or set(entry) - {"finger", "fingers", "step"}:
            raise LoopError(f"{where} must be {{finger = [least, greatest] in um, fingers = [least, greatest]}}, "
                            "with a step between counts if it is not 1")
        finger = pair(entry["finger"], where + ".finger", float)
        fingers = pair(entry["fingers"], where + ".fingers", int) if "fingers" in entry else None
        step = entry.get("step", 1)
        if isinstance(step, bool) or not isinstance(step, int) or step < 1 or (
                "step" in entry and (fingers is None or (fingers[1] - fingers[0]) % step)):
            raise LoopError(f"{where}.step must be a whole number that divides the span of fingers")
        found[device] = Span(finger, fingers, step)
    return found


def pair(span, where, kind):
    if (not isinstance(span, list) or len(span) != 2 or any(isinstance(value, bool) for value in span)
            or not all(isinstance(value, int if kind is int else (int, float)) for value in span)
            or not 0 < span[0] < span[1]):
        raise LoopError(f"{where} must be [least, greatest], least above 0 and below greatest")
    return kind(span[0]), kind(span[1])


def variables(spans):
    """The search's variables: each device's width a finger, and its finger count where that moves."""
    found = []
    for device, span in spans.items():
        found.append(search.Variable(f"{device}.finger", *span.finger))
        if span.fingers:
            found.append(search.Variable(f"{device}.fingers", 0, span.index(span.fingers[1]), integer=True))
    return found


def sizing_of(start, vector, spans):
    """The sizing at a point of the search, each finger's width snapped to 10 nm, so that the generator's centred
    shapes stay on the 5 nm grid."""
    chosen = copy.deepcopy(start)
    values = iter(vector)
    for device, span in spans.items():
        finger = min(max(next(values), span.finger[0]), span.finger[1])
        size = chosen["devices"][device]
        if span.fingers:
            size["fingers"] = span.count(next(values))
        size["w"] = int(round(finger * 100)) * 10 * size["fingers"]
    return chosen


def vector_of(start, spans):
    found = []
    for device, span in spans.items():
        size = start["devices"][device]
        finger = size["w"] / size["fingers"] / 1000
        if not span.finger[0] <= finger <= span.finger[1]:
            raise LoopError(f"{start['path']}: {device} is {finger:g} um a finger, outside its bounds "
                            f"{span.finger[0]:g} to {span.finger[1]:g}")
        found.append(finger)
        if span.fingers:
            if not span.fingers[0] <= size["fingers"] <= span.fingers[1] or span.index(size["fingers"]) % 1:
                raise LoopError(f"{start['path']}: {device} has {size['fingers']} fingers, not a count of its "
                                f"bounds {span.fingers[0]} to {span.fingers[1]} in steps of {span.step}")
            found.append(span.index(size["fingers"]))
    return found


def sizing_text(chosen, note):
    devices = {name: {"w": size["w"] / 1000, "l": size["l"] / 1000, "fingers": size["fingers"]}
               for name, size in chosen["devices"].items()}
    body = yaml.safe_dump({"cell": chosen["cell"], "load_ff": chosen["load_ff"], "devices": devices},
                          default_flow_style=None, sort_keys=False)
    return f"# {note}\n{body}"


# DRAWING AND CHECKS

def draw(chosen, folder):
    """Layout, schematic and CDL of a sizing in the candidate's folder, and its area in um2."""
    cell = chosen["cell"]
    layout, top = library.CELLS[cell]["generator"].build(chosen)
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    filled = schematic.fill(library.template_path(cell), chosen)
    (folder / f"{cell}.spice").write_text(filled)
    (folder / f"{cell}.cdl").write_text(schematic.cdl(filled))
    boundary = top.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    return gds, boundary.width() * HEIGHT / 1000


def kit_script(script, arguments, folder, log):
    python = os.environ.get("PYTHON_EXE", "python3")
    result = subprocess.run([python, str(script), *arguments], capture_output=True, text=True, cwd=folder)
    (folder / log).write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def drc(cell, gds, folder):
    script = kit.tech_path("klayout", "tech", "drc", "run_drc.py")
    _, log = kit_script(script, [f"--path={gds}", f"--topcell={cell}", f"--run_dir={folder / 'drc'}", "--mp=1",
                                 "--no_density"], folder, "drc.txt")
    if "No DRC violations" not in log:
        rules = re.findall(r"Violated rules[^\n]*", log)
        return f"drc: {rules[0] if rules else 'run_drc.py did not report a clean run'}"
    return ""


def lvs(cell, gds, folder):
    script = kit.tech_path("klayout", "tech", "lvs", "run_lvs.py")
    code, log = kit_script(script, [f"--layout={gds}", f"--netlist={folder / (cell + '.cdl')}", f"--topcell={cell}",
                                    f"--run_dir={folder / 'lvs'}", "--run_mode=deep"], folder, "lvs.txt")
    if code or "Netlists match" not in log:
        return "lvs: the layout does not match its schematic"
    return ""


# BENCHES

def run_bench(bench, netlist, corner, folder):
    return ngspice.values(ngspice.run(ngspice.bench_deck(bench, netlist, corner, corner.vddh), folder, bench.stem))


def switches(netlist, corner, folder):
    """X reaches both rails in the contention bench at a corner."""
    return run_bench(SWITCH_BENCH, netlist, corner, folder).get("switches") == [1.0]


def static(netlist, corner, folder):
    printed = run_bench(STATIC_BENCH, netlist, corner, folder)
    try:
        return max(printed["idd_vdd_na"][0], printed["idd_vddh_na"][0])
    except (KeyError, IndexError):
        raise SimulationError(f"{folder}: the static bench printed no current") from None


def lowest_vdd(netlist, corner, folder):
    """The lowest VDD down to LOWEST_VDD at which X still reaches both rails, or None if it does not switch at the
    bench's first. The bench's sweep stops at LOWEST_VDD, because below it the answer no longer decides the row."""
    deck = ngspice.bench_deck(LOWEST_BENCH, netlist, corner, corner.vddh)
    sweep = re.search(r"^while count < (\d+)$", deck, re.M)
    first = re.search(r"^\s*let supply = ([\d.]+) - ([\d.]+) \* count$", deck, re.M)
    if not sweep or not first:
        raise SimulationError(f"{LOWEST_BENCH}: no sweep of the form 'while count < N' over 'let supply = V - S * count'")
    steps = round((float(first[1]) - LOWEST_VDD) / float(first[2])) + 1
    deck = deck.replace(sweep[0], f"while count < {min(steps, int(sweep[1]))}")
    printed = ngspice.values(ngspice.run(deck, folder, LOWEST_BENCH.stem)).get("lowest_vdd_v")
    return printed[0] if printed else None


def stress_margin(netlist, corner, folder):
    """The least stress margin in mV, or None where X does not switch in the stress bench."""
    report, switched = stress.measure(netlist, corner, corner.vddh, folder)
    return report.worst().margin_mv if switched else None


# BOTH EDGES

def edge_deck(cell, netlist, corner, loads):
    """One transient a load, A rising then falling, each written to a data file."""
    arc = liberty.arcs_of(cell)[0]
    volts = liberty.pin_volts(cell, corner, arc.pin)
    lines = liberty.bench(cell, netlist, corner, f"{cell} both edges at {corner.name}")
    lines += [f"v{arc.pin} {arc.pin} 0 pwl(0 0 {RISE:g}n 0 {RISE + RAMP:.6g}n {volts:g} {FALL:g}n {volts:g} "
              f"{FALL + RAMP:.6g}n 0)",
              f"cload {arc.output} 0 1f", liberty.instance(netlist)]
    supplies = list(liberty.rails(cell, corner))
    vectors = [f"v({arc.pin})", f"v({arc.output})"] + [f"i(v{pin})" for pin in supplies]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, load in enumerate(loads):
        lines += [f"alter @cload[capacitance] = {load * 1e-12:g}",
                  f"tran {liberty.STEP / 5:g}n {STOP:g}n 0 {liberty.STEP:g}n",
                  f"wrdata load{index}.txt {' '.join(vectors)}", "destroy all", "reset"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise SimulationError(f"the run ends at {times[-1]:g} s, before {moment:g} s")


def window(times, values, start, end):
    """The samples between two moments, with the waveform's values at both ends."""
    inside = [(moment, value) for moment, value in zip(times, values) if start < moment < end]
    return ([start, *(moment for moment, _ in inside), end],
            [value_at(times, values, start), *(value for _, value in inside), value_at(times, values, end)])


def measure_edges(data, cell, corner, load):
    """Delay and energy per supply of the rise and the fall of one transient, each edge in its own window."""
    arc = liberty.arcs_of(cell)[0]
    volts = liberty.pin_volts(cell, corner, arc.pin)
    swing = liberty.pin_volts(cell, corner, arc.output)
    supplies = liberty.rails(cell, corner)
    times = data["time"]
    found = []
    for edge, start, end in (("rise", RISE, FALL), ("fall", FALL, STOP)):
        start, end = (start - BEFORE) * 1e-9, (end - BEFORE) * 1e-9
        rising = edge == "rise"
        target = swing if rising else 0.0
        settled = value_at(times, data[f"v({arc.output.lower()})"], end)
        if abs(settled - target) > liberty.SETTLED * swing:
            raise SimulationError(f"{arc.output} is at {settled:.4g} V at the end of the {edge}, not settled to "
                                  f"{target:g} V")
        span, source = window(times, data[f"v({arc.pin.lower()})"], start, end)
        moment = liberty.crossing(span, source, volts / 2, rising, last=False)
        span, output = window(times, data[f"v({arc.output.lower()})"], start, end)
        middle = liberty.crossing(span, output, swing / 2, rising, last=False)
        energy = {}
        for pin, level in supplies.items():
            span, current = window(times, data[f"i(v{pin.lower()})"], start, end)
            energy[pin] = -level * liberty.integral(span, current, current[-1]) * 1e15
        if rising:
            energy[liberty.arc_supply(arc)] -= load * 1e-12 * swing ** 2 * 1e15
        found.append(Edge(corner.name, edge, round(load * 1000, 6), (middle - moment) * 1e9, energy["VDD"],
                          energy["VDDH"]))
    return found


def edges(cell, netlist, corner, loads, folder):
    """Both edges at each load, in one ngspice process."""
    deck, vectors = edge_deck(cell, netlist, corner, loads)
    for stale in Path(folder).glob("load*.txt"):
        stale.unlink()
    ngspice.run(deck, folder, "edges")
    found = []
    for index, load in enumerate(loads):
        data = liberty.read_table(Path(folder) / f"load{index}.txt", vectors)
        try:
            found += measure_edges(data, cell, corner, load)
        except SimulationError as error:
            raise SimulationError(f"{cell} at {corner.name}, {load * 1000:g} fF: {error}") from None
    return found


def summary(found, loads=LOADS):
    """The worst delay over corners and edges, and the mean energy of both edges at tt, at each load."""
    delays, energies = [], []
    for load in loads:
        at_load = [edge for edge in found if edge.load_ff == round(load * 1000, 6)]
        typical = [edge for edge in at_load if edge.corner == "tt"]
        if sorted(edge.edge for edge in typical) != ["fall", "rise"]:
            raise LoopError(f"no rise and fall at tt and {load * 1000:g} fF among the scored edges")
        delays.append(max(edge.delay_ns for edge in at_load))
        energies.append(sum(edge.vdd_fj + edge.vddh_fj for edge in typical) / 2)
    return tuple(delays), tuple(energies)


# ONE CANDIDATE

class Clock:
    """Seconds spent in each step of a candidate."""

    def __init__(self):
        self.steps = {}

    def __call__(self, step, function, *arguments):
        start = time.monotonic()
        try:
            return function(*arguments)
        finally:
            self.steps[step] = self.steps.get(step, 0.0) + time.monotonic() - start


def scores(cell, netlist, corners, folder, clock=None):
    """The scores and stress margin of an extracted netlist, or the reason it is not feasible. The cheapest gates run
    first and the first that fails ends the candidate."""
    clock = clock or Clock()
    for corner in corners.values():
        current = clock("static", static, netlist, corner, folder / corner.name)
        if current > STATIC_NA:
            return Result(False, f"draws {current:.0f} nA settled at {corner.name}", steps=clock.steps)
    # At the scored corners the edges must settle at both rails, which is the switching check there
    for corner in (CONTENTION, *SKEW):
        if not clock("switching", switches, netlist, corner, folder / corner.name):
            return Result(False, f"does not switch at {corner.name}", steps=clock.steps)
    found = []
    for name, corner in corners.items():
        found += clock("edges", edges, cell, netlist, corner, LOADS, folder / name / "edges")
    margins = {}
    for name, corner in corners.items():
        margin = clock("stress", stress_margin, netlist, corner, folder / name / "stress")
        if margin is None:
            return Result(False, f"does not switch in the stress bench at {name}", steps=clock.steps)
        margins[name] = margin
    delay, energy = summary(found)
    return Result(True, "", delay, energy, margin=min(margins.values()), edges=found, margins=margins,
                  steps=clock.steps)


def evaluate(chosen, folder, corners=None):
    """Draws, checks, extracts and simulates one sizing in its own folder; never raises for the candidate's faults."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = chosen["cell"]
    corners = corners or ngspice.corners()
    clock = Clock()
    (folder / "sizing.yaml").write_text(sizing_text(chosen, f"candidate of ovel size {cell}"))
    chosen = {**chosen, "path": Path(os.path.relpath(folder / "sizing.yaml", library.ROOT))}
    try:
        gds, area = clock("layout", draw, chosen, folder)
    except (DeviceError, SizingError) as error:
        return Result(False, f"layout: {error}", steps=clock.steps)
    for step, check in (("lvs", lvs), ("drc", drc)):
        reason = clock(step, check, cell, gds, folder)
        if reason:
            return Result(False, reason, area=area, steps=clock.steps)
    try:
        extracted = clock("extraction", netlist_for, cell, gds, folder)
        wiring = extract.wiring_capacitance(extracted.path)
    except extract.ExtractError as error:
        return Result(False, f"extraction: {error}", area=area, steps=clock.steps)
    netlist = liberty.own_netlist(cell, extracted.path)
    try:
        result = scores(cell, netlist, corners, folder, clock)
    except (SimulationError, stress.StressError, LoopError) as error:
        return Result(False, f"simulation: {str(error).splitlines()[0]}", area=area, engine=extracted.engine,
                      steps=clock.steps)
    result.area, result.engine, result.wiring, result.netlist = area, extracted.engine, wiring, str(extracted.path)
    return result


def netlist_for(cell, gds, folder):
    return extract.extract(gds, cell, folder / f"{cell}.cdl", folder)


# FINAL CHECK

def final_point(cell, netlist_path, bench, corner, folder):
    """One point of the final check, as the reason it misses or an empty string."""
    netlist = liberty.own_netlist(cell, netlist_path)
    folder = Path(folder) / f"{bench}_{corner.name}"
    if bench == "stress":
        margin = stress_margin(netlist, corner, folder)
        if margin is None:
            return f"does not switch in the stress bench at {corner.name}"
        return f"stress margin {margin:.1f} mV at {corner.name}" if margin < 0 else ""
    if bench == "history":
        return "; ".join(history.misses(history.run(netlist, corner, folder), corner.name))
    if bench == "lowest_vdd":
        lowest = lowest_vdd(netlist, corner, folder)
        if lowest is None or lowest > LOWEST_VDD + 1e-9:
            return f"lowest VDD {'above 1.2' if lowest is None else f'{lowest:.2f}'} V at {corner.name}"
        return ""
    current = static(netlist, corner, folder)
    return f"draws {current:.0f} nA settled at {corner.name}" if current > STATIC_NA else ""


def final_job(cell, netlist_path, bench, corner, folder):
    """The work of one process of the pool; final_point is looked up there, so that a test can stand in for it."""
    return final_point(cell, netlist_path, bench, corner, folder)


def final_check(cell, result, folder, workers, points=FINAL):
    """The reasons a scored candidate misses a point of FINAL, every point run in the pool."""
    misses = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(final_job, cell, result.netlist, bench, corner, folder) for bench, corner in points]
        for job, (bench, corner) in zip(jobs, points):
            try:
                said = job.result()
            except (SimulationError, stress.StressError, history.HistoryError) as error:
                said = f"{bench} at {corner.name}: {str(error).splitlines()[0]}"
            if said:
                misses.append(said)
    return misses


# SEARCH

def as_scores(result):
    return search.Scores(result.delay, result.energy, result.area, result.margin, result.feasible, result.reason)


class Evaluator:
    """Hands each generation to a process pool, one folder per candidate, and keeps every Result."""

    def __init__(self, start, spans, folder, workers, total):
        self.start, self.spans, self.folder, self.workers, self.total = start, spans, Path(folder), workers, total
        self.results = []
        self.began = time.monotonic()

    def __call__(self, vectors):
        jobs = [(sizing_of(self.start, vector, self.spans), self.folder / f"{len(self.results) + number:03d}")
                for number, vector in enumerate(vectors)]
        found = [None] * len(jobs)
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            started = {pool.submit(candidate, chosen, place): number for number, (chosen, place) in enumerate(jobs)}
            for done, job in enumerate(as_completed(started), 1):
                number = started[job]
                try:
                    found[number] = job.result()
                except BrokenProcessPool:
                    found[number] = Result(False, "the worker crashed")
                except Exception as error:       # one candidate's crash costs that candidate only
                    found[number] = Result(False, f"crash: {type(error).__name__}: {error}")
                self.within_limits(found[number], found[0] if not self.results else self.results[0][1])
                self.progress(len(self.results) + number, len(self.results) + done, found[number])
        self.results += list(zip([chosen for chosen, _ in jobs], found))
        return [as_scores(result) for result in found]

    @staticmethod
    def within_limits(result, start):
        """Once the start meets the device limits, a candidate that misses them is infeasible."""
        if (start is not None and start is not result and start.feasible and start.margin >= 0 and result.feasible
                and result.margin < 0):
            result.feasible = False
            result.reason = f"stress: {-result.margin:.1f} mV past the device limits, where the start meets them"

    def progress(self, index, done, result):
        if result.feasible:
            said = (f"delay {'/'.join(f'{delay * 1000:.0f}' for delay in result.delay)} ps, energy "
                    f"{'/'.join(f'{energy:.1f}' for energy in result.energy)} fJ at "
                    f"{'/'.join(f'{load * 1000:g}' for load in LOADS)} fF, area {result.area:.2f} um2, "
                    f"margin {result.margin:.0f} mV, extracted by {result.engine}")
        else:
            said = f"infeasible: {result.reason}"
        elapsed = int(time.monotonic() - self.began)
        print(f"[{done:3d}/{self.total} done, {elapsed // 60} min {elapsed % 60:02d} s] candidate {index:3d}: "
              f"{said}", flush=True)


def candidate(chosen, folder):
    """The work of one process of the pool; evaluate is looked up there, so that a test can stand in for it."""
    return evaluate(chosen, folder)


def archive_columns(spans):
    names = []
    for device, span in spans.items():
        names += [f"{device}_finger_um"] + ([f"{device}_fingers"] if span.fingers else [])
    for load in LOADS:
        names += [f"delay_{load * 1000:g}ff_ns", f"energy_{load * 1000:g}ff_fj"]
    return names + ["area_um2", "margin_mv", "feasible", "reason"]


def archive_row(chosen, result, spans):
    row = {}
    for device, span in spans.items():
        size = chosen["devices"][device]
        row[f"{device}_finger_um"] = size["w"] / size["fingers"] / 1000
        if span.fingers:
            row[f"{device}_fingers"] = size["fingers"]
    for index, load in enumerate(LOADS):
        row[f"delay_{load * 1000:g}ff_ns"] = result.delay[index] if result.feasible else None
        row[f"energy_{load * 1000:g}ff_fj"] = result.energy[index] if result.feasible else None
    row.update({"area_um2": result.area, "margin_mv": result.margin, "feasible": result.feasible,
                "reason": result.reason})
    return row


def size(cell, workers, start_only=False, settings_path=SETTINGS, out=None, final=FINAL):
    """Runs the search from the cell's hand-sized start and writes the archive, the chosen sizing and its scores
    under runs/CELL; returns (chosen sizing, its Result, missed)."""
    start = sizing.load(library.sizing_path(cell))
    spans = bounds(cell, settings_path)
    settings = search.read_settings(settings_path)
    space = variables(spans)
    out = Path(out or RUNS / cell)
    total = 1 if start_only else search.check_budget(settings, len(space)) * len(settings.weights)
    evaluator = Evaluator(start, spans, out / "candidates", workers, total)
    vector = vector_of(start, spans)
    if start_only:
        evaluator([vector])
    else:
        for weights in settings.weights:
            search.search(evaluator, settings, space, vector, weights)
    results = evaluator.results
    search.write_archive(out / "pareto.csv", archive_columns(spans),
                         [archive_row(chosen, result, spans) for chosen, result in results],
                         [as_scores(result) for _, result in results])
    write_costs(out / "costs.csv", results)
    infeasible = [result.reason for _, result in results if not result.feasible]
    print(f"{len(results)} candidates, {len(results) - len(infeasible)} feasible, {len(infeasible)} infeasible")
    for reason, count in reasons(infeasible):
        print(f"  {count} x {reason}")
    first = results[0][1]
    if not first.feasible:
        raise LoopError(f"the start of {cell} is not feasible: {first.reason}")
    index, missed = 0, True
    if not start_only:
        pairs = [(number, as_scores(result)) for number, (_, result) in enumerate(results)]
        for number, _ in search.ranked(pairs[0], pairs, settings.weights[0]):
            misses = final_check(cell, results[number][1], out / "final" / f"{number:03d}", workers, final)
            if not misses:
                index, missed = number, False
                break
            print(f"candidate {number} gives way at the final check: {'; '.join(misses)}")
    chosen, result = results[index]
    if missed and not start_only:
        print(f"MISS {cell} score start {describe(first)} result {describe(result)}")
    origin = ("the start, evaluated alone" if start_only else
              "the start, as no candidate beat it" if missed else f"candidate {index} of the search")
    write_chosen(out, cell, chosen, result, origin, settings, start_only)
    print("\n".join(changes(cell, out)))
    return chosen, result, missed


def reasons(infeasible):
    """The reasons of the infeasible candidates, counted with their figures and the candidate's path left out."""
    counts = {}
    for reason in infeasible:
        key = re.sub(r"(?<![\w.])-?\d+(\.\d+)?(?![\w.])", "#", re.sub(r"\S*sizing\.yaml: ", "", reason))
        counts[key] = counts.get(key, 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


def describe(result):
    loads = "/".join(f"{load * 1000:g}" for load in LOADS)
    return (f"delay={'/'.join(f'{delay * 1000:.1f}' for delay in result.delay)}ps "
            f"energy={'/'.join(f'{energy:.2f}' for energy in result.energy)}fJ@{loads}fF area={result.area:.3f}um2 "
            f"margin={result.margin:.1f}mV")


def write_costs(path, results):
    steps = ["layout", "drc", "lvs", "extraction", "static", "switching", "edges", "stress"]
    lines = ["index,feasible," + ",".join(f"{step}_s" for step in steps)]
    for index, (_, result) in enumerate(results):
        lines.append(f"{index},{int(result.feasible)}," +
                     ",".join(f"{result.steps[step]:.2f}" if step in result.steps else "" for step in steps))
    path.write_text("\n".join(lines) + "\n")


# SCORES FILE

def write_chosen(out, cell, chosen, result, origin, settings, start_only):
    note = f"generated by ovel size {cell}: {origin}; do not edit"
    (out / "chosen.yaml").write_text(sizing_text(chosen, note))
    run = ("the start alone" if start_only else
           f"seed {settings.seed}, population {settings.population}, {settings.generations} generations, "
           f"reach {settings.reach:g}, recombination {settings.recombination:g}, "
           f"weights {[list(vector) for vector in settings.weights]}")
    (out / "scores.toml").write_text(scores_text(note, chosen, result, run))


def scores_text(note, chosen, result, run):
    lines = [f"# {note}", f'engine = "{result.engine}"', f'run = "{run}"',
             f"loads_ff = [{', '.join(f'{load * 1000:g}' for load in LOADS)}]",
             f"area = {result.area:.6g}", f"wiring = {result.wiring:.6g}", "", "[sizing]"]
    for name, size in chosen["devices"].items():
        lines.append(f"{name} = {{w = {size['w'] / 1000:g}, l = {size['l'] / 1000:g}, fingers = {size['fingers']}}}")
    lines += ["", "[margin_mv]"] + [f"{name} = {margin:.6g}" for name, margin in result.margins.items()]
    for edge in result.edges:
        lines += ["", "[[edge]]", f'corner = "{edge.corner}"', f'edge = "{edge.edge}"', f"load_ff = {edge.load_ff:g}",
                  f"delay_ns = {edge.delay_ns:.6g}", f"vdd_fj = {edge.vdd_fj:.6g}", f"vddh_fj = {edge.vddh_fj:.6g}"]
    return "\n".join(lines) + "\n"


def read_scores(path):
    """A scores file as (its sizing table, its edges, the rest), every field checked."""
    path = Path(path)
    if not path.exists():
        raise LoopError(f"{path}: no scores; ovel size writes them")
    table = library.read_config(path, LoopError)
    for key in ("engine", "run"):
        if not isinstance(table.get(key), str):
            raise LoopError(f"{path}: no text for {key}")
    for key in ("area", "wiring"):
        if not number(table.get(key)):
            raise LoopError(f"{path}: no number for {key}")
    if table.get("loads_ff") != [round(load * 1000, 6) for load in LOADS]:
        raise LoopError(f"{path}: loads_ff must be {[load * 1000 for load in LOADS]}, the loads the loop scores")
    if not isinstance(table.get("sizing"), dict) or not table["sizing"]:
        raise LoopError(f"{path}: no [sizing] table naming the sizing it scored")
    found = []
    for number_, entry in enumerate(table.get("edge", []), 1):
        try:
            found.append(Edge(entry["corner"], entry["edge"], entry["load_ff"], entry["delay_ns"], entry["vdd_fj"],
                              entry["vddh_fj"]))
        except (KeyError, TypeError):
            raise LoopError(f"{path}: edge {number_} lacks corner, edge, load_ff, delay_ns, vdd_fj or vddh_fj") from None
        if not all(number(value) for value in (entry["load_ff"], entry["delay_ns"], entry["vdd_fj"], entry["vddh_fj"])):
            raise LoopError(f"{path}: edge {number_} holds a value that is no finite number")
    try:
        summary(found)
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None
    return table["sizing"], found, table


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def same_sizing(table, chosen):
    """Whether a scores file's [sizing] table is exactly a sizing."""
    mine = {name: {"w": size["w"] / 1000, "l": size["l"] / 1000, "fingers": size["fingers"]}
            for name, size in chosen["devices"].items()}
    return table == mine


# ADOPTION

def changes(cell, out):
    """How a run's result differs from the committed sizing and scores, as lines."""
    folder = library.folder(cell)
    committed = library.drawn_sizing(cell)
    mine = sizing.load(out / "chosen.yaml")
    theirs = sizing.load(committed)
    lines = [f"against {os.path.relpath(committed, library.ROOT)}:"]
    for name, size in mine["devices"].items():
        other = theirs["devices"].get(name)
        if other != size:
            was = "absent" if other is None else f"{other['w'] / 1000:g} um in {other['fingers']}"
            lines.append(f"  {name}: {was} -> {size['w'] / 1000:g} um in {size['fingers']}")
    if len(lines) == 1:
        lines.append("  the same sizing")
    if (folder / "scores.toml").exists():
        _, new, _ = read_scores(out / "scores.toml")
        _, old, _ = read_scores(folder / "scores.toml")
        for name, (before, after) in zip(("delay (ns)", "energy (fJ)"), zip(summary(old), summary(new))):
            lines.append(f"  {name} at {'/'.join(f'{load * 1000:g}' for load in LOADS)} fF: "
                         f"{'/'.join(f'{value:.4g}' for value in before)} -> {'/'.join(f'{value:.4g}' for value in after)}")
    return lines


def adopt(cell, out=None):
    """Copies a run's chosen sizing and scores into cells/CELL, refusing one that the fallback extractor scored."""
    out = Path(out or RUNS / cell)
    try:
        chosen = sizing.load(out / "chosen.yaml")
    except SizingError as error:
        raise LoopError(f"nothing to adopt: {error}") from None
    table, _, scores = read_scores(out / "scores.toml")
    if scores["engine"] != "kpex":
        raise LoopError(f"{out / 'scores.toml'}: scored on {scores['engine']}'s netlist, the fallback extractor's; "
                        "only a kpex-scored result is adopted")
    if not same_sizing(table, chosen):
        raise LoopError(f"{out / 'scores.toml'}: its [sizing] is not {out / 'chosen.yaml'}")
    folder = library.folder(cell)
    note = f"adopted by ovel adopt {cell} from {os.path.relpath(out, library.ROOT)}"
    for name in ("chosen.yaml", "scores.toml"):
        text = (out / name).read_text()
        first, rest = text.split("\n", 1)
        (folder / name).write_text(f"# {note}; {first[2:]}\n{rest}")
    return [f"{os.path.relpath(folder / name, library.ROOT)} {note}" for name in ("chosen.yaml", "scores.toml")]

