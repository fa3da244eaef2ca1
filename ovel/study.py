import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ovel import library, liberty, loop, ngspice, schematic, sizing, stress
from ovel.ngspice import SimulationError

CELL = "ovel_lsup_1"
STUDY = library.ROOT / "benches" / "study"
EXTRACTED = library.ROOT / "build" / "extracted" / f"{CELL}.spice"
FAST = library.ROOT / "signoff" / "ovel_fast.toml"
LEF = library.ROOT / "lef" / f"{CELL}.lef"
LOAD = 0.01              # pF, the load of the scored delay and energy
PORTS = {"a", "x", "vdd", "vddh", "vss"}
CHARACTERISED = ("tt", "ss")

# AREA ESTIMATE
CONTACTED_PITCH = 0.38   # um a finger takes beside its gate: a contact and its space to the gate on one side
WELL_ISLAND = 9.1        # um2 of every NWell at a potential of its own: 1.8 um of spacing and two enclosures, half a cell high


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    title: str

    @property
    def path(self):
        return STUDY / f"{self.name}.spice"


STAGES = (
    Stage("keepers", "today's stage with keepers and neutralising capacitance"),
    Stage("cascoded_output", "the keeper latch behind a cascoded output stage"),
    Stage("stacked_latch", "stacked latch with NMOS cascodes and PMOS floor devices"),
)


@dataclass
class Figures:
    """What one stage did at one point; a missing figure raises rather than stays empty."""
    point: str
    switches: bool
    static_na: dict                       # (supply, state) -> nA
    stress_switches: bool
    margin_mv: float
    worst: str
    edges: dict = field(default_factory=dict)     # edge -> (delay ps, {supply: fJ})


def points():
    """tt and ss of the main configuration, the contention point, sf cold and hot, and ff of the fast one."""
    main = ngspice.corners()
    skew = [corner for corner in loop.SKEW if corner.process == "sf"]
    fast = ngspice.corners(FAST)
    if "ff" not in fast:
        raise StudyError(f"{FAST}: no ff corner")
    return [main["tt"], main["ss"], loop.CONTENTION, *skew, fast["ff"]]


# WIRING ESTIMATE

def node_capacitance(path=EXTRACTED):
    """The wiring capacitance on each net of an extracted netlist, in fF, its pieces taken as one net."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no extracted netlist (make extract writes it)") from None
    totals = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        farads = ngspice.number(words[3]) if len(words) == 4 else None
        if farads is None or farads < 0:
            raise StudyError(f"{path}:{number}: not a capacitor with two nodes and a value: {line.strip()}")
        for node in words[1:3]:
            net = node.split("__")[0].lower()
            totals[net] = totals.get(net, 0.0) + farads * 1e15
    if not totals:
        raise StudyError(f"{path}: no wiring capacitance")
    return totals


def stage_nodes(text, path):
    """The internal nodes of a stage's subcircuit, in the order they first appear."""
    found = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise StudyError(f"{path}: no .subckt {CELL} ... .ends")
    ports = [port.lower() for port in found[1].split()]
    if sorted(ports) != sorted(PORTS):
        raise StudyError(f"{path}: ports {' '.join(ports)}, expected the pins of {CELL}")
    nodes = []
    for line in found[2].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        for word in [word for word in words if "=" not in word][1:-1]:
            if word.lower() not in PORTS and word.lower() not in nodes:
                nodes.append(word.lower())
    return nodes


def wiring_estimate(nodes, totals):
    """A capacitor to VSS for X and for every internal node: a node of the drawn cell keeps its own wiring, any other
    internal node gets the mean of the drawn cell's internal nodes."""
    internal = {net: value for net, value in totals.items() if net not in PORTS}
    if "x" not in totals or not internal:
        raise StudyError("the extracted netlist has no wiring on X or on any internal node")
    mean = sum(internal.values()) / len(internal)
    estimate = {"x": totals["x"]}
    estimate.update({node: internal.get(node, mean) for node in nodes})
    return estimate


