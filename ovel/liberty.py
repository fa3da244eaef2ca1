import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ovel import lef, library, ngspice
from ovel.ngspice import SimulationError

# GRID
SLEWS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6)      # ns, input transition from 20 to 80 %
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1)     # pF
BEND = 0.03              # a middle point this far off the chord of its neighbours gets midpoints either side
EXTRA = 3                # at most this many midpoints on each axis
QUICK_SLEW = 0.05        # ns, where input capacitance is read, at the lightest load

# THRESHOLDS (fractions of the swing, derate 1)
THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# TRANSIENT
# Every arc starts from the state the opposite edge leaves: the run starts at the DC point with the input at the level
# the measured edge ends at, applies the opposite edge (same slew and load) LEAD after the start, holds HOLD, then
# applies the measured edge. The DC point is the settled state after the measured edge, so its supply currents are
# the leakage that the energy meter subtracts.
LEAD = 0.2               # ns of settled input before each ramp; the energy window opens this long before the measured one
HOLD = 10.0              # ns from the end of the opposite edge's ramp to the start of the measured edge's ramp
RUN = 30.0               # ns the run goes on after the measured ramp ends
STEP = 0.005             # ns, largest time step

# ENERGY METER
# A supply's window closes once its current is back within RATIO of the settled leakage, or within FLOOR of it where
# that is larger, and not before WINDOW after the measured ramp ends. The current must then stay there for CONFIRM
# before the run ends, or the arc fails. FLOOR is there because 1 % of a pA-scale leakage is not reachable. Before the
# output stack's middle nodes had their rest devices, VDDH drew a subthreshold tail falling as 1/t, tens of nA 10 ns
# after the edge and still 1 to 5 nA after 200 ns, which reaches leakage only after milliseconds. That tail carried
# about 0.2 to 0.3 % of a transition's VDDH energy per decade of time; 20 nA at 3.3 V is 0.7 fJ per 10 ns. On the cell
# with its rest devices every arc tried also settles within 2 nA by 15 ns after the edge.
WINDOW = 10.0            # ns after the measured ramp's end, the least an energy window spans
RATIO = 0.01             # of the settled leakage
FLOOR = 20e-9            # A
CONFIRM = 5.0            # ns
SETTLED = 0.01           # the output must end within this fraction of its swing from the rail
OPTIONS = ".option klu method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-16"
# reltol 1e-4 rather than tighter: the kicked latch's high-impedance node then still converges by Newton, where a
# tighter tolerance ends in ngspice's pseudo-transient fallback and its unsettled currents, which run_leakage refuses.
LEAKAGE_OPTIONS = ".option klu reltol=1e-4 abstol=1e-14"
# An arc's DC start with A high needs more than ngspice's default 100 Newton iterations on ovel_lsup_1 at tt, where
# gmin and source stepping both fail and the pseudo-transient fallback leaves the cell unsettled.
ITERATIONS = 500


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str             # input
    output: str
    edge: str            # of the output, rise or fall
    sense: str

    @property
    def input_edge(self):
        if self.sense == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"

    @property
    def name(self):
        return f"{self.pin}_{self.output}_{self.edge}"


@dataclass
class Point:
    delay: float         # ns
    slew: float          # ns
    energy: dict         # supply pin -> pJ drawn over the transition
    charge: float        # pC into the input
    window: dict = field(default_factory=dict)       # supply pin -> ns from the measured ramp's end to the window's close


@dataclass
class Tables:
    cell: str
    corner: ngspice.Corner
    slews: list
    loads: list
    points: dict = field(default_factory=dict)           # (arc name, slew, load) -> Point
    capacitance: dict = field(default_factory=dict)      # (pin, edge) -> pF
    leakage: dict = field(default_factory=dict)          # when -> {supply pin: pW}


# WAVEFORMS

