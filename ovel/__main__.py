import argparse
import os
import shutil
import sys
from pathlib import Path

from ovel import block, datasheet, history, kit, lef, liberty, library, loop, netlist, recheck, schematic, sizing, stress, study, verilog
from ovel.block import BlockError
from ovel.extract import ExtractError
from ovel.devices import DeviceError
from ovel.frame import FrameError
from ovel.kit import KitError
from ovel.lef import LefError
from ovel.loop import LoopError
from ovel.netlist import NetlistError
from ovel.ngspice import SimulationError
from ovel.plot import PlotError
from ovel.recheck import RecheckError
from ovel.search import SearchError
from ovel.sizing import SizingError
from ovel.stress import StressError
from ovel.study import StudyError


def build(cells, out):
    for name in cells:
        entry = library.CELLS[name]
        size = sizing.load(library.drawn_sizing(name))
        if size["cell"] != name:
            raise SizingError(f"{size['path']}: field 'cell' names {size['cell']}, not {name}")
        layout, cell = entry["generator"].build(size)
        for part in ("gds", "cells", "lef"):
            (out / part).mkdir(parents=True, exist_ok=True)
        gds = out / "gds" / f"{name}.gds"
        layout.write(str(gds))
        filled = schematic.fill(library.template_path(name), size)
        (out / "cells" / f"{name}.spice").write_text(filled)
        (out / "cells" / f"{name}.cdl").write_text(schematic.cdl(filled))
        lef.write(gds, name, entry["ports"], out / "lef" / f"{name}.lef")
        boundary = cell.dbbox_per_layer(layout.layer(*kit.layer("prBoundary.boundary")))
        print(f"built {name}: {boundary.width():g} by {boundary.height():g} um, {gds}")


def commit_views(cells, out):
    views = [("lef", f"{name}.lef") for name in cells] + [("verilog", f"{name}.v") for name in cells]
    views += [("lib", path.name) for path in sorted((out / "lib").glob("ovel_*.lib"))]
    views += [("doc/datasheets", path.name) for path in sorted((out / "datasheets").glob("*.*"))]
    views += [("block", f"{block.NAME}.v")]
    for folder, name in views:
        (library.ROOT / folder).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(out / Path(folder).name / name, library.ROOT / folder / name)
        print(f"{folder}/{name} renewed from {out / Path(folder).name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ovel")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("build", "lib", "kit", "datasheet", "views"):
        sub = commands.add_parser(command)
        sub.add_argument("cells", nargs="*", default=sorted(library.CELLS))
        sub.add_argument("--out", default=str(library.ROOT / "build"))
        if command in ("lib", "datasheet"):
            sub.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    sub = commands.add_parser("block", help="write the block's Verilog top and the flow's cell list")
    sub.add_argument("--out", default=str(library.ROOT / "build" / "block"))
    sub = commands.add_parser("straps", help="place the block's shifters and join their VDDH bars")
    sub.add_argument("geometry")
    sub.add_argument("plan")
    sub = commands.add_parser("thick-nets", help="fail where a kit cell or a 1.2 V pin is on a 3.3 V net of a netlist")
    sub.add_argument("netlist")
    sub = commands.add_parser("stress", help="judge a stress run's terminal voltages against limits/devices.toml")
    sub.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    sub.add_argument("--deck", default="run.sp")
    sub.add_argument("--limits", default=str(stress.LIMITS))
    sub = commands.add_parser("history", help="judge a history run's delay and energy over holds and pushes")
    sub.add_argument("folder", nargs="?", help="the run folder (default: $SIGNOFF_DIR)")
    sub.add_argument("--deck", default="run.sp")
    sub = commands.add_parser("size", help="size a cell from its hand-sized start: draw, check, extract, simulate, search")
    sub.add_argument("cell", nargs="?", default="ovel_lsup_1")
    sub.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="candidates evaluated at once")
    sub.add_argument("--start-only", action="store_true", help="evaluate the start alone and write its scores")
    sub = commands.add_parser("adopt", help="copy a run's chosen sizing and scores into the library")
    sub.add_argument("cell", nargs="?", default="ovel_lsup_1")
    sub = commands.add_parser("recheck", help="rebuild, extract and re-simulate the committed sizing against its scores")
    sub.add_argument("cell", nargs="?", default="ovel_lsup_1")
    sub = commands.add_parser("study", help="run the stress study's stages at every point and write its tables")
    sub.add_argument("stages", nargs="*", default=[stage.name for stage in study.STAGES])
    sub.add_argument("--out", default=str(library.ROOT / "build" / "study"))
    sub.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice processes at once")
    args = parser.parse_args(argv)
    unknown = [name for name in getattr(args, "cells", []) + [getattr(args, "cell", None)] if name
               and name not in library.CELLS]
    if unknown:
        parser.error(f"unknown cell {unknown[0]}; the library has {', '.join(sorted(library.CELLS))}")
    out = Path(args.out) if "out" in args else None
    try:
        if args.command == "build":
            build(args.cells, out)
        elif args.command == "lib":
            for path in liberty.build(args.cells, out, args.jobs):
                print(f"wrote {path}")
            for path in verilog.write(args.cells, out / "lib" / "ovel_tt.lib", out / "verilog"):
                print(f"wrote {path}")
        elif args.command == "kit":
            print(f"wrote {datasheet.kit_layout(out)}")
        elif args.command == "datasheet":
            for path in datasheet.build(args.cells, out, args.jobs):
                print(f"wrote {path}")
        elif args.command == "views":
            commit_views(args.cells, out)
        elif args.command == "block":
            for path in block.write(out):
                print(f"wrote {path}")
        elif args.command == "straps":
            Path(args.plan).write_text(block.plan(block.read_geometry(args.geometry)))
            print(f"wrote {args.plan}")
        elif args.command == "size":
            loop.size(args.cell, args.workers, args.start_only)
        elif args.command == "adopt":
            print("\n".join(loop.adopt(args.cell)))
        elif args.command == "recheck":
            faults, lines = recheck.run(args.cell)
            print("\n".join(lines))
            for fault in faults:
                print(f"recheck fails on {fault}")
            return 1 if faults else 0
        elif args.command == "study":
            known = {stage.name: stage for stage in study.STAGES}
            strangers = [name for name in args.stages if name not in known]
            if strangers:
                parser.error(f"unknown stage {strangers[0]}; the study has {', '.join(known)}")
            lines = study.run([known[name] for name in args.stages], out, args.jobs)
            (out / "stress_study.md").write_text("\n".join(lines))
            print("\n".join(lines))
            print(f"wrote {out / 'stress_study.md'}")
        elif args.command == "history":
            print("\n".join(history.post(args.folder, args.deck)[1]))
        elif args.command == "stress":
            report, lines = stress.post(args.folder, args.deck, stress.RAW, args.limits)
            print("\n".join(lines))
            return 1 if report.outside else 0
        else:
            faults = netlist.thick_faults(netlist.read(args.netlist))
            for fault in faults:
                print(f"ovel: {fault}", file=sys.stderr)
            print(f"{args.netlist}: {len(faults)} faults on 3.3 V nets")
            return 1 if faults else 0
    except (SizingError, DeviceError, FrameError, KitError, LefError, SimulationError, PlotError,
            BlockError, NetlistError, StressError, ExtractError, LoopError, RecheckError, SearchError,
            StudyError) as error:
        print(f"ovel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
