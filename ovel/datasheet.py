from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from ovel import kit, liberty, library, ngspice, plot, stress
from ovel.ngspice import SimulationError

KIT_CELL = "sg13g2_LevelUp"
KIT_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
KIT_PINS = {"A": "i", "X": "o", "VDD": "vdd", "VDDH": "iovdd", "VSS": "vss"}    # the kit cell's ports by our pin names
SLEW = 0.1               # ns, input transition of every datasheet figure
LOADS = (0.002, 0.01)    # pF
AGREE = 0.01             # our figures must match the Liberty tables this closely
EXTENT = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
COMMAND = "python3 -m ovel datasheet"


def kit_layout(out):
    """Writes the kit cell alone into out/kit/, for signoff extract; the copy is never committed."""
    source = kit.kit_root() / KIT_GDS
    if not source.exists():
        raise SimulationError(f"{source}: the kit's IO library GDS is missing")
    layout = db.Layout()
    layout.read(str(source))
    if not layout.has_cell(KIT_CELL):
        raise SimulationError(f"{source}: no cell {KIT_CELL}")
    single = db.Layout()
    single.dbu = layout.dbu
    single.create_cell(KIT_CELL).copy_tree(layout.cell(KIT_CELL))
    path = Path(out) / "kit" / f"{KIT_CELL}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    single.write(str(path))
    return path


def extent(gds, name):
    """Width and height (um) of the cell's Activ, GatPoly and Metal1, and of its placement boundary if it has one."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise SimulationError(f"{gds}: no cell {name}")
    box = db.DBox()
    for layer in EXTENT:
        box += cell.dbbox_per_layer(layout.layer(*kit.layer(layer)))
    boundary = cell.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
    return (box.width(), box.height()), (None if boundary.empty() else (boundary.width(), boundary.height()))


# MEASUREMENT

def measure(cell, netlist, corner, folder, pool):
    """Both arcs at SLEW and LOADS and the leakage per state, as ({(edge, load): Point}, {when: {supply: pW}})."""
    grid = [(SLEW, load) for load in LOADS]
    jobs = {arc.edge: pool.submit(liberty.run_arc, arc, netlist, corner, grid, {}, Path(folder) / arc.name)
            for arc in liberty.arcs_of(cell)}
    leakage = pool.submit(liberty.run_leakage, cell, netlist, corner, Path(folder) / "leakage")
    points = {(edge, load): job.result()[(SLEW, load)] for edge, job in jobs.items() for load in LOADS}
    return points, leakage.result()


def agree(cell, points, library_path):
    """Fails unless our datasheet figures equal the Liberty's at the same grid points."""
    top = liberty.read(library_path)
    groups = top.find("cell", cell)
    if not groups:
        raise SimulationError(f"{library_path}: no cell {cell}")
    for pin in groups[0].find("pin"):
        for timing in pin.find("timing"):
            for edge in ("rise", "fall"):
                table = timing.find(f"cell_{edge}")[0]
                for load in LOADS:
                    stored = liberty.entry(table, SLEW, load, library_path)
                    measured = points[(edge, load)].delay
                    if abs(stored - measured) > AGREE * stored:
                        raise SimulationError(f"{library_path}: cell_{edge} at {load:g} pF is {stored:g} ns, "
                                              f"the datasheet bench gives {measured:g} ns")


def stress_figures(netlist, corner, top, folder):
    """The stress run at the corner's own VDDH, and the highest VDDH up to top that meets the limits."""
    report, switched = stress.measure(netlist, corner, corner.vddh, folder)
    if not switched:
        raise SimulationError(f"{folder}: {netlist.subckt} does not switch in the stress bench at {corner.name}")
    return report, stress.highest_vddh(netlist, corner, folder, top)


# PAGE

def picoseconds(value):
    return f"{value * 1000:.0f}"


def femtojoules(value):
    return f"{value * 1000:.1f}"