def crossing(times, values, level, rising, last=True):
    """The time at which a sampled waveform passes a level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    if not found:
        raise SimulationError(f"the waveform never {'rises' if rising else 'falls'} through {level:g}")
    return found[-1] if last else found[0]


def integral(times, values, offset=0.0):
    """The trapezoid integral of values minus a constant offset."""
    total = 0.0
    for index in range(1, len(times)):
        total += (values[index] + values[index - 1] - 2 * offset) / 2 * (times[index] - times[index - 1])
    return total


def value_at(times, values, moment):
    """A sampled waveform's value at a moment inside it, by linear interpolation."""
    if not times[0] <= moment <= times[-1]:
        raise SimulationError(f"the run spans {times[0]:g} to {times[-1]:g} s, not {moment:g} s")
    for index in range(1, len(times)):
        if times[index] >= moment:
            if times[index] == times[index - 1]:
                return values[index]
            share = (moment - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def clip(times, values, start, end):
    """The samples between two moments, with the waveform's values at both ends."""
    inside = [(moment, value) for moment, value in zip(times, values) if start < moment < end]
    return ([start, *(moment for moment, _ in inside), end],
            [value_at(times, values, start), *(value for _, value in inside), value_at(times, values, end)])


def settles_at(times, current, leakage, bound):
    """The moment after which a current stays within bound of its leakage to the run's end, interpolated on the
    bound; None if the last sample is outside it."""
    outside = [index for index, value in enumerate(current) if abs(value - leakage) > bound]
    if not outside:
        return times[0]
    last = outside[-1]
    if last == len(times) - 1:
        return None
    before, after = abs(current[last] - leakage), abs(current[last + 1] - leakage)
    share = (before - bound) / (before - after)
    return times[last] + share * (times[last + 1] - times[last])


def meter(times, current, leakage, start, earliest, name):
    """The charge (C) a current carries above its settled leakage, from start until it has settled and not before
    earliest, and the moment the window closes; fails when the current has not settled CONFIRM before the run ends."""
    if len(times) != len(current) or len(times) < 2:
        raise SimulationError(f"{name}: {len(times)} times for {len(current)} samples")
    if not all(math.isfinite(value) for value in (*times, *current, leakage, start, earliest)):
        raise SimulationError(f"{name}: a time, sample, leakage or window edge is not a finite number")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SimulationError(f"{name}: the sample times go backwards")
    bound = max(RATIO * abs(leakage), FLOOR)
    settled = settles_at(times, current, leakage, bound)
    if settled is None or settled > times[-1] - CONFIRM * 1e-9:
        worst = max((abs(value - leakage), moment) for moment, value in zip(times, current)
                    if moment >= times[-1] - CONFIRM * 1e-9)
        raise SimulationError(f"{name} never settles within the run: {worst[0]:.3g} A off its settled leakage "
                              f"{leakage:.3g} A at {worst[1] * 1e9:.2f} ns, within {CONFIRM:g} ns of the run's end "
                              f"at {times[-1] * 1e9:.2f} ns (bound {bound:.3g} A)")
    end = max(earliest, settled)
    span, values = clip(times, current, start, end)
    return integral(span, values, leakage), end


def read_table(path, names):
    """The columns of a wrdata file written with one time scale and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path}: ngspice wrote no data") from None
    if not lines:
        raise SimulationError(f"{path}: empty")
    header = lines[0].split()
    wanted = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != wanted:
        raise SimulationError(f"{path}: columns {' '.join(header)}, expected {' '.join(wanted)}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            numbers = [float(text) for text in fields]
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a row of numbers: {line.strip()}") from None
        if len(numbers) != len(wanted) or not all(math.isfinite(value) for value in numbers):
            raise SimulationError(f"{path}:{number}: expected {len(wanted)} finite numbers: {line.strip()}")
        for column, value in zip(columns, numbers):
            column.append(value)
    if len(columns[0]) < 3:
        raise SimulationError(f"{path}: only {len(columns[0])} rows")
    return dict(zip(wanted, columns))


def measure(data, arc, vdd, swing, supplies, load, ramp):
    """Delay, output slew, energy per supply and input charge of the measured edge of one transient, in ns, pJ and pC.

    ramp is the measured edge's (start, end) in s. The first sample is the DC point with the input where the measured
    edge leaves it, the settled state after the edge, whose currents are the leakage subtracted."""
    wanted = ["time", f"v({arc.pin.lower()})", f"v({arc.output.lower()})", f"i(v{arc.pin.lower()})",
              *(f"i(v{pin.lower()})" for pin in supplies)]
    missing = [name for name in wanted if name not in data]
    if missing:
        raise SimulationError(f"{arc.name}: the run has no vector {missing[0]}")
    times = data["time"]
    begin, finish = ramp
    rising_in = arc.input_edge == "rise"
    rising_out = arc.edge == "rise"
    output = data[f"v({arc.output.lower()})"]
    target, before = (swing, 0.0) if rising_out else (0.0, swing)
    end = output[-1]
    if abs(end - target) > SETTLED * swing:
        raise SimulationError(f"{arc.name}: {arc.output} ends at {end:.4g} V, not settled to {target:g} V")
    if abs(output[0] - target) > SETTLED * swing:
        raise SimulationError(f"{arc.name}: the DC start, the state after the edge, has {arc.output} at "
                              f"{output[0]:.4g} V, not {target:g} V")
    opening = begin - LEAD * 1e-9
    held = value_at(times, output, begin)
    if abs(held - before) > SETTLED * swing:
        raise SimulationError(f"{arc.name}: the opposite edge leaves {arc.output} at {held:.4g} V when the measured "
                              f"edge starts, not settled to {before:g} V")
    kept = [index for index, moment in enumerate(times) if moment >= opening]
    span = [times[index] for index in kept]
    start = crossing(span, [data[f"v({arc.pin.lower()})"][index] for index in kept], THRESHOLD * vdd, rising_in)
    output = [output[index] for index in kept]
    middle = crossing(span, output, THRESHOLD * swing, rising_out)
    low = crossing(span, output, SLEW_LOW * swing, rising_out)
    high = crossing(span, output, SLEW_HIGH * swing, rising_out)
    earliest = finish + WINDOW * 1e-9
    energy, window = {}, {}
    for pin, volts in supplies.items():
        current = data[f"i(v{pin.lower()})"]
        charge, closed = meter(times, current, current[0], opening, earliest, f"{arc.name}: the {pin} current")
        energy[pin] = -volts * charge * 1e12
        window[pin] = (closed - finish) * 1e9
    source = data[f"i(v{arc.pin.lower()})"]
    charge = -meter(times, source, source[0], opening, earliest, f"{arc.name}: the {arc.pin} current")[0] * 1e12
    if rising_out:
        energy[arc_supply(arc)] -= load * 1e-12 * swing ** 2 * 1e12
    return Point((middle - start) * 1e9, abs(high - low) * 1e9, energy, charge, window)


def arc_supply(arc):
    return library.CELLS[arc.cell]["outputs"][arc.output][0]


# DECKS

@dataclass(frozen=True)
class Netlist:
    """An extracted cell and how its ports map onto the library's pin names."""
    path: Path
    subckt: str
    pins: dict           # library pin -> port of the subcircuit

    def ports(self):
        try:
            text = Path(self.path).read_text()
        except FileNotFoundError:
            raise SimulationError(f"{self.path}: no extracted netlist") from None
        found = re.search(rf"^\.subckt\s+{re.escape(self.subckt)}\s+(.*)$", text, re.I | re.M)
        if not found:
            raise SimulationError(f"{self.path}: no .subckt {self.subckt}")
        return found[1].split()


def instance(netlist):
    ports = netlist.ports()
    nodes = {port.lower(): pin for pin, port in netlist.pins.items()}
    missing = [port for port in ports if port.lower() not in nodes]
    if missing:
        raise SimulationError(f"{netlist.path}: port {missing[0]} of {netlist.subckt} has no library pin")
    return f"xcell {' '.join(nodes[port.lower()] for port in ports)} {netlist.subckt}"


def rails(cell, corner):
    entry = library.CELLS[cell]
    volts = {"VDD": corner.vdd, "VDDH": corner.vddh}
    supplies = sorted({*entry["inputs"].values(), *(power for power, _ in entry["outputs"].values())})
    return {pin: volts[pin] for pin in supplies}


def pin_volts(cell, corner, pin):
    return rails(cell, corner)[library.domain(cell, pin)]


def bench(cell, netlist, corner, title, options=OPTIONS):
    entry = library.CELLS[cell]
    lines = [f"* {title}", ngspice.header(corner).rstrip(), f".include {Path(netlist.path).resolve()}", options]
    for pin, volts in rails(cell, corner).items():
        lines.append(f"v{pin} {pin} 0 {volts:g}")
    lines.append(f"v{entry['ground']} {entry['ground']} 0 0")
    return lines


def stimulus(arc, corner, slew):
    """The input's PWL points for one grid point: the measured edge's final level at the DC start, the opposite edge
    after LEAD, HOLD, then the measured edge, each a 20 to 80 % slew; with the measured ramp's start and end and the
    run's stop, in ns."""
    volts = pin_volts(arc.cell, corner, arc.pin)
    length = slew / (SLEW_HIGH - SLEW_LOW)
    final, other = (volts, 0.0) if arc.input_edge == "rise" else (0.0, volts)
    begin = LEAD + length + HOLD
    finish = begin + length
    times = (0.0, LEAD, LEAD + length, begin, finish)
    levels = (final, final, other, other, final)
    points = [value for moment, level in zip(times, levels) for value in (moment * 1e-9, level)]
    return points, begin, finish, finish + RUN


def arc_deck(arc, netlist, corner, grid, side):
    """One deck that runs an arc at every (slew, load) of the grid and writes a data file for each."""
    volts = pin_volts(arc.cell, corner, arc.pin)
    start = volts if arc.input_edge == "rise" else 0.0
    lines = bench(arc.cell, netlist, corner, f"{arc.cell} {arc.name} at {corner.name}", f"{OPTIONS} itl1={ITERATIONS}")
    lines.append(f"v{arc.pin} {arc.pin} 0 pwl(0 {start:g} 1 {start:g})")
    for pin, level in side.items():
        lines.append(f"v{pin} {pin} 0 {level * pin_volts(arc.cell, corner, pin):g}")
    lines.append(f"cload {arc.output} 0 1f")
    lines.append(instance(netlist))
    supplies = list(rails(arc.cell, corner))
    vectors = [f"v({arc.pin})", f"v({arc.output})"] + [f"i(v{pin})" for pin in supplies] + [f"i(v{arc.pin})"]
    # Each point starts afresh from its own DC point: a high-impedance node's operating point otherwise follows the
    # point run before it
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (slew, load) in enumerate(grid):
        points, _, _, stop = stimulus(arc, corner, slew)
        lines += [f"alter @cload[capacitance] = {load * 1e-12:g}",
                  f"alter @v{arc.pin}[pwl] = [ {' '.join(f'{value:g}' for value in points)} ]",
                  f"tran {STEP / 5:g}n {stop:g}n 0 {STEP:g}n",
                  f"wrdata point{index}.txt {' '.join(vectors)}",
                  "destroy all", "reset"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def run_arc(arc, netlist, corner, grid, side, folder):
    """Every grid point of one arc in one ngspice process, as {(slew, load): Point}."""
    deck, vectors = arc_deck(arc, netlist, corner, grid, side)
    for stale in Path(folder).glob("point*.txt"):
        stale.unlink()
    output = ngspice.run(deck, folder, arc.name)
    if "transient op" in output.lower():
        raise SimulationError(f"{arc.cell} {arc.name} at {corner.name}: a DC start took ngspice's pseudo-transient "
                              f"fallback, so the leakage it gives is not settled; see {Path(folder) / arc.name}.out")
    swing = pin_volts(arc.cell, corner, arc.output)
    vdd = pin_volts(arc.cell, corner, arc.pin)
    supplies = rails(arc.cell, corner)
    found = {}
    for index, (slew, load) in enumerate(grid):
        path = Path(folder) / f"point{index}.txt"
        _, begin, finish, _ = stimulus(arc, corner, slew)
        try:
            found[(slew, load)] = measure(read_table(path, vectors), arc, vdd, swing, supplies, load,
                                          (begin * 1e-9, finish * 1e-9))
        except SimulationError as error:
            raise SimulationError(f"{arc.cell} {arc.name} at {corner.name}, slew {slew:g} ns, load {load:g} pF: {error}") from None
    return found


# SIDE STATES

def side_states(cell, arc):
    """Every setting of the other inputs under which the arc is measured; one empty setting for a buffer."""
    return library.CELLS[cell]["sides"].get(arc.pin, [{}])


def slowest(results):
    """Of (side state, points) pairs, the one whose delays add up to the most."""
    if not results:
        raise SimulationError("no side state was measured")
    return max(results, key=lambda pair: sum(point.delay for point in pair[1].values()))


def worst_corner(figures):
    """Of {corner: delay} the corner with the longest delay."""
    if not figures:
        raise SimulationError("no corner was measured")
    return max(figures, key=lambda name: figures[name])


# BENDS

def bend(axis, values, index):
    """How far a middle value lies off the chord of its neighbours, relative to itself."""
    share = (axis[index] - axis[index - 1]) / (axis[index + 1] - axis[index - 1])
    chord = values[index - 1] + share * (values[index + 1] - values[index - 1])
    return abs(values[index] - chord) / abs(values[index])


def midpoints(axis, tables):
    """New axis values, halfway (geometrically) either side of the sharpest bends over BEND in any table."""
    scores = {}
    for values in tables:
        for index in range(1, len(axis) - 1):
            score = bend(axis, values, index)
            if score > BEND:
                scores[index] = max(scores.get(index, 0.0), score)
    chosen = set()
    for index in sorted(scores, key=lambda index: (-scores[index], index)):
        for left, right in ((index - 1, index), (index, index + 1)):
            if len(chosen) < EXTRA:
                chosen.add(float(f"{math.sqrt(axis[left] * axis[right]):.3g}"))
    return sorted(chosen - set(axis))


def refine(slews, loads, points, arcs):
    """Extra slews and loads where any delay or slew table of the arcs bends sharply."""
    slew_rows, load_rows = [], []
    for arc in arcs:
        for figure in ("delay", "slew"):
            for load in loads:
                slew_rows.append([getattr(points[(arc.name, slew, load)], figure) for slew in slews])
            for slew in slews:
                load_rows.append([getattr(points[(arc.name, slew, load)], figure) for load in loads])
    return midpoints(slews, slew_rows), midpoints(loads, load_rows)


# LEAKAGE

def states(cell):
    pins = sorted(library.CELLS[cell]["inputs"])
    for number in range(2 ** len(pins)):
        yield {pin: (number >> place) & 1 for place, pin in enumerate(reversed(pins))}


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in sorted(state.items()))


def leakage_deck(cell, netlist, corner):
    lines = bench(cell, netlist, corner, f"{cell} leakage at {corner.name}", LEAKAGE_OPTIONS)
    pins = sorted(library.CELLS[cell]["inputs"])
    for pin in pins:
        lines.append(f"v{pin} {pin} 0 0")
    for pin in library.CELLS[cell]["outputs"]:
        lines.append(f"r{pin} {pin} 0 1e12")
    lines += [instance(netlist), ".control"]
    supplies = rails(cell, corner)
    for number, state in enumerate(states(cell)):
        for pin, level in state.items():
            lines.append(f"alter v{pin} dc = {level * pin_volts(cell, corner, pin):g}")
        lines.append("op")
        for supply, volts in supplies.items():
            lines.append(f"let leak{number}_{supply.lower()} = {-volts:g} * i(v{supply}) * 1e12")
            lines.append(f"print leak{number}_{supply.lower()}")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_leakage(cell, netlist, corner, folder):
    """Power drawn from each supply in every input state, in pW."""
    output = ngspice.run(leakage_deck(cell, netlist, corner), folder, "leakage")
    if "transient op" in output.lower():
        raise SimulationError(f"{cell} leakage at {corner.name}: the operating point took ngspice's pseudo-transient "
                              f"fallback, so its currents are not settled; see {Path(folder) / 'leakage.out'}")
    printed = ngspice.values(output)
    found = {}
    for number, state in enumerate(states(cell)):
        found[when(state)] = {}
        for supply in rails(cell, corner):
            name = f"leak{number}_{supply.lower()}"
            if len(printed.get(name, [])) != 1:
                raise SimulationError(f"{cell} leakage at {corner.name}: ngspice printed no single {name}")
            found[when(state)][supply] = printed[name][0]
    return found


# CHARACTERISATION

def arcs_of(cell):
    found = []
    for pin, output, sense in library.CELLS[cell]["arcs"]:
        for edge in ("rise", "fall"):
            found.append(Arc(cell, pin, output, edge, sense))
    return found


def sweep(cell, netlist, corner, grid, folder, pool):
    """Every arc at the (slew, load) points of a grid, in the slowest side state, as {(arc name, slew, load): Point}."""
    jobs = []
    for arc in arcs_of(cell):
        for number, side in enumerate(side_states(cell, arc)):
            place = Path(folder) / f"{arc.name}_{number}"
            jobs.append((arc, side, pool.submit(run_arc, arc, netlist, corner, grid, side, place)))
    points = {}
    for arc in arcs_of(cell):
        _, chosen = slowest([(side, future.result()) for each, side, future in jobs if each == arc])
        for (slew, load), point in chosen.items():
            points[(arc.name, slew, load)] = point
    return points


def characterise(cell, netlist, corner, folder, pool):
    """The tables of one cell at one corner: the grid, then midpoints at its sharpest bends."""
    folder = Path(folder)
    leakage = pool.submit(run_leakage, cell, netlist, corner, folder / "leakage")
    points = sweep(cell, netlist, corner, [(slew, load) for slew in SLEWS for load in LOADS], folder / "grid", pool)
    extra_slews, extra_loads = refine(SLEWS, LOADS, points, arcs_of(cell))
    slews, loads = sorted(SLEWS + tuple(extra_slews)), sorted(LOADS + tuple(extra_loads))
    missing = [(slew, load) for slew in slews for load in loads if slew in extra_slews or load in extra_loads]
    if missing:
        points.update(sweep(cell, netlist, corner, missing, folder / "bends", pool))
    tables = Tables(cell, corner, slews, loads, points, leakage=leakage.result())
    for arc in arcs_of(cell):
        point = points[(arc.name, QUICK_SLEW, loads[0])]
        volts = pin_volts(cell, corner, arc.pin)
        tables.capacitance[(arc.pin, arc.input_edge)] = abs(point.charge) / volts
    return tables


# LIBERTY

UNITS = """  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);"""


def number(value):
    return f"{value:.5g}"


def row(values):
    return ", ".join(number(value) for value in values)


def area(cell, gds_folder):
    """The placement boundary in um2, read as the LEF writer reads it."""
    box = lef.boundary(*lef.read_cell(Path(gds_folder) / f"{cell}.gds", cell))
    return box.width() * box.height() / 1e6


def header(name, corner, cells):
    lines = [f"/* Generated by ovel/liberty.py (python3 -m ovel lib) from build/extracted; do not edit. */",
             f"library ({name}) {{", UNITS]
    for pct in ("input_threshold_pct", "output_threshold_pct"):
        lines += [f"  {pct}_rise : {THRESHOLD * 100:g};", f"  {pct}_fall : {THRESHOLD * 100:g};"]
    for edge in ("rise", "fall"):
        lines += [f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW * 100:g};",
                  f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH * 100:g};"]
    lines += ["  slew_derate_from_library : 1;",
              "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
              f"  voltage_map (VDD, {corner.vdd:g});", f"  voltage_map (VDDH, {corner.vddh:g});", "  voltage_map (VSS, 0);",
              f"  operating_conditions ({corner.name}) {{",
              f"    process : 1;", f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
              f"  default_operating_conditions : {corner.name};"]
    for tables in cells:
        lines += templates(tables)
    return lines


