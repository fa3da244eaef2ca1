import math
import os
import re
from array import array
from dataclasses import dataclass, field
from pathlib import Path

from ovel import kit, library, ngspice
from ovel.ngspice import SimulationError

LIMITS = library.ROOT / "limits" / "devices.toml"
BENCH = library.ROOT / "benches" / "stress.sp"
RAW = "stress.raw"                      # what benches/stress.sp writes beside itself
LOWEST_VDDH = 2.0                       # V, the floor of the search for the highest VDDH that meets the limits
HALVINGS = 7                            # about 10 mV of VDDH between 2.0 and 3.3 V
GROUND = {"0"}
WIRING = re.compile(r"^[rcl]")          # parasitic elements of an extracted netlist carry a value, no model


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    models: tuple
    pairs: tuple
    limit_v: float
    source: str
    temperature_c: float = None
    min_length_um: float = None
    note: str = ""


@dataclass
class Device:
    name: str
    model: str
    nodes: dict                          # kit terminal name to waveform node
    length_um: float = None


@dataclass
class Finding:
    device: str
    model: str
    pair: str
    peak_v: float
    row: Row
    nodes: tuple = ()

    @property
    def nets(self):
        """The pair's two nets by their names in the cell, without the instance path or the extracted piece."""
        return tuple(node.rsplit(".", 1)[-1].split("__")[0] for node in self.nodes)

    @property
    def margin_mv(self):
        return (self.row.limit_v - self.peak_v) * 1000


@dataclass
class Report:
    findings: list = field(default_factory=list)
    outside: list = field(default_factory=list)   # devices outside a row's stated conditions

    def worst(self):
        if not self.findings:
            raise StressError("no device was judged")
        return min(self.findings, key=lambda finding: (finding.margin_mv, finding.device, finding.pair))


# LIMITS

def read_limits(path=LIMITS):
    """The rows of the limits table and the pairs it leaves out on purpose, as ({(model, pair): Row}, {(model, pair)})."""
    table = library.read_config(path, StressError)
    unknown = set(table) - {"row", "unjudged", "soa"}
    if unknown:
        raise StressError(f"{path}: unknown section {sorted(unknown)[0]}")
    rows = {}
    for entry in table.get("row", []):
        row = limits_row(entry, path)
        for model in row.models:
            for pair in row.pairs:
                if (model, pair) in rows:
                    raise StressError(f"{path}: {model} {pair} is in rows {rows[(model, pair)].name} and {row.name}")
                rows[(model, pair)] = row
    unjudged = set()
    for entry in table.get("unjudged", []):
        if set(entry) != {"model", "pair", "reason"} or not str(entry["reason"]).strip():
            raise StressError(f"{path}: an unjudged pair needs exactly model, pair and a reason")
        unjudged.add((entry["model"], entry["pair"]))
    if not rows:
        raise StressError(f"{path}: no [[row]]")
    return rows, unjudged


def limits_row(entry, path):
    required = {"name", "models", "pairs", "limit_v", "source"}
    optional = {"temperature_c", "min_length_um", "note"}
    name = entry.get("name", "?")
    if not required <= set(entry) or set(entry) - required - optional:
        raise StressError(f"{path}: row {name} needs {', '.join(sorted(required))} and may hold "
                          f"{', '.join(sorted(optional))}")
    limit = entry["limit_v"]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not limit > 0:
        raise StressError(f"{path}: row {name} has limit_v {limit!r}, not a positive number")
    for pair in entry["pairs"]:
        if pair.count("-") != 1:
            raise StressError(f"{path}: row {name} has pair {pair!r}, not two terminals joined by '-'")
    return Row(name, tuple(entry["models"]), tuple(entry["pairs"]), float(limit), entry["source"],
               entry.get("temperature_c"), entry.get("min_length_um"), entry.get("note", ""))


_terminals = {}


def terminals(model):
    """The terminal names of a kit device, from its .subckt line in the kit's ngspice models."""
    if model not in _terminals:
        found = None
        for path in sorted(kit.tech_path("ngspice", "models").glob("*.lib")):
            match = re.search(rf"^\.subckt\s+{re.escape(model)}\s+(.*)$", path.read_text(errors="replace"), re.M | re.I)
            if match:
                found = tuple(name.lower() for name in match[1].split())
                break
        _terminals[model] = found
    return _terminals[model]


def pairs_of(model, rows, unjudged):
    """Every terminal pair of a model with its row; a pair with neither a row nor a reason fails."""
    names = terminals(model)
    if names is None:
        raise StressError(f"{model}: no such device in the kit's ngspice models")
    judged = {}
    for first in range(len(names)):
        for second in range(first + 1, len(names)):
            a, b = names[first], names[second]
            pair = next((p for p in (f"{a}-{b}", f"{b}-{a}") if (model, p) in rows or (model, p) in unjudged), None)
            if pair is None:
                raise StressError(f"{model}: no limits row for the pair {a}-{b}")
            if (model, pair) in rows:
                judged[pair] = rows[(model, pair)]
    return judged


