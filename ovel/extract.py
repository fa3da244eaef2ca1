import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from ovel import kit, library, ngspice

KPEX = library.ROOT / "build" / "kpex" / "venv" / "bin" / "kpex"
MAGIC = "magic"
KLAYOUT = "klayout"
MOSFETS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}      # the kit's models with pre_layout


class ExtractError(RuntimeError):
    pass


@dataclass(frozen=True)
class Extraction:
    path: Path
    engine: str                         # "kpex" or "magic"
    log: str


def extract(gds, cell, schematic, folder):
    """A simulation netlist of cell in gds with its wiring capacitance, from kpex or else from Magic."""
    gds, schematic, folder = (Path(name).resolve() for name in (gds, schematic, folder))
    for path in (gds, schematic):
        if not path.is_file():
            raise ExtractError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    ports = subckt_ports(schematic.read_text(), cell, schematic)
    path = folder / f"{cell}.spice"

    start = time.monotonic()
    try:
        raw = run_kpex(gds, cell, schematic, folder)
        engine, log = "kpex", f"kpex extracted {cell} in {time.monotonic() - start:.1f} s"
    except ExtractError as kpex_problem:
        start = time.monotonic()
        try:
            raw = run_magic(gds, cell, folder)
        except ExtractError as magic_problem:
            raise ExtractError(f"{cell}: kpex failed ({kpex_problem}) and Magic failed ({magic_problem})") from None
        engine = "magic"
        log = f"Magic extracted {cell} in {time.monotonic() - start:.1f} s, because kpex did not: {kpex_problem}"

    path.write_text(simulation_netlist(raw, cell, ports, engine))
    return Extraction(path, engine, log)


# KPEX

def run_kpex(gds, cell, schematic, folder):
    if not KPEX.is_file():
        raise ExtractError(f"{KPEX} is missing (make setup installs it)")
    klayout = shutil.which(KLAYOUT)
    if not klayout:
        raise ExtractError(f"{KLAYOUT} is not on the PATH")
    netlist = folder / f"{cell}.kpex.spice"
    netlist.unlink(missing_ok=True)
    command = [str(KPEX), "extract", "--pdk", kit.KIT, "--2.5D", "--gds", str(gds), "--cell", cell,
               "--schematic", str(schematic), "--out-dir", str(folder / "kpex"), "--out-netlist", str(netlist),
               "--threads", "1"]
    environment = dict(os.environ, PDK=kit.KIT, KPEX_KLAYOUT_EXE=klayout)
    run(command, folder, folder / "kpex.log", environment)
    if not netlist.is_file():
        raise ExtractError(f"kpex wrote no {netlist}; see {folder / 'kpex.log'}")
    return netlist


# MAGIC

def magic_script(gds, cell, netlist):
    return "\n".join([
        "drc off",
        f"gds read {{{gds}}}",
        f"if {{[cellname list exists {{{cell}}}] eq 0}} {{ puts stderr {{no cell {cell} in {gds}}}; exit 1 }}",
        f"load {{{cell}}}",
        "select top cell",
        "expand",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        f"ext2spice -o {{{netlist}}}",
        "quit -noprompt",
    ]) + "\n"


def run_magic(gds, cell, folder):
    if not shutil.which(MAGIC):
        raise ExtractError(f"{MAGIC} is not on the PATH")
    try:
        startup = kit.tech_path("magic", f"{kit.KIT}.magicrc")
    except kit.KitError as problem:
        raise ExtractError(str(problem)) from None
    work = folder / "magic"
    work.mkdir(exist_ok=True)
    netlist = work / f"{cell}.magic.spice"
    netlist.unlink(missing_ok=True)
    script = work / "extract.tcl"
    script.write_text(magic_script(gds, cell, netlist.name))
    log = folder / "magic.log"
    output = run([MAGIC, "-dnull", "-noconsole", "-rcfile", str(startup), script.name], work, log)

    # Magic reports a Tcl error in its script and still exits 0.
    if found := re.search(r"^Error parsing .*$", output, re.M):
        raise ExtractError(f"{found[0]}; see {log}")
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no {netlist}; see {log}")
    return netlist


# BOTH ENGINES

def run(command, folder, log, environment=None):
    """Runs an extractor with its output in log; a missing program or an exit status other than 0 raises."""
    try:
        result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError(f"{command[0]} cannot be run") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode:
        last = next((line.strip() for line in reversed(output.splitlines()) if line.strip()), "no output")
        raise ExtractError(f"{Path(command[0]).name} exited with status {result.returncode} ({last}); see {log}")
    return output


def joined(text):
    """The lines of a SPICE text with every '+' continuation joined onto the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell, path):
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", "\n".join(joined(text)), re.I | re.M)
    if not found:
        raise ExtractError(f"{path}: no .subckt {cell}")
    return found[1].split()


def simulation_netlist(raw, cell, ports, engine):
    """The extractor's netlist with plain net names and pre_layout=0 on every kit MOSFET."""
    lines = joined(raw.read_text())
    extracted = subckt_ports("\n".join(lines), cell, raw)
    if {port.lower() for port in extracted} != {port.lower() for port in ports}:
        raise ExtractError(f"{raw}: ports {' '.join(extracted)} of {cell} differ from the schematic's {' '.join(ports)}")
    lines = plain_nets(lines, raw)
    return "\n".join([f"* {cell}, extracted by {engine}", *(post_layout(line) for line in lines)]) + "\n"


def plain_nets(lines, path):
    """kpex's nets such as \\$3 renamed net3. The netlist loads with them, but ngspice's control language reads
    $ as a variable, so v(xcell.\\$3) cannot be printed."""
    text = "\n".join(lines)
    taken = {word.lower() for word in re.split(r"\s+", text)}
    renamed = {f"net{name}".lower() for name in re.findall(r"\\\$(\w+)", text)}
    if clash := sorted(renamed & taken):
        raise ExtractError(f"{path}: net {clash[0]} exists already, so kpex's nets cannot be renamed")
    return [re.sub(r"\\\$(\w+)", r"net\1", line) for line in lines]


def post_layout(line):
    """A kit MOSFET's line with pre_layout=0, so that its model adds no wiring of its own to the extracted one."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return line
    models = [word for word in words[1:] if "=" not in word]
    if not models or models[-1].lower() not in MOSFETS:
        return line
    return " ".join([word for word in words if not word.lower().startswith("pre_layout=")] + ["pre_layout=0"])


# WIRING

def wiring_capacitance(path):
    """The sum in fF of the plain capacitors (C lines) of a netlist."""
    return sum(value for _, _, value in capacitors(path))


def capacitors(path):
    """Each plain capacitor (C line) of a netlist as (node, node, fF)."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractError(f"{path}: no such file") from None
    found = []
    for line in joined(text):
        words = re.split(r"\s[$;]", line)[0].split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise ExtractError(f"{path}: capacitor line '{line.strip()}' is not 'name node node value'")
        found.append((words[1], words[2], farads(words[3], path) * 1e15))
    return found


def farads(word, path):
    value = ngspice.number(word)
    if value is None:
        raise ExtractError(f"{path}: capacitance {word} is not a number")
    return value