def template_name(tables, kind):
    return f"{tables.cell}_{kind}_{len(tables.slews)}x{len(tables.loads)}"


def templates(tables):
    lines = []
    for group, kind in (("lu_table_template", "delay"), ("power_lut_template", "energy")):
        lines += [f"  {group} ({template_name(tables, kind)}) {{",
                  "    variable_1 : input_transition_time;" if kind == "energy" else "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 (\"{row(tables.slews)}\");", f"    index_2 (\"{row(tables.loads)}\");", "  }"]
    return lines


def table(tables, group, kind, arc, figure):
    lines = [f"        {group} ({template_name(tables, kind)}) {{",
             f"          index_1 (\"{row(tables.slews)}\");", f"          index_2 (\"{row(tables.loads)}\");",
             "          values ( \\"]
    rows = []
    for slew in tables.slews:
        rows.append("            \"" + row(figure(tables.points[(arc.name, slew, load)]) for load in tables.loads) + "\"")
    lines.append(", \\\n".join(rows) + " \\")
    lines += ["          );", "        }"]
    return lines


def cell_group(tables, gds_folder):
    entry = library.CELLS[tables.cell]
    ground = entry["ground"]
    states = tables.leakage
    total = sum(sum(power.values()) for power in states.values()) / len(states)
    lines = [f"  cell ({tables.cell}) {{", f"    area : {number(area(tables.cell, gds_folder))};",
             "    is_level_shifter : true;", "    level_shifter_type : LH;",
             f"    input_voltage_range ({entry['input_range'][0]:g}, {entry['input_range'][1]:g});",
             f"    output_voltage_range ({entry['output_range'][0]:g}, {entry['output_range'][1]:g});",
             f"    cell_leakage_power : {number(total)};"]
    for condition, powers in states.items():
        for supply, power in powers.items():
            lines += ["    leakage_power () {", f"      when : \"{condition}\";", f"      related_pg_pin : {supply};",
                      f"      value : {number(power)};", "    }"]
    for pin, (direction, use) in entry["ports"].items():
        if use in ("POWER", "GROUND"):
            kind = "primary_power" if use == "POWER" else "primary_ground"
            lines += [f"    pg_pin ({pin}) {{", f"      pg_type : {kind};", f"      voltage_name : {pin};", "    }"]
    for pin, power in entry["inputs"].items():
        rise, fall = tables.capacitance[(pin, "rise")], tables.capacitance[(pin, "fall")]
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      related_power_pin : {power};",
                  f"      related_ground_pin : {ground};", f"      input_signal_level : {power};",
                  "      level_shifter_data_pin : true;", f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(max(tables.slews))};", "    }"]
    for pin, (power, function) in entry["outputs"].items():
        lines += output_group(tables, pin, power, function, ground)
    lines.append("  }")
    return lines