# NETLIST

def number(text):
    value = ngspice.number(text)
    if value is None:
        raise StressError(f"{text!r} is not a SPICE number")
    return value


def logical_lines(path, seen=()):
    """The deck's lines with continuations joined and comments dropped, .include files read in place."""
    path = Path(path)
    if path in seen:
        raise StressError(f"{path} includes itself")
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StressError(f"{path}: no such netlist") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise StressError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    expanded = []
    for line in lines:
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            expanded += logical_lines(path.parent / words[1].strip("'\""), seen + (path,))
        else:
            expanded.append(line)
    return expanded


def read_deck(path):
    """The top level's instances and every subcircuit of a deck and the files it includes."""
    top, subcircuits, current, control = [], {}, None, False
    for line in logical_lines(path):
        words = line.lower().split()
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif control:
            continue
        elif words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (current[2] if current else top).append(words)
    return top, subcircuits


def devices(deck, rows, unjudged):
    """Every judged device under the deck's instances of its own subcircuits, with its nodes in the waveform's names."""
    top, subcircuits = read_deck(deck)
    models = {model for model, _ in rows} | {model for model, _ in unjudged}
    found = []
    for words in top:
        if words[0].startswith("x") and words[-1] in subcircuits:
            found += expand(words, "", {}, subcircuits, models)
    if not found:
        raise StressError(f"{deck}: no instance of a subcircuit with devices")
    return found


def expand(words, prefix, parent, subcircuits, models):
    name, connections, subcircuit = instance_words(words)
    _, ports, body = subcircuits[subcircuit]
    if len(connections) != len(ports):
        raise StressError(f"{prefix}{name}: {len(connections)} nodes for the {len(ports)} ports of {subcircuit}")
    path = prefix + name + "."
    nets = {port: local(node, prefix, parent) for port, node in zip(ports, connections)}
    found = []
    for element in body:
        if element[0].startswith("x"):
            inner, nodes, model = instance_words(element)
            if model in subcircuits:
                found += expand(element, path, nets, subcircuits, models)
            elif model in models:
                names = terminals(model)
                if len(nodes) != len(names):
                    raise StressError(f"{path}{inner}: {len(nodes)} nodes for the {len(names)} terminals of {model}")
                length = parameter(element, "l")
                device = Device(path + inner, model, {t: local(node, path, nets) for t, node in zip(names, nodes)},
                                None if length is None else length * 1e6)
                found.append(device)
            else:
                raise StressError(f"{path}{inner}: device model {model} has no row in the limits table")
        elif not WIRING.match(element[0]) or len(element) < 4:
            raise StressError(f"{path}{element[0]}: an element the stress check does not know")
    return found


def instance_words(words):
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1]


def parameter(words, key):
    for word in words:
        if word.startswith(key + "="):
            return number(word.split("=", 1)[1])
    return None


def local(node, prefix, nets):
    if node in GROUND:
        return "0"
    return nets.get(node, prefix + node)


# WAVEFORM

