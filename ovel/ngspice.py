import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ovel import kit, library
SECTIONS = {"cornerMOSlv.lib": "mos_{process}", "cornerMOShv.lib": "mos_{process}",
            "cornerRES.lib": "res_typ", "cornerCAP.lib": "cap_typ"}
# ngspice reports most faults in its output and still exits 0, so its words are searched as well.
FAULTS = re.compile(r"^.*(error|unknown model|unable to find|could not find|not found|timestep too small|"
                    r"singular matrix|simulation interrupted|aborted|no such vector|cannot open).*$", re.I | re.M)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)


class SimulationError(RuntimeError):
    pass


def number(text):
    """A SPICE number with its scale suffix (0.6u, 57f, 1e-15), or None if it is not one."""
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    return float(found[1]) * (SCALE[found[2].lower()] if found[2] else 1.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float


def corners(config=library.CONFIG):
    """The corners of a signoff configuration, which the characterisation must share."""
    path = Path(config)
    table = library.read_config(path, SimulationError)
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                          float(entry["params"]["vddh"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} needs process, vdd, temp and params.vddh") from None
    if not found:
        raise SimulationError(f"{path}: no [[corner]]")
    return found


def header(corner):
    folder = kit.tech_path("ngspice", "models")
    lines = [f".lib {folder / name} {section.format(process=corner.process)}" for name, section in SECTIONS.items()]
    return "\n".join(lines + [f".temp {corner.temp:g}"]) + "\n"


def prepare(folder):
    """A run folder with the kit's start-up file beside the deck, so that the OSDI models load."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.tech_path("ngspice", ".spiceinit"), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    return folder


def run(deck, folder, name="deck"):
    """Runs a deck in batch mode in its own folder and returns what ngspice printed."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", SPICE_ASCIIRAWFILE="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the PATH") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.out").write_text(output)
    # The echoed title line is left out, so that a deck about an error budget is not taken for a failure.
    fault = FAULTS.search("\n".join(line for line in output.splitlines() if not line.startswith("Circuit:")))
    if result.returncode or fault:
        said = fault[0].strip() if fault else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {said}")
    return output


def values(output):
    """Every 'name = number' line that ngspice printed, as {name: [numbers]}."""
    found = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", output, re.M):
        try:
            value = float(number)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SimulationError(f"ngspice printed {name} = {number}, which is no finite number")
        found.setdefault(name.lower(), []).append(value)
    return found


def bench_deck(bench, netlist, corner, vddh):
    """One of our signoff benches run on a netlist by us: our own header, then its body with every instance of a
    library cell rewired to the netlist's own port order."""
    lines = Path(bench).read_text().splitlines()
    out = [f"* {Path(bench).stem} of {netlist.subckt} at {corner.name}, VDDH {vddh:g} V", header(corner).rstrip(),
           f".param vdd={corner.vdd:g} vddh={vddh:g}", f".include {Path(netlist.path).resolve()}"]
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in library.CELLS:
            line = rewired(words, netlist, bench)
        out.append(line)
    return "\n".join(out) + "\n"


def rewired(words, netlist, bench):
    pins = list(library.CELLS[words[-1]]["ports"])
    if len(pins) != len(words) - 2:
        raise SimulationError(f"{bench}: {words[0]} has {len(words) - 2} nodes for the {len(pins)} pins of {words[-1]}")
    nets = dict(zip(pins, words[1:-1]))
    pin_of = {port.lower(): pin for pin, port in netlist.pins.items()}
    ports = netlist.ports()
    missing = [port for port in ports if port.lower() not in pin_of]
    if missing:
        raise SimulationError(f"{netlist.path}: port {missing[0]} of {netlist.subckt} has no library pin")
    return f"{words[0]} {' '.join(nets[pin_of[port.lower()]] for port in ports)} {netlist.subckt}"