def output_group(tables, pin, power, function, ground):
    lines = [f"    pin ({pin}) {{", "      direction : output;", f"      function : \"{function}\";",
             f"      related_power_pin : {power};", f"      related_ground_pin : {ground};",
             f"      max_capacitance : {number(max(tables.loads))};",
             f"      max_transition : {number(max(tables.slews))};",
             "      power_down_function : \"" + " | ".join(f"!{supply}" for supply in rails(tables.cell, tables.corner))
             + f" | {ground}\";"]
    for related in sorted({arc.pin for arc in arcs_of(tables.cell) if arc.output == pin}):
        arcs = {arc.edge: arc for arc in arcs_of(tables.cell) if arc.output == pin and arc.pin == related}
        lines += ["      timing () {", f"        related_pin : \"{related}\";",
                  f"        timing_sense : {arcs['rise'].sense};", "        timing_type : combinational;"]
        for edge in ("rise", "fall"):
            lines += table(tables, f"cell_{edge}", "delay", arcs[edge], lambda point: point.delay)
            lines += table(tables, f"{edge}_transition", "delay", arcs[edge], lambda point: point.slew)
        lines.append("      }")
        for supply in rails(tables.cell, tables.corner):
            lines += ["      internal_power () {", f"        related_pin : \"{related}\";", f"        related_pg_pin : {supply};"]
            for edge in ("rise", "fall"):
                lines += table(tables, f"{edge}_power", "energy", arcs[edge], lambda point, supply=supply: point.energy[supply])
            lines.append("      }")
    lines.append("    }")
    return lines


