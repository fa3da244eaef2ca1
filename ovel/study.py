import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ovel import extract, library, liberty, loop, ngspice, schematic, sizing, stress
from ovel.frame import HEIGHT
from ovel.ngspice import SimulationError

CELL = "ovel_lsup_1"
STUDY = library.ROOT / "benches" / "study"
EXTRACTED = library.ROOT / "build" / "extracted" / f"{CELL}.spice"
FAST = library.ROOT / "signoff" / "ovel_fast.toml"
SKEW = library.ROOT / "signoff" / "ovel_skew.toml"
LEF = library.ROOT / "lef" / f"{CELL}.lef"
DC_BENCH = STUDY / "dc_low.sp"
HISTORY_BENCH = STUDY / "history.sp"
VDD_OFF_BENCH = STUDY / "vdd_off.sp"
HISTORIES = ("fall_dc_ps", "fall_repeat_ps", "fall_after_low_ps")
HEIGHT_UM = HEIGHT / 1000
LOAD = 0.01              # pF, the load of the scored delay and energy
PORTS = {"a", "x", "vdd", "vddh", "vss"}
CHARACTERISED = ("tt", "ss")

# AREA ESTIMATE
CONTACTED_PITCH = 0.38   # um a finger takes beside its gate: a contact and its space to the gate on one side
FRAME_WIDTH = 4.9        # um every shifter spends on a VDD NWell piece at each side and the VDDH well's two 1.8 um gaps
ISLAND_WIDTH = 2.42      # um more for each NWell at a potential of its own: NW.b1 and two NW.c1 enclosures


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    title: str

    @property
    def path(self):
        return STUDY / f"{self.name}.spice"


class Present(Stage):
    """The library's own schematic, filled in from its sizing file, as the study's reference."""

    def write(self, out):
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(schematic.fill(library.template_path(CELL), sizing.load(library.sizing_path(CELL))))
        return out


