import copy
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ovel import extract, kit, liberty, library, ngspice, schematic, search, sizing, stress
from ovel.devices import DeviceError
from ovel.frame import HEIGHT
from ovel.ngspice import SimulationError
from ovel.sizing import SizingError

SETTINGS = library.ROOT / "limits" / "loop.toml"
RUNS = library.ROOT / "runs"
SLEW = 0.1               # ns, 20 to 80 %, the input edge of the scored delay and energy
CONTENTION = ngspice.Corner("contention", "ss", 1.08, 3.3, 125)
SKEW = tuple(ngspice.Corner(f"{process}_{name}", process, 1.08, 3.3, temp)
             for process in ("sf", "fs") for name, temp in (("cold", -40), ("hot", 125)))
STATIC_NA = 100          # nA from either supply in either settled state
SWITCH_BENCH = library.ROOT / "benches" / "contention.sp"
STATIC_BENCH = library.ROOT / "benches" / "static.sp"


class LoopError(RuntimeError):
    pass


@dataclass
class Result:
    """What one candidate scored, or why it has no score."""
    feasible: bool
    reason: str = ""
    delay: float = None          # ns, worst edge over tt and ss
    energy: float = None         # fJ per transition at tt, VDD plus VDDH, mean of both edges
    energy_vdd: float = None
    energy_vddh: float = None
    area: float = None           # um2
    margin: float = None         # mV, least stress margin over tt and ss
    wiring: float = None         # fF of wiring capacitance in the scored netlist
    engine: str = ""
    figures: dict = field(default_factory=dict)


# SIZING

def bounds(cell, path=SETTINGS):
    """The search range of each device width of a cell, in um, from limits/loop.toml."""
    table = library.read_config(path, LoopError).get("bounds", {}).get(cell)
    if not table:
        raise LoopError(f"{path}: no [bounds.{cell}]")
    found = {}
    for device, span in table.items():
        if (not isinstance(span, list) or len(span) != 2 or not all(isinstance(value, (int, float)) for value in span)
                or not 0 < span[0] < span[1]):
            raise LoopError(f"{path}: bounds.{cell}.{device} must be [least, greatest] in um")
        found[device] = (float(span[0]), float(span[1]))
    return found


def widths_of(start, vector, spans):
    """The sizing for a point of the unit cube, each finger's width snapped to 10 nm, so that the generator's
    centred shapes stay on the 5 nm grid."""
    chosen = copy.deepcopy(start)
    for value, (device, (least, greatest)) in zip(vector, spans.items()):
        fingers = chosen["devices"][device]["fingers"]
        step = 10 * fingers
        nm = (least + min(max(value, 0.0), 1.0) * (greatest - least)) * 1000
        chosen["devices"][device]["w"] = int(round(nm / step)) * step
    return chosen


def vector_of(start, spans):
    found = []
    for device, (least, greatest) in spans.items():
        width = start["devices"][device]["w"] / 1000
        if not least <= width <= greatest:
            raise LoopError(f"{start['path']}: {device}.w = {width:g} um lies outside its bounds {least:g} to {greatest:g}")
        found.append((width - least) / (greatest - least))
    return found


def sizing_text(chosen, note):
    devices = {name: {"w": size["w"] / 1000, "l": size["l"] / 1000, "fingers": size["fingers"]}
               for name, size in chosen["devices"].items()}
    body = yaml.safe_dump({"cell": chosen["cell"], "load_ff": chosen["load_ff"], "devices": devices},
                          default_flow_style=None, sort_keys=False)
    return f"# {note}\n{body}"


# DRAWING AND CHECKS

def draw(chosen, folder):
    """Layout, schematic and CDL of a sizing in the candidate's folder."""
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


# SIMULATION

def switches(netlist, corner, folder):
    """X reaches both rails in the contention bench at a corner."""
    printed = run_bench(SWITCH_BENCH, netlist, corner, folder)
    return printed.get("switches") == [1.0]


def static(netlist, corner, folder):
    printed = run_bench(STATIC_BENCH, netlist, corner, folder)
    return max(printed["idd_vdd_na"][0], printed["idd_vddh_na"][0])