def with_wiring(stage_path, totals, out):
    """The stage's netlist with the wiring estimate added before .ends, written to out."""
    try:
        text = Path(stage_path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{stage_path}: no such stage") from None
    estimate = wiring_estimate(stage_nodes(text, stage_path), totals)
    lines = ["* WIRING estimate from the extracted ovel_lsup_1"]
    lines += [f"cw_{node} {node} VSS {value:.4g}f" for node, value in estimate.items()]
    body = re.sub(r"^\.ends", "\n".join(lines) + "\n.ends", text, count=1, flags=re.M | re.I)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


# MEASUREMENT

def measure(path, corner, folder):
    """Switching, static current, stress and (at tt and ss) delay and energy of one stage netlist at one point."""
    netlist = liberty.own_netlist(CELL, path)
    folder = Path(folder)
    switches = loop.run_bench(loop.SWITCH_BENCH, netlist, corner, folder / "contention")
    static = loop.run_bench(loop.STATIC_BENCH, netlist, corner, folder / "static")
    currents = {}
    for supply in ("vdd", "vddh"):
        for state in ("low", "high"):
            currents[(supply.upper(), state)] = abs(figure(static, f"{supply}_{state}", path)) * 1e9
    report, stress_switches = stress.measure(netlist, corner, corner.vddh, folder / "stress")
    worst = report.worst()
    found = Figures(corner.name, figure(switches, "switches", path) == 1, currents, stress_switches,
                    worst.margin_mv, f"{worst.device.split('.')[-1]} {worst.pair} ({'-'.join(worst.nets)}), "
                                     f"{worst.peak_v:.3f} V")
    if corner.name in CHARACTERISED:
        for edge, (delay, energy) in loop.arcs(CELL, netlist, corner, LOAD, folder / "arcs").items():
            found.edges[edge] = (delay * 1000, energy)
    return found


def figure(printed, name, path):
    values = printed.get(name)
    if not values or not math.isfinite(values[0]):
        raise SimulationError(f"{path}: the bench printed no {name}")
    return values[0]


def devices(text, path):
    """Each kit device line of a netlist as (model, bulk net or None, {w, l, ng}) in um."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if not (model.startswith("sg13_") or model == "cap_cmim"):
            raise StudyError(f"{path}: {words[0]} is no kit transistor or MIM capacitor")
        sizes = {}
        for word in words:
            key, _, value = word.partition("=")
            if value:
                number = ngspice.number(value)
                if number is None or number <= 0:
                    raise StudyError(f"{path}: {words[0]} has {word}, which is no size")
                sizes[key.lower()] = number * 1e6 if key.lower() in ("w", "l") else number
        if "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{path}: {words[0]} needs w and l")
        found.append((model, positional[4].lower() if model.startswith("sg13_") else None, sizes))
    return found


def pitch_area(text, path):
    """um2 of every transistor's fingers at the contacted pitch, of every MIM plate, and the count of PMOS bulk nets
    other than VDD and VDDH, each an NWell island of its own."""
    transistors, plates, bulks = 0.0, 0.0, set()
    for model, bulk, sizes in devices(text, path):
        if model == "cap_cmim":
            plates += sizes["w"] * sizes["l"]
            continue
        transistors += sizes["w"] * (sizes["l"] + CONTACTED_PITCH)
        if model.endswith("pmos") and bulk not in ("vdd", "vddh"):
            bulks.add(bulk)
    return transistors, plates, len(bulks)


def drawn_ratio():
    """The drawn ovel_lsup_1's area over its own contacted-pitch area."""
    size = sizing.load(library.sizing_path(CELL))
    text = schematic.fill(library.template_path(CELL), size)
    transistors, _, _ = pitch_area(text, library.template_path(CELL))
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", LEF.read_text(), re.M)
    if not found:
        raise StudyError(f"{LEF}: no SIZE line")
    return float(found[1]) * float(found[2]) / transistors


def area_estimate(path, ratio):
    """um2 that a stage would need drawn: its transistors at the drawn cell's ratio, MIM plates and NWell islands."""
    transistors, plates, islands = pitch_area(Path(path).read_text(), path)
    return ratio * transistors + plates + WELL_ISLAND * islands


# THE STUDY

def measure_job(job):
    """A point's figures, or the reason a bench could not give them, which the report prints in their place."""
    path, corner, folder = job
    try:
        return measure(path, corner, folder)
    except (SimulationError, stress.StressError) as error:
        return f"{corner.name}: {str(error).splitlines()[0]}"


def highest_job(job):
    path, corner, folder = job
    return stress.highest_vddh(liberty.own_netlist(CELL, path), corner, folder, corner.vddh)


def run(stages, out, jobs):
    """Every stage at every point, and the highest VDDH meeting the limits at tt and ff; returns the report's lines."""
    out = Path(out)
    totals = node_capacitance()
    ratio = drawn_ratio()
    corners = points()
    netlists = {stage.name: with_wiring(stage.path, totals, out / stage.name / f"{stage.name}.spice") for stage in stages}
    measured = [(stage.name, corner) for stage in stages for corner in corners]
    searched = [(stage.name, corner) for stage in stages for corner in corners if corner.name in ("tt", "ff")]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        figures = pool.map(measure_job, [(netlists[name], corner, out / name / corner.name) for name, corner in measured])
        highest = pool.map(highest_job, [(netlists[name], corner, out / name / f"{corner.name}_vddh")
                                         for name, corner in searched])
        figures = dict(zip(measured, figures))
        highest = dict(zip(searched, highest))
    lines = []
    for stage in stages:
        rows = [figures[(stage.name, corner)] for corner in corners]
        tops = {corner.name: highest[(stage.name, corner)] for corner in corners if corner.name in ("tt", "ff")}
        lines += stage_report(stage, rows, tops, area_estimate(stage.path, ratio))
    return lines


def passes(row):
    return isinstance(row, Figures) and row.switches and row.stress_switches and row.margin_mv >= 0 and max(row.static_na.values()) <= loop.STATIC_NA


def stage_report(stage, rows, tops, area):
    verdict = "meets every row at every point" if all(passes(row) for row in rows) else "misses a row"
    highest = ", ".join(f"{name} {'none from 2.0 V' if volts is None else f'{volts:.2f} V'}" for name, volts in tops.items())
    lines = [f"## {stage.name}: {stage.title}", "",
             f"Estimated drawn area {area:.0f} um2. Highest VDDH meeting the limits: {highest}. The stage {verdict}.", "",
             "| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        if not isinstance(row, Figures):
            lines.append(f"| {row.split(':')[0]} | no figures: {row.split(': ', 1)[1]} | | | | |")
            continue
        switched = "yes" if row.switches and row.stress_switches else "no" if not row.switches else "not in the stress run"
        lines.append(f"| {row.point} | {switched} | {row.static_na[('VDD', 'low')]:.1f}, {row.static_na[('VDD', 'high')]:.1f} | "
                     f"{row.static_na[('VDDH', 'low')]:.1f}, {row.static_na[('VDDH', 'high')]:.1f} | {row.worst} | "
                     f"{row.margin_mv:.0f} |")
    lines += ["", "| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) |", "|---|---|---|---|---|"]
    for row in rows:
        if isinstance(row, Figures) and row.edges:
            rise, fall = row.edges["rise"], row.edges["fall"]
            lines.append(f"| {row.point} | {rise[0]:.0f} | {fall[0]:.0f} | {rise[1]['VDD']:.1f}, {rise[1]['VDDH']:.1f} | "
                         f"{fall[1]['VDD']:.1f}, {fall[1]['VDDH']:.1f} |")
    return lines + [""]
