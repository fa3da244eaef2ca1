from dataclasses import dataclass
from pathlib import Path

from ovel import extract, liberty, library, loop, ngspice, sizing

RISE, FALL, STOP, BEFORE, RAMP = loop.RISE, loop.FALL, loop.STOP, loop.BEFORE, loop.RAMP


class RecheckError(RuntimeError):
    pass


@dataclass
class Figures:
    delay: tuple         # ns, worst edge over the corners, at each load of loop.LOADS
    energy: tuple        # fJ, mean of both edges at tt, VDD plus VDDH, at each load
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
    """The chosen sizing, the figures the loop scored for exactly that sizing, and the scores file's other fields."""
    folder = library.folder(cell)
    try:
        table, edges, scores = loop.read_scores(folder / "scores.toml")
    except loop.LoopError as error:
        raise RecheckError(str(error)) from None
    chosen = sizing.load(folder / "chosen.yaml")
    if not loop.same_sizing(table, chosen):
        raise RecheckError(f"{folder / 'scores.toml'}: its [sizing] is not {folder / 'chosen.yaml'}, so its scores "
                           "are of another sizing")
    delay, energy = loop.summary(edges)
    return chosen, Figures(delay, energy, scores["wiring"]), scores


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
    """Rebuilds and extracts the sizing and measures both edges at each corner and load with the recheck's own deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds, _ = loop.draw(chosen, folder)
    extracted = extract.extract(gds, cell, folder / f"{cell}.cdl", folder)
    netlist = liberty.own_netlist(cell, extracted.path)
    found = []
    for name, corner in ngspice.corners().items():
        for load in loop.LOADS:
            run_folder = folder / name / f"{load * 1000:g}ff"
            printed = ngspice.values(ngspice.run(deck(cell, netlist, corner, load), run_folder, "recheck"))
            for edge, (delay, energy) in edges(printed, corner, load).items():
                found.append(loop.Edge(name, edge, round(load * 1000, 6), delay, energy["VDD"], energy["VDDH"]))
    delay, energy = loop.summary(found)
    return Figures(delay, energy, extract.wiring_capacitance(extracted.path)), extracted.engine


def differences(scores, figures, allowed):
    """Each figure whose relative difference from the loop's is past its tolerance, as text."""
    found = []
    pairs = [(f"{key} at {load * 1000:g} fF", mine, theirs, allowed[key])
             for key in ("delay", "energy") for load, mine, theirs in zip(loop.LOADS, getattr(figures, key),
                                                                         getattr(scores, key))]
    pairs.append(("wiring", figures.wiring, scores.wiring, allowed["wiring"]))
    for name, mine, theirs, tolerance in pairs:
        relative = abs(mine - theirs) / max(abs(mine), abs(theirs)) if max(abs(mine), abs(theirs)) else 0.0
        if relative > tolerance:
            found.append(f"{name}: the loop scored {theirs:.6g}, the recheck measures {mine:.6g} "
                         f"({relative * 100:.2f}% apart, {tolerance * 100:g}% allowed)")
    return found


def run(cell, folder=None):
    chosen, scored, table = committed(cell)
    allowed = tolerances()
    figures, engine = measure(cell, chosen, Path(folder or loop.RUNS / cell / "recheck"))
    lines = [f"recheck {cell} at {'/'.join(f'{load * 1000:g}' for load in loop.LOADS)} fF: delay "
             f"{'/'.join(f'{delay * 1000:.2f}' for delay in figures.delay)} ps, energy "
             f"{'/'.join(f'{energy:.3f}' for energy in figures.energy)} fJ, wiring {figures.wiring:.4f} fF ({engine}); "
             f"the loop scored {'/'.join(f'{delay * 1000:.2f}' for delay in scored.delay)} ps, "
             f"{'/'.join(f'{energy:.3f}' for energy in scored.energy)} fJ, {scored.wiring:.4f} fF ({table['engine']})"]
    return differences(scored, figures, allowed), lines