def figures_table(results, cells, corners):
    lines = ["| Corner | Load | Cell | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) "
             "| VDD energy, rise / fall (fJ) | VDDH energy, rise / fall (fJ) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for load in LOADS:
            for cell in cells:
                points = results[(cell, corner)][0]
                rise, fall = points[("rise", load)], points[("fall", load)]
                lines.append(f"| {corner} | {load * 1000:g} fF | `{cell}` | {picoseconds(rise.delay)} | "
                             f"{picoseconds(fall.delay)} | {picoseconds(rise.slew)} | {picoseconds(fall.slew)} | "
                             f"{femtojoules(rise.energy['VDD'])} / {femtojoules(fall.energy['VDD'])} | "
                             f"{femtojoules(rise.energy['VDDH'])} / {femtojoules(fall.energy['VDDH'])} |")
    return lines


def leakage_table(results, cells, corners):
    """Leakage and input capacitance; corners maps each corner's name to its Corner."""
    lines = ["| Corner | Cell | A low, VDD / VDDH (pW) | A high, VDD / VDDH (pW) | Input capacitance at 2 fF (fF) |",
             "|---|---|---|---|---|"]
    for corner in corners:
        for cell in cells:
            points, leakage = results[(cell, corner)]
            volts = corners[corner].vdd
            charge = max(abs(points[(edge, LOADS[0])].charge) for edge in ("rise", "fall"))
            low, high = leakage["!A"], leakage["A"]
            lines.append(f"| {corner} | `{cell}` | {low['VDD']:.1f} / {low['VDDH']:.1f} | "
                         f"{high['VDD']:.1f} / {high['VDDH']:.1f} | {charge / volts * 1000:.1f} |")
    return lines


def stress_table(stresses, cells, corners):
    lines = ["| Corner | VDDH (V) | Cell | Worst pair | Nets | Largest (V) | Limit (V) | Overshoot (mV) "
             "| Highest VDDH meeting the limits (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in cells:
            report, highest = stresses[(cell, corner)]
            worst = report.worst()
            over = f"{-worst.margin_mv:.0f}" if worst.margin_mv < 0 else "none"
            reach = f"below {stress.LOWEST_VDDH:g}" if highest is None else f"{highest:.2f}"
            lines.append(f"| {corner} | {corners[corner].vddh:.1f} | `{cell}` | {worst.device} {worst.pair} | "
                         f"{' to '.join(worst.nets)} | {worst.peak_v:.3f} | {worst.row.limit_v:g} | {over} | {reach} |")
    return lines


def conditions(stresses, cells):
    lines = []
    for cell in cells:
        # one line per device of the cell, whichever load's instance it sits in
        outside = sorted({entry.split(".", 1)[1] for (name, _), (report, _) in stresses.items() if name == cell
                          for entry in report.outside})
        if outside:
            lines += ["", f"`{cell}` has devices outside the stated conditions of their rows, where the specification "
                      "states no limit at all, so it fails the check at every VDDH. The voltages above are judged as "
                      "if the row applied.", ""] + [f"- {entry}" for entry in outside]
    return lines


def page(cell, results, corners, sizes, stresses):
    entry = library.CELLS[cell]
    (width, height), boundary = sizes[cell]
    (kit_width, kit_height), _ = sizes[KIT_CELL]
    delays = {corner: max(results[(cell, corner)][0][(edge, LOADS[1])].delay for edge in ("rise", "fall")) for corner in corners}
    slowest = liberty.worst_corner(delays)
    top = entry["output_range"][1]
    lines = [f"<!-- Generated by ovel/datasheet.py ({COMMAND}); do not edit. -->", f"# {cell}", "",
             f"`{cell}` shifts a signal of the VDD domain up to VDDH. X follows A (X = {entry['outputs']['X'][1]}). "
             + entry["about"], "",
             f"![layout of {cell}]({cell}.svg)", "", "## Pins", "",
             "| Pin | Direction | Domain |", "|---|---|---|"]
    for pin, (direction, use) in entry["ports"].items():
        domain = library.domain(cell, pin) or use.lower()
        lines.append(f"| {pin} | {direction.lower()} | {domain} |")
    lines += ["", "## Supplies", "",
              "| Supply | Range (V) | tt (V) | ss (V) |", "|---|---|---|---|",
              f"| VDD | {entry['input_range'][0]:g} to {entry['input_range'][1]:g} | "
              + " | ".join(f"{corners[corner].vdd:g}" for corner in corners) + " |",
              f"| VDDH | {entry['output_range'][0]:g} to {top:g} | "
              + " | ".join(f"{corners[corner].vddh:g}" for corner in corners) + " |",
              "", "tt is 25 C, ss is 125 C. VSS is shared by both domains.", "",
              "VDD must not be up while VDDH is down. The rest switches then connect VDD to the P nodes, whose "
              "junctions in the VDDH well are forward-biased, so the cell conducts from VDD into VDDH and powers a "
              "switched-off VDDH rail through every shifter on it. X is undefined until both supplies are up.",
              "", "## Area", ""]
    lines.append(f"The placement boundary is {boundary[0]:.2f} by {boundary[1]:.2f} um ({boundary[0] * boundary[1]:.1f} um2), "
                 f"on the double-height site. `{KIT_CELL}` has no boundary. Its Activ, GatPoly and Metal1 span "
                 f"{kit_width:.2f} by {kit_height:.2f} um ({kit_width * kit_height:.1f} um2), against "
                 f"{width:.2f} by {height:.2f} um ({width * height:.1f} um2) here. Both were read from the GDS by `{COMMAND}`.")
    lines += ["", "## Delay, slew and energy", "",
              f"Both cells were simulated on their extracted netlists (`signoff extract`) by the characteriser's arc benches, "
              f"A driven by an ideal ramp of {SLEW * 1000:g} ps (20 to 80 %) and X loaded by a capacitor. Delays run from 50 % of A "
              "to 50 % of X. Energy is what each supply delivers over one edge, less leakage, and on the rising edge less the "
              "load's C VDDH2. The table was made by `" + COMMAND + "`, and our figures agree with the Liberty tables within 1 %.", ""]
    lines += figures_table(results, [cell, KIT_CELL], corners)
    lines += ["", f"Of {' and '.join(corners)}, {slowest} is the slower, where the longer edge takes "
              f"{picoseconds(delays[slowest])} ps at {LOADS[1] * 1000:g} fF."
              + (f" The fall is slower still at {slowest} with VDDH at {top:g} V, which neither Liberty file covers."
                 if corners[slowest].vddh < top else "")
              + " A negative VDD energy is charge that the rising edge of A pushes into VDD through the "
              "gate-to-source capacitance of the input PMOS. The falling edge takes it back.", "", "## Leakage", "",
              f"Leakage is the DC power drawn from each supply with A settled, from `{COMMAND}`.", ""]
    lines += leakage_table(results, [cell, KIT_CELL], corners)
    lines += ["", "## Device stress", "",
              f"`benches/stress.sp` drives A through both edges with a {liberty.SLEWS[0] * 1000:g} ps ramp (20 to 80 %), "
              f"the fastest of the Liberty grid, into {liberty.LOADS[-1] * 1000:g} fF (xlarge) and "
              f"{liberty.LOADS[0] * 1000:g} fF (xsmall). `ovel stress` takes the largest magnitude of every terminal pair "
              "of every device over the run and judges it against `limits/devices.toml`. The overshoot is how far the "
              f"worst pair goes past its limit. The highest VDDH is found by {stress.HALVINGS} halvings between "
              f"{stress.LOWEST_VDDH:g} V and {top:g} V, X having to switch as well. The table was "
              f"made by `{COMMAND}`.", ""]
    lines += stress_table(stresses, [cell, KIT_CELL], corners)
    lines += conditions(stresses, [cell, KIT_CELL])
    return "\n".join(lines) + "\n"


def build(cells, out, jobs):
    out = Path(out)
    corners = ngspice.corners()
    kit_netlist = Path(out) / "extracted" / f"{KIT_CELL}.spice"
    if not kit_netlist.exists():
        raise SimulationError(f"{kit_netlist}: no extracted kit cell; make kit writes it")
    written = []
    for cell in cells:
        netlists = {cell: liberty.extracted(cell, out), KIT_CELL: liberty.Netlist(kit_netlist, KIT_CELL, KIT_PINS)}
        top = library.CELLS[cell]["output_range"][1]
        with ThreadPoolExecutor(max_workers=jobs) as pool, ThreadPoolExecutor(max_workers=2 * len(corners)) as cases:
            started = {(name, corner): cases.submit(measure, cell, netlist, corners[corner],
                                                     out / "datasheet" / name / corner, pool)
                       for name, netlist in netlists.items() for corner in corners}
            stressed = {(name, corner): pool.submit(stress_figures, netlist, corners[corner], top,
                                                    out / "datasheet" / name / corner / "stress")
                        for name, netlist in netlists.items() for corner in corners}
            results = {key: job.result() for key, job in started.items()}
            stresses = {key: job.result() for key, job in stressed.items()}
        for corner in corners:
            agree(cell, results[(cell, corner)][0], out / "lib" / f"ovel_{corner}.lib")
        sizes = {cell: extent(out / "gds" / f"{cell}.gds", cell), KIT_CELL: extent(out / "kit" / f"{KIT_CELL}.gds", KIT_CELL)}
        path = out / "datasheets" / f"{cell}.md"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(page(cell, results, corners, sizes, stresses))
        plot.write(out / "gds" / f"{cell}.gds", cell, out / "datasheets" / f"{cell}.svg")
        written += [path, path.with_suffix(".svg")]
    return written
