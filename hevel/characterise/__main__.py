import argparse
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import lef
from . import cells, liberty, runs, spice, template
from .search import BracketError
from .waves import MeasureError


class CharacteriseError(RuntimeError):
    pass


def lef_area(path: Path, name: str) -> float:
    """Width times height of the macro's SIZE in its LEF, um2."""
    try:
        width, height = lef.macro_size(path, name)
    except lef.LefError as error:
        raise CharacteriseError(f"{error}; the area comes from it (give --lef none to leave the area out)")
    return width * height


def plan(names, corners, netlist, folder):
    jobs = []
    for corner in corners:
        for name in names:
            for kind in runs.job_kinds(cells.cell(name)):
                jobs.append(runs.Job(kind, name, corner, netlist.format(cell=name),
                                     str(Path(folder) / corner / name / kind)))
    # longest first, so that the pool ends together
    jobs.sort(key=lambda job: -runs.planned_runs(job.kind))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.characterise")
    parser.add_argument("cells", nargs="+", help="cells to characterise")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell")
    parser.add_argument("--lef", default="lef/{cell}.lef", help="LEF that gives each cell's area, or none")
    parser.add_argument("--corner", action="append", choices=sorted(template.CORNERS),
                        help="corner (default: every one)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice processes at once")
    parser.add_argument("--runs", default=None, help="folder for the run folders (default: OUT/runs)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        described = [cells.cell(name) for name in args.cells]
        for cell in described:
            spice.check_netlist(Path(args.netlist.format(cell=cell.name)), cell)
        areas = {}
        for cell in described:
            areas[cell.name] = None if args.lef == "none" else lef_area(Path(args.lef.format(cell=cell.name)), cell.name)
    except (cells.CellError, spice.SimulationError, CharacteriseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    corners = args.corner or list(template.CORNERS)
    try:
        total = runs.check_budget(described)
    except runs.BudgetError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    jobs = plan(args.cells, corners, args.netlist, args.runs or out / "runs")
    print(f"characterise: {len(jobs)} jobs, {total * len(corners)} transient runs, {args.jobs} at once")

    started = time.time()
    results = {}
    try:
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for job, found in pool.map(runs.execute, jobs):
                results[(job.corner, job.cell, job.kind)] = found
                print(f"  {job.label}: done at {time.time() - started:.0f} s")
    except (spice.SimulationError, MeasureError, BracketError, cells.CellError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    for corner_name in corners:
        corner = template.CORNERS[corner_name]
        table = [(cell, {kind: results[(corner_name, cell.name, kind)] for kind in runs.job_kinds(cell)})
                 for cell in described]
        path = out / f"{corner.library}.lib"
        path.write_text(liberty.library(corner, table, areas))
        print(f"characterise: wrote {path}")
    print(f"characterise: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