def read_raw(path):
    """The node voltages of an ngspice raw file (ASCII or binary, real), as {node: array}."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise StressError(f"{path}: no waveform") from None
    header, names, count, kinds = {}, [], None, []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: the header ends before the values")
        line = data[position:end].decode(errors="replace")
        position = end + 1
        key, _, rest = line.partition(":")
        if key in ("Values", "Binary"):
            break
        if key == "Variables":
            count = header_int(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode(errors="replace").split() if end >= 0 else []
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
                kinds.append(fields[2])
        else:
            header[key.strip()] = rest.strip()
    if "complex" in header.get("Flags", ""):
        raise StressError(f"{path}: complex values, not a transient")
    points = header_int(header, "No. Points", path)
    if not names or names[0] != "time":
        raise StressError(f"{path}: no time variable")
    if points == 0:
        raise StressError(f"{path}: an empty waveform")
    values = binary_values(data[position:], points, len(names), path) if key == "Binary" \
        else ascii_values(data[position:], points, len(names), path)
    waves = {}
    for index, (name, kind) in enumerate(zip(names, kinds)):
        column = values[index::len(names)]
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            waves[node] = column
    waves["time"] = values[0::len(names)]
    for node, column in waves.items():
        if any(not math.isfinite(value) for value in column):
            raise StressError(f"{path}: {node} holds a value that is no finite number")
    return waves


def header_int(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no readable '{key}' line") from None


def binary_values(data, points, width, path):
    values = array("d")
    if len(data) < points * width * 8:
        raise StressError(f"{path}: {len(data) // (8 * width)} of {points} points, a truncated waveform")
    values.frombytes(data[:points * width * 8])
    return values


def ascii_values(data, points, width, path):
    words = data.decode(errors="replace").split()
    values = array("d")
    index = 0
    for point in range(points):
        if index >= len(words) or words[index] != str(point):
            raise StressError(f"{path}: point {point} is missing, a truncated or garbled waveform")
        row = words[index + 1:index + 1 + width]
        if len(row) < width:
            raise StressError(f"{path}: point {point} has {len(row)} of {width} values, a truncated waveform")
        try:
            values.extend(float(word) for word in row)
        except ValueError:
            raise StressError(f"{path}: point {point} holds a value that is no number") from None
        index += 1 + width
    if index != len(words):
        raise StressError(f"{path}: more values than its {points} points")
    return values


# JUDGEMENT

def judge(found, waves, rows, unjudged):
    report = Report()
    for device in found:
        pairs = pairs_of(device.model, rows, unjudged)
        for pair, row in pairs.items():
            ends = pair.split("-")
            first, second = (voltage(device, terminal, waves) for terminal in ends)
            peak = max(abs(a - b) for a, b in zip(first, second))
            report.findings.append(Finding(device.name, device.model, pair, peak, row,
                                           tuple(device.nodes[terminal] for terminal in ends)))
        for row in set(pairs.values()):
            if row.min_length_um is not None and not (device.length_um is not None
                                                      and device.length_um >= row.min_length_um - 1e-9):
                length = "no L" if device.length_um is None else f"L {device.length_um:.3g} um"
                report.outside.append(f"{device.name} ({device.model}) has {length}; row {row.name} states its "
                                      f"{row.limit_v:g} V only for L of {row.min_length_um:g} um or more")
    return report


def voltage(device, terminal, waves):
    node = device.nodes[terminal]
    if node == "0":
        return [0.0] * len(waves["time"])
    if node not in waves:
        raise StressError(f"{device.name}: node {node} of terminal {terminal} is not in the waveform")
    return waves[node]


def check(deck, raw, limits=LIMITS):
    rows, unjudged = read_limits(limits)
    return judge(devices(deck, rows, unjudged), read_raw(raw), rows, unjudged)


def table(report):
    lines = ["| Device | Model | Pair | Largest (V) | Limit (V) | Margin (mV) | Row |", "|---|---|---|---|---|---|---|"]
    for finding in sorted(report.findings, key=lambda finding: (finding.margin_mv, finding.device, finding.pair)):
        lines.append(f"| {finding.device} | {finding.model} | {finding.pair} | {finding.peak_v:.4f} | "
                     f"{finding.row.limit_v:g} | {finding.margin_mv:.1f} | {finding.row.name} |")
    return "\n".join(lines) + "\n"


def post(folder=None, deck="run.sp", raw=RAW, limits=LIMITS):
    """The bench's post script: writes stress.md beside the run and prints the worst margin in mV."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise StressError("no run folder: give one or set SIGNOFF_DIR")
    folder = Path(folder)
    report = check(folder / deck, folder / raw, limits)
    (folder / "stress.md").write_text(table(report))
    worst = report.worst()
    lines = [f"worst pair: {worst.device} ({worst.model}) {worst.pair} reaches {worst.peak_v:.4f} V against "
             f"{worst.row.limit_v:g} V of row {worst.row.name}"]
    lines += [f"outside the stated conditions: {entry}" for entry in report.outside]
    if not report.outside:
        lines.append(f"margin_mv = {worst.margin_mv:.1f}")
    return report, lines


# BENCH

def deck(netlist, corner, vddh):
    """benches/stress.sp for one extracted netlist at a corner and VDDH."""
    return ngspice.bench_deck(BENCH, netlist, corner, vddh)


def measure(netlist, corner, vddh, folder):
    """One stress run, as (Report, whether X reached both rails)."""
    folder = Path(folder)
    (folder / RAW).unlink(missing_ok=True)
    output = ngspice.run(deck(netlist, corner, vddh), folder, "stress")
    switches = ngspice.values(output).get("switches")
    if not switches:
        raise SimulationError(f"{folder}: the stress bench printed no switches figure")
    return check(folder / "stress.sp", folder / RAW), switches[0] == 1


def highest_vddh(netlist, corner, folder, top, lowest=LOWEST_VDDH):
    """The highest VDDH up to top at which every pair keeps its margin and X still switches, by a fixed count of
    halvings, or None if even lowest fails. Stated conditions are not looked at here."""
    def meets(vddh):
        report, switched = measure(netlist, corner, vddh, folder)
        return switched and report.worst().margin_mv >= 0

    if meets(top):
        return top
    if not meets(lowest):
        return None
    low, high = lowest, top
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        low, high = (middle, high) if meets(middle) else (low, middle)
    return low