def write(path, corner, cells, gds_folder):
    lines = header(Path(path).stem, corner, cells)
    for tables in cells:
        lines += cell_group(tables, gds_folder)
    lines.append("}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def build(cells, out, jobs):
    """Characterises the cells at every corner and writes out/lib/ovel_CORNER.lib; returns the paths."""
    out = Path(out)
    corners = ngspice.corners()
    written = []
    with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=len(corners) * len(cells)) as cases:
        started = {(corner, cell): cases.submit(characterise, cell, extracted(cell, out), corners[corner],
                                                  out / "liberty" / corner / cell, pool)
                   for corner in corners for cell in cells}
        for corner in corners:
            path = out / "lib" / f"ovel_{corner}.lib"
            write(path, corners[corner], [started[(corner, cell)].result() for cell in cells], out / "gds")
            written.append(path)
    return written


def own_netlist(cell, path):
    """A netlist of a library cell whose ports carry the library's pin names."""
    return Netlist(Path(path), cell, {pin: pin for pin in library.CELLS[cell]["ports"]})


def extracted(cell, out):
    path = Path(out) / "extracted" / f"{cell}.spice"
    if not path.exists():
        raise SimulationError(f"{path}: no extracted netlist; make extract writes it")
    return own_netlist(cell, path)


# READING

