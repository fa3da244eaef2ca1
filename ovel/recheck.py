import tomllib
from dataclasses import dataclass
from pathlib import Path

from ovel import extract, liberty, library, loop, ngspice, sizing

# TIMELINE (ns): A rises at RISE and falls at FALL; each edge's energy is taken up to the next edge
RISE, FALL, STOP = 1.0, 11.0, 21.0
BEFORE = 0.1             # ns, the energy window opens this long before an edge
RAMP = loop.SLEW / 0.6   # ns from rail to rail for the loop's 20 to 80 % slew


class RecheckError(RuntimeError):
    pass


@dataclass
class Figures:
    delay: float         # ns, worst edge over the corners
    energy: float        # fJ, mean of both edges at tt, VDD plus VDDH
    wiring: float        # fF


def tolerances(path=loop.SETTINGS):
    table = library.read_config(path, RecheckError).get("recheck")
    keys = {"delay", "energy", "wiring"}
    if not isinstance(table, dict) or set(table) != keys:
        raise RecheckError(f"{path}: [recheck] needs exactly {', '.join(sorted(keys))}, each a relative tolerance")
    for key, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
            raise RecheckError(f"{path}: [recheck] {key} = {value!r} is not a fraction between 0 and 1")
    return table


def committed(cell):
    """The chosen sizing and the scores the loop wrote beside it."""
    folder = library.folder(cell)
    try:
        scores = tomllib.loads((folder / "scores.toml").read_text())
    except FileNotFoundError:
        raise RecheckError(f"{folder / 'scores.toml'}: no scores; ovel size writes them") from None
    except tomllib.TOMLDecodeError as problem:
        raise RecheckError(f"{folder / 'scores.toml'}: not readable as TOML ({problem})") from None
    for key in ("delay", "energy", "wiring"):
        if not isinstance(scores.get(key), (int, float)) or isinstance(scores.get(key), bool):
            raise RecheckError(f"{folder / 'scores.toml'}: no number for {key}")
    return sizing.load(folder / "chosen.yaml"), scores


# DECK

def deck(cell, netlist, corner, load_pf):
    """Both edges of A in one transient, delays and supply charges measured by ngspice itself."""
    entry = library.CELLS[cell]
    ports = " ".join(pin_of(netlist, port) for port in netlist.ports())
    lines = [f"* recheck of {cell} at {corner.name}", ngspice.header(corner).rstrip(),
             f".include {Path(netlist.path).resolve()}",
             ".option method=gear reltol=1e-4",
             f"vvdd VDD 0 {corner.vdd:g}", f"vvddh VDDH 0 {corner.vddh:g}", f"v{entry['ground']} {entry['ground']} 0 0",
             f"va A 0 pwl(0 0 {RISE}n 0 {RISE + RAMP:.6g}n {corner.vdd:g} {FALL}n {corner.vdd:g} "
             f"{FALL + RAMP:.6g}n 0)",
             f"xdut {ports} {netlist.subckt}", f"cload X 0 {load_pf * 1e3:g}f",
             f".tran 1p {STOP}n 0 5p"]
    for edge, start, end in (("rise", RISE, FALL), ("fall", FALL, STOP)):
        lines += [f".meas tran delay_{edge} trig v(A) val={corner.vdd / 2:g} {edge}=1 targ v(X) val={corner.vddh / 2:g} "
                  f"{edge}=1"]
        for supply in ("vdd", "vddh"):
            lines += [f".meas tran q_{supply}_{edge} integ i(v{supply}) from={start - BEFORE:g}n to={end - BEFORE:g}n",
                      f".meas tran i_{supply}_{edge} find i(v{supply}) at={end - BEFORE:g}n"]
    return "\n".join(lines + [".end"]) + "\n"


def pin_of(netlist, port):
    for pin, name in netlist.pins.items():
        if name.lower() == port.lower():
            return pin
    raise RecheckError(f"{netlist.path}: port {port} is no pin of {netlist.subckt}")


def edges(printed, corner, load_pf):
    """Delay (ns) and energy per supply (fJ) of each edge, less leakage and, on the rise, the load's charge."""
    found = {}
    window = (FALL - RISE) * 1e-9
    for edge in ("rise", "fall"):
        try:
            delay = printed[f"delay_{edge}"][0] * 1e9
            energy = {}
            for supply, volts in (("VDD", corner.vdd), ("VDDH", corner.vddh)):
                charge = printed[f"q_{supply.lower()}_{edge}"][0] - printed[f"i_{supply.lower()}_{edge}"][0] * window
                energy[supply] = -volts * charge * 1e15
        except (KeyError, IndexError):
            raise RecheckError(f"the recheck deck at {corner.name} printed no {edge} figures") from None
        if edge == "rise":
            energy["VDDH"] -= load_pf * 1e-12 * corner.vddh ** 2 * 1e15
        found[edge] = (delay, energy)
    return found


# RECHECK

def measure(cell, chosen, folder):
    """Rebuilds and extracts the sizing and measures it with the recheck's own decks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds, _ = loop.draw(chosen, folder)
    extracted = extract.extract(gds, cell, folder / f"{cell}.cdl", folder)
    netlist = liberty.own_netlist(cell, extracted.path)
    corners = ngspice.corners()
    load = chosen["load_ff"] * 1e-3
    found = {}
    for name, corner in corners.items():
        printed = ngspice.values(ngspice.run(deck(cell, netlist, corner, load), folder / name, "recheck"))
        found[name] = edges(printed, corner, load)
    delay = max(delay for corner in found.values() for delay, _ in corner.values())
    typical = found["tt"]
    energy = sum(sum(parts.values()) for _, parts in typical.values()) / len(typical)
    return Figures(delay, energy, extract.wiring_capacitance(extracted.path)), extracted.engine


def differences(scores, figures, allowed):
    """Each figure whose relative difference from the committed score is past its tolerance, as text."""
    found = []
    for key in ("delay", "energy", "wiring"):
        mine, theirs = getattr(figures, key), scores[key]
        relative = abs(mine - theirs) / max(abs(mine), abs(theirs)) if max(abs(mine), abs(theirs)) else 0.0
        if relative > allowed[key]:
            found.append(f"{key}: the loop scored {theirs:.6g}, the recheck measures {mine:.6g} "
                         f"({relative * 100:.2f}% apart, {allowed[key] * 100:g}% allowed)")
    return found


def run(cell, folder=None):
    chosen, scores = committed(cell)
    allowed = tolerances()
    figures, engine = measure(cell, chosen, Path(folder or loop.RUNS / cell / "recheck"))
    lines = [f"recheck {cell}: delay {figures.delay * 1000:.2f} ps, energy {figures.energy:.3f} fJ, wiring "
             f"{figures.wiring:.4f} fF ({engine}); the loop scored {scores['delay'] * 1000:.2f} ps, "
             f"{scores['energy']:.3f} fJ, {scores['wiring']:.4f} fF ({scores.get('engine', '?')})"]
    return differences(scores, figures, allowed), lines