def run_bench(bench, netlist, corner, folder):
    return ngspice.values(ngspice.run(ngspice.bench_deck(bench, netlist, corner, corner.vddh), folder, bench.stem))


def arcs(cell, netlist, corner, load, folder):
    """Delay (ns) and energy per supply (fJ) of both edges at SLEW and the sizing's load."""
    found = {}
    for arc in liberty.arcs_of(cell):
        point = liberty.run_arc(arc, netlist, corner, [(SLEW, load)], {}, folder / arc.name)[(SLEW, load)]
        found[arc.edge] = (point.delay, {pin: energy * 1000 for pin, energy in point.energy.items()})
    return found


def scores(cell, netlist, corners, load, folder):
    """The three scores and the stress margin of an extracted netlist, or the reason it is not feasible."""
    for corner in [*corners.values(), CONTENTION, *SKEW]:
        if not switches(netlist, corner, folder / corner.name):
            return Result(False, f"does not switch at {corner.name}")
    for corner in corners.values():
        current = static(netlist, corner, folder / corner.name)
        if current > STATIC_NA:
            return Result(False, f"draws {current:.0f} nA settled at {corner.name}")
    edges = {name: arcs(cell, netlist, corner, load, folder / name) for name, corner in corners.items()}
    delay = max(delay for corner in edges.values() for delay, _ in corner.values())
    typical = edges["tt"]
    energy = {pin: sum(parts[pin] for _, parts in typical.values()) / len(typical) for pin in ("VDD", "VDDH")}
    margins = {}
    for name, corner in corners.items():
        report, switched = stress.measure(netlist, corner, corner.vddh, folder / name / "stress")
        if not switched:
            return Result(False, f"does not switch in the stress bench at {name}")
        margins[name] = report.worst().margin_mv
    figures = {f"{name}_{edge}_ns": values[0] for name, corner in edges.items() for edge, values in corner.items()}
    figures.update({f"margin_{name}_mv": margin for name, margin in margins.items()})
    return Result(True, "", delay, energy["VDD"] + energy["VDDH"], energy["VDD"], energy["VDDH"],
                  margin=min(margins.values()), figures=figures)


# ONE CANDIDATE