@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)       # name -> value, or list of arguments for a complex attribute
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args[:1] == [name])]


TOKENS = re.compile(r'\s+|\\\n|/\*.*?\*/|//[^\n]*|("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+)', re.S)


def tokens(text, path):
    place = 0
    while place < len(text):
        found = TOKENS.match(text, place)
        if not found:
            line = text.count("\n", 0, place) + 1
            raise SimulationError(f"{path}:{line}: unreadable Liberty near {text[place:place + 20]!r}")
        place = found.end()
        if found[1]:
            yield found[1][1:-1].replace("\\\n", "")
        elif found[2] or found[3]:
            yield found[2] or found[3]


def parse(text, path="Liberty"):
    """The top group of a Liberty text."""
    stream = list(tokens(text, path))
    top, place = group_at(stream, 0, path)
    if place != len(stream):
        raise SimulationError(f"{path}: text after the library group")
    return top


def expect_token(stream, place, token, path):
    if place >= len(stream) or stream[place] != token:
        seen = stream[place] if place < len(stream) else "the end"
        raise SimulationError(f"{path}: expected '{token}', found '{seen}'")
    return place + 1


def arguments(stream, place, path):
    place = expect_token(stream, place, "(", path)
    found = []
    while place < len(stream) and stream[place] != ")":
        if stream[place] != ",":
            found.append(stream[place])
        place += 1
    return found, expect_token(stream, place, ")", path)