STAGES = (
    Present("present", "the library's ovel_lsup_1, from its schematic and sizing"),
    Stage("keepers", "today's stage with NMOS keepers on the latch"),
    Stage("cascoded_output", "the keeper latch behind a cascoded output stage"),
    Stage("stacked_latch", "stacked latch with NMOS cascodes and PMOS floor devices at VDD"),
    Stage("kicked_latch", "stacked latch whose P nodes follow their D nodes through MIM, with P clamps"),
    Stage("boosted_latch", "stacked latch with boosted cascode gates and kicked floor gates"),
    Stage("rested_latch", "kicked latch whose P nodes rest on VDD through a PMOS switch gated by D"),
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
    thick_margin_mv: float
    worst_thick: str


def points():
    """tt and ss of the main configuration, the contention point, sf cold and hot, ff cold of the fast configuration
    and ff hot of the skew one, where leakage is largest."""
    main = ngspice.corners()
    skew = [corner for corner in loop.SKEW if corner.process == "sf"]
    fast = ngspice.corners(FAST)
    leaky = ngspice.corners(SKEW)
    if "ff" not in fast or "ff" not in leaky:
        raise StudyError(f"{FAST} and {SKEW} each need an ff corner")
    hot = leaky["ff"]
    return [main["tt"], main["ss"], loop.CONTENTION, *skew, fast["ff"],
            ngspice.Corner("ff_hot", hot.process, hot.vdd, hot.vddh, hot.temp)]


# WIRING ESTIMATE

def node_capacitance(path=EXTRACTED):
    """The wiring capacitance on each net of an extracted netlist, in fF, its pieces taken as one net."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: no extracted netlist (make extract writes it)")
    try:
        found = extract.capacitors(path)
    except extract.ExtractError as error:
        raise StudyError(f"not a capacitor with two nodes and a value: {error}") from None
    totals = {}
    for first, second, value in found:
        if value < 0:
            raise StudyError(f"{path}: not a capacitor with two nodes and a value: {first} {second} {value:g} fF")
        for node in (first, second):
            net = node.split("__")[0].lower()
            totals[net] = totals.get(net, 0.0) + value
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
    """Switching, static current and stress of one stage netlist at one point."""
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
    thick = [finding for finding in report.findings if finding.model.startswith("sg13_hv_")]
    if not thick:
        raise StudyError(f"{path}: no thick-oxide device")
    worst_thick = min(thick, key=lambda finding: (finding.margin_mv, finding.device, finding.pair))
    return Figures(corner.name, figure(switches, "switches", path) == 1, currents, stress_switches, worst.margin_mv,
                   pair_text(worst), worst_thick.margin_mv, pair_text(worst_thick))


def pair_text(finding):
    return f"{finding.device.split('.')[-1]} {finding.pair} ({'-'.join(finding.nets)}), {finding.peak_v:.3f} V"


def edges(path, corner, folder):
    """Delay (ps) and energy per supply (fJ) of both output edges at a 100 ps input edge into LOAD."""
    netlist = liberty.own_netlist(CELL, path)
    found = {}
    for arc in liberty.arcs_of(CELL):
        point = liberty.run_arc(arc, netlist, corner, [(loop.SLEW, LOAD)], {}, Path(folder) / "arcs" / arc.name)
        delay, energy = point[(loop.SLEW, LOAD)].delay, point[(loop.SLEW, LOAD)].energy
        found[arc.edge] = (delay * 1000, {pin: value * 1000 for pin, value in energy.items()})
    return found


def figure(printed, name, path):
    values = printed.get(name)
    if not values or not math.isfinite(values[0]):
        raise SimulationError(f"{path}: the bench printed no {name}")
    return values[0]


def devices(text, path):
    """Each kit device line of a netlist as (model, bulk net or None, {w, l, ng}) in um. An extracted netlist's other
    instance parameters (ad, pd, pre_layout) are passed over, and its net pieces are taken as one net."""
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
            if value and key.lower() in ("w", "l", "ng"):
                number = ngspice.number(value)
                if number is None or number <= 0:
                    raise StudyError(f"{path}: {words[0]} has {word}, which is no size")
                sizes[key.lower()] = number * 1e6 if key.lower() in ("w", "l") else number
        if "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{path}: {words[0]} needs w and l")
        bulk = positional[4].split("__")[0].lower() if model.startswith("sg13_") else None
        found.append((model, bulk, sizes))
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


def drawn_band(extracted=EXTRACTED, lef=LEF):
    """um2 of contacted-pitch area the drawn ovel_lsup_1 holds per um of width beyond the frame's fixed width and its
    own NWell islands, from its extracted netlist and its LEF outline."""
    if not Path(extracted).is_file():
        raise StudyError(f"{extracted}: no extracted netlist (make extract writes it)")
    # The devices are read from the drawing rather than the schematic, which may already hold devices not yet drawn
    transistors, _, islands = pitch_area(Path(extracted).read_text(), extracted)
    found = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.M)
    if not found:
        raise StudyError(f"{lef}: no SIZE line")
    # area_estimate adds ISLAND_WIDTH for every island of a stage, so the drawn cell's own islands are left out here
    return transistors / (float(found[1]) - FRAME_WIDTH - islands * ISLAND_WIDTH)


def area_estimate(path, band):
    """um2 that a stage would need drawn: the frame's fixed width, its transistors at the drawn cell's density and
    its NWell islands, 7.56 um high; MIM plates sit above the devices and count only where they need more."""
    transistors, plates, islands = pitch_area(Path(path).read_text(), path)
    area = HEIGHT_UM * (FRAME_WIDTH + transistors / band + islands * ISLAND_WIDTH)
    return max(area, plates)


# THE STUDY

def measure_job(job):
    """A point's figures, or the reason a bench could not give them, which the report prints in their place."""
    measure_or_edges, path, corner, folder = job
    try:
        return measure_or_edges(path, corner, folder)
    except (SimulationError, stress.StressError) as error:
        return f"{corner.name}: {str(error).splitlines()[0]}"


def highest_job(job):
    """The highest VDDH meeting the limits, searched from 2.0 V, or from the library's lowest VDDH where the stage
    does not switch at 2.0 V; None where it fails there too."""
    path, corner, folder, lowest = job
    netlist = liberty.own_netlist(CELL, path)
    found = stress.highest_vddh(netlist, corner, folder, corner.vddh)
    return found if found is not None else stress.highest_vddh(netlist, corner, folder, corner.vddh, lowest)


def run(stages, out, jobs):
    """Every stage at every point, and the highest VDDH meeting the limits at tt and ff; returns the report's lines."""
    out = Path(out)
    totals = node_capacitance()
    band = drawn_band()
    corners = points()
    sources = {stage.name: stage.write(out / stage.name / "source.spice") if isinstance(stage, Present) else stage.path
               for stage in stages}
    netlists = {name: with_wiring(path, totals, out / name / f"{name}.spice") for name, path in sources.items()}
    measured = [(stage.name, corner) for stage in stages for corner in corners]
    timed = [(stage.name, corner) for stage in stages for corner in corners if corner.name in CHARACTERISED]
    searched = [(stage.name, corner) for stage in stages for corner in corners if corner.name in ("tt", "ff")]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        figures = pool.map(measure_job, [(measure, netlists[name], corner, out / name / corner.name)
                                         for name, corner in measured])
        timings = pool.map(measure_job, [(edges, netlists[name], corner, out / name / corner.name)
                                         for name, corner in timed])
        histories = pool.map(measure_job, [(history, netlists[name], corner, out / name / corner.name / "history")
                                           for name, corner in timed])
        offs = pool.map(measure_job, [(vdd_off, netlists[stage.name], corners[0], out / stage.name / "vdd_off")
                                      for stage in stages])
        lowest = corners[1].vddh
        highest = pool.map(highest_job, [(netlists[name], corner, out / name / f"{corner.name}_vddh", lowest)
                                         for name, corner in searched])
        figures = dict(zip(measured, figures))
        timings = dict(zip(timed, timings))
        histories = dict(zip(timed, histories))
        offs = dict(zip([stage.name for stage in stages], offs))
        highest = dict(zip(searched, highest))
    lines = []
    for stage in stages:
        rows = [figures[(stage.name, corner)] for corner in corners]
        times = {corner.name: (timings[(stage.name, corner)], histories[(stage.name, corner)])
                 for corner in corners if corner.name in CHARACTERISED}
        tops = {corner.name: highest[(stage.name, corner)] for corner in corners if corner.name in ("tt", "ff")}
        lines += stage_report(stage, rows, times, tops, offs[stage.name], area_estimate(sources[stage.name], band))
    return lines


def passes(row):
    return (isinstance(row, Figures) and row.switches and row.stress_switches and row.margin_mv >= 0
            and max(row.static_na.values()) <= loop.STATIC_NA)


def stage_report(stage, rows, times, tops, off, area):
    verdict = "meets every row at every point" if all(passes(row) for row in rows) else "misses a row"
    highest = ", ".join(f"{name} {'none' if volts is None else f'{volts:.3f} V'}" for name, volts in tops.items())
    off = off if isinstance(off, str) else f"{pair_text(off)}, {round(off.margin_mv) or 0:.0f} mV inside"
    lines = [f"## {stage.name}: {stage.title}", "",
             f"Estimated drawn area {area:.0f} um2. Highest VDDH meeting the limits: {highest}. The stage {verdict}.",
             f"With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is {off}.", "",
             "| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | "
             "Worst thick-oxide pair | Margin (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if not isinstance(row, Figures):
            lines.append(f"| {row.split(':')[0]} | no figures: {row.split(': ', 1)[1]} | | | | | | |")
            continue
        switched = "yes" if row.switches and row.stress_switches else "no" if not row.switches else "not in the stress run"
        lines.append(f"| {row.point} | {switched} | {row.static_na[('VDD', 'low')]:.1f}, {row.static_na[('VDD', 'high')]:.1f} | "
                     f"{row.static_na[('VDDH', 'low')]:.1f}, {row.static_na[('VDDH', 'high')]:.1f} | {row.worst} | "
                     f"{row.margin_mv:.0f} | {row.worst_thick} | {row.thick_margin_mv:.0f} |")
    lines += ["", "| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | "
              "Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |",
              "|---|---|---|---|---|---|---|"]
    for name, (timing, after) in times.items():
        if isinstance(timing, dict):
            rise, fall = timing["rise"], timing["fall"]
            cells = (f"{rise[0]:.0f} | {fall[0]:.0f} | {rise[1]['VDD']:.1f}, {rise[1]['VDDH']:.1f} | "
                     f"{fall[1]['VDD']:.1f}, {fall[1]['VDDH']:.1f}")
        else:
            cells = f"no figures: {timing.split(': ', 1)[1]} | | | "
        if isinstance(after, tuple):
            delays, spread = after
            cells += f" | {', '.join(f'{delays[key]:.0f}' for key in HISTORIES)} | {spread:.0f}"
        else:
            cells += f" | no figures: {after.split(': ', 1)[1]} |"
        lines.append(f"| {name} | {cells} |")
    return lines + [""]


# DC POINT

def judged(bench, path, corner, folder):
    """The stress check's report on a bench that writes its node voltages to stress.raw."""
    folder = Path(folder)
    (folder / stress.RAW).unlink(missing_ok=True)
    ngspice.run(ngspice.bench_deck(bench, liberty.own_netlist(CELL, path), corner, corner.vddh), folder, bench.stem)
    return stress.check(folder / f"{bench.stem}.sp", folder / stress.RAW)


def dc_point(path, corner, folder):
    """Every judged terminal pair of a stage settled with A low, as {(device, pair): volts}."""
    report = judged(DC_BENCH, path, corner, folder)
    return {(finding.device.split(".")[-1], finding.pair): finding.peak_v for finding in report.findings}


# HISTORY AND VDD OFF

def history(path, corner, folder):
    """The fall delay (ps) from the DC point with A high, after 10 ns high following 10 ns low, and after 10 ns high
    from the DC point with A low, with their spread in % of the least."""
    netlist = liberty.own_netlist(CELL, path)
    printed = loop.run_bench(HISTORY_BENCH, netlist, corner, Path(folder))
    delays = {name: figure(printed, name, path) for name in HISTORIES}
    if min(delays.values()) <= 0:
        raise SimulationError(f"{path}: a fall delay of the history bench is not positive: {delays}")
    return delays, 100 * (max(delays.values()) - min(delays.values())) / min(delays.values())


def vdd_off(path, corner, folder):
    """The worst terminal pair while VDD is ramped to 0 V with VDDH held, A high and A low, as a stress finding."""
    return judged(VDD_OFF_BENCH, path, corner, folder).worst()