def evaluate(chosen, folder, corners=None):
    """Draws, checks, extracts and simulates one sizing in its own folder; never raises for the candidate's faults."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = chosen["cell"]
    corners = corners or ngspice.corners()
    (folder / "sizing.yaml").write_text(sizing_text(chosen, f"candidate of ovel size {cell}"))
    chosen = {**chosen, "path": Path(os.path.relpath(folder / "sizing.yaml", library.ROOT))}
    try:
        gds, area = draw(chosen, folder)
    except (DeviceError, SizingError) as error:
        return Result(False, f"layout: {error}")
    for check in (drc, lvs):
        reason = check(cell, gds, folder)
        if reason:
            return Result(False, reason, area=area)
    try:
        extracted = netlist_for(cell, gds, folder)
        wiring = extract.wiring_capacitance(extracted.path)
    except extract.ExtractError as error:
        return Result(False, f"extraction: {error}", area=area)
    netlist = liberty.own_netlist(cell, extracted.path)
    try:
        result = scores(cell, netlist, corners, chosen["load_ff"] * 1e-3, folder)
    except (SimulationError, stress.StressError) as error:
        return Result(False, f"simulation: {str(error).splitlines()[0]}", area=area, engine=extracted.engine)
    result.area = area
    result.engine = extracted.engine
    result.wiring = wiring
    return result


def netlist_for(cell, gds, folder):
    return extract.extract(gds, cell, folder / f"{cell}.cdl", folder)


# SEARCH

def as_scores(result):
    return search.Scores(result.delay, result.energy, result.area, result.margin, result.feasible, result.reason)


class Evaluator:
    """Hands each generation to a process pool, one folder per candidate, and keeps every Result."""

    def __init__(self, start, spans, folder, workers):
        self.start, self.spans, self.folder, self.workers = start, spans, Path(folder), workers
        self.results = []

    def __call__(self, vectors):
        jobs = [(widths_of(self.start, vector, self.spans), self.folder / f"{len(self.results) + number:03d}")
                for number, vector in enumerate(vectors)]
        found = [None] * len(jobs)
        with ProcessPoolExecutor(max_workers=self.workers) as pool:
            started = {pool.submit(candidate, chosen, place): number for number, (chosen, place) in enumerate(jobs)}
            for job in as_completed(started):
                number = started[job]
                try:
                    found[number] = job.result()
                except BrokenProcessPool:
                    found[number] = Result(False, "the worker crashed")
                except Exception as error:       # one candidate's crash costs that candidate only
                    found[number] = Result(False, f"crash: {type(error).__name__}: {error}")
                self.progress(len(self.results) + number, found[number])
        self.results += list(zip([chosen for chosen, _ in jobs], found))
        return [as_scores(result) for result in found]

    def progress(self, index, result):
        if result.feasible:
            said = (f"delay {result.delay * 1000:.0f} ps, energy {result.energy:.1f} fJ, area {result.area:.2f} um2, "
                    f"margin {result.margin:.0f} mV, extracted by {result.engine}")
        else:
            said = f"infeasible: {result.reason}"
        print(f"candidate {index:3d}: {said}", flush=True)


def candidate(chosen, folder):
    """The work of one process of the pool; evaluate is looked up there, so that a test can stand in for it."""
    return evaluate(chosen, folder)


def archive_row(chosen, result, spans):
    row = {device: chosen["devices"][device]["w"] / 1000 for device in spans}
    row.update({"delay_ns": result.delay, "energy_fj": result.energy, "energy_vdd_fj": result.energy_vdd,
                "energy_vddh_fj": result.energy_vddh, "area_um2": result.area, "margin_mv": result.margin,
                "feasible": result.feasible, "reason": result.reason})
    return row


def size(cell, workers, start_only=False, settings_path=SETTINGS, out=None):
    """Runs the search from the cell's hand-sized start, writes the archive and commits the chosen point beside the
    start; returns (chosen sizing, its Result, missed)."""
    start = sizing.load(library.sizing_path(cell))
    spans = bounds(cell, settings_path)
    settings = search.read_settings(settings_path)
    out = Path(out or RUNS / cell)
    evaluator = Evaluator(start, spans, out / "candidates", workers)
    vector = vector_of(start, spans)
    if start_only:
        evaluator([vector])
    else:
        for weights in settings.weights:
            search.search(evaluator, settings, vector, weights)
    results = evaluator.results
    search.write_archive(out / "pareto.csv", [archive_row(chosen, result, spans) for chosen, result in results],
                         list(spans))
    infeasible = sum(not result.feasible for _, result in results)
    print(f"{len(results)} candidates, {len(results) - infeasible} feasible, {infeasible} infeasible")
    first = results[0]
    if not first[1].feasible:
        raise LoopError(f"the start of {cell} is not feasible: {first[1].reason}")
    pairs = [(index, as_scores(result)) for index, (_, result) in enumerate(results)]
    (index, _), missed = search.choose(pairs[0], pairs, settings.weights[0])
    chosen, result = results[index]
    if missed and not start_only:
        print(f"MISS {cell} score start {describe(first[1])} result {describe(result)}")
    write_chosen(cell, chosen, result, "the start, evaluated alone" if start_only else
                 ("the start, as no candidate beat it" if missed else f"candidate {index} of the search"))
    return chosen, result, missed


def describe(result):
    return (f"delay={result.delay * 1000:.1f}ps energy={result.energy:.2f}fJ area={result.area:.3f}um2 "
            f"margin={result.margin:.1f}mV")


def write_chosen(cell, chosen, result, origin):
    folder = library.folder(cell)
    note = f"generated by ovel size {cell}: {origin}; do not edit"
    (folder / "chosen.yaml").write_text(sizing_text(chosen, note))
    lines = [f"# {note}", f'engine = "{result.engine}"']
    for key in ("delay", "energy", "energy_vdd", "energy_vddh", "area", "margin", "wiring"):
        lines.append(f"{key} = {getattr(result, key):.6g}")
    lines += [f"{key} = {value:.6g}" for key, value in sorted(result.figures.items())]
    (folder / "scores.toml").write_text("\n".join(lines) + "\n")