def group_at(stream, place, path):
    kind = stream[place]
    args, place = arguments(stream, place + 1, path)
    place = expect_token(stream, place, "{", path)
    group = Group(kind, args)
    while place < len(stream) and stream[place] != "}":
        name = stream[place]
        if place + 1 >= len(stream):
            break
        if stream[place + 1] == ":":
            if place + 3 >= len(stream):
                raise SimulationError(f"{path}: attribute {name} has no value")
            group.attributes[name] = stream[place + 2]
            place = expect_token(stream, place + 3, ";", path)
        elif stream[place + 1] == "(":
            values, after = arguments(stream, place + 1, path)
            if after < len(stream) and stream[after] == "{":
                child, place = group_at(stream, place, path)
                group.groups.append(child)
            else:
                group.attributes.setdefault(name, []).append(values)
                place = expect_token(stream, after, ";", path) if after < len(stream) and stream[after] == ";" else after
        else:
            raise SimulationError(f"{path}: unexpected '{stream[place + 1]}' after {name}")
    return group, expect_token(stream, place, "}", path)


def read(path):
    try:
        return parse(Path(path).read_text(), path)
    except FileNotFoundError:
        raise SimulationError(f"{path}: no Liberty file") from None


def values(group):
    """The numbers of a table group, as a list of rows."""
    try:
        return [[float(text) for text in line.split(",")] for line in group.attributes["values"][0]]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"table {group.kind} has no readable values") from None


def entry(table, slew, load, path):
    """The value of a table at one slew and load, which must be on its indices."""
    slews, loads = index(table, 1), index(table, 2)
    if slew not in slews or load not in loads:
        raise SimulationError(f"{path}: table {table.kind} has no entry at {slew:g} ns and {load:g} pF")
    return values(table)[slews.index(slew)][loads.index(load)]


def index(group, number):
    try:
        return [float(text) for text in group.attributes[f"index_{number}"][0][0].split(",")]
    except (KeyError, ValueError, IndexError):
        raise SimulationError(f"table {group.kind} has no readable index_{number}") from None
