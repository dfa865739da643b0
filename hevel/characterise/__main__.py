import argparse
import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from .. import lef
from . import cells, conditions, libwriter, runs, spice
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


def job(kind, name, corner, netlist, folder, part=None, states=()):
    place = Path(folder) / corner / name / (kind if part is None else f"{kind}_{part_name(part)}")
    return runs.Job(kind, name, corner, netlist.format(cell=name), str(place), part, states)


def part_name(part):
    return "_".join(str(index) for index in part) if isinstance(part, tuple) else str(part)


def job_runs(kind):
    return runs.planned_runs(kind) / len(runs.job_parts(kind))


def plan(names, corners, netlist, folder):
    """Every job that can start at once; a sweep waits for its cell's surveys."""
    jobs = []
    for corner in corners:
        for name in names:
            for kind in runs.job_kinds(cells.cell(name)):
                if kind == "sweep":
                    continue
                for part in runs.job_parts(kind):
                    jobs.append(job(kind, name, corner, netlist, folder, part))
    # surveys first, as sweeps wait for them, then the longest first, so that the pool ends together
    jobs.sort(key=lambda item: (item.kind != "survey", -job_runs(item.kind)))
    return jobs


def follow_up(done, results, netlist, folder):
    """The sweeps of a cell and corner once all of its surveys are in."""
    if done.kind != "survey":
        return []
    cell = cells.cell(done.cell)
    surveys = {part: results.get((done.corner, done.cell, "survey", part)) for part in runs.job_parts("survey")}
    if any(value is None for value in surveys.values()):
        return []
    states = runs.slowest_states(cell, surveys)
    return [job("sweep", done.cell, done.corner, netlist, folder, part, states) for part in runs.job_parts("sweep")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.characterise")
    parser.add_argument("cells", nargs="+", help="cells to characterise")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell")
    parser.add_argument("--lef", default="lef/{cell}.lef", help="LEF that gives each cell's area, or none")
    parser.add_argument("--corner", action="append", choices=sorted(conditions.CORNERS),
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

    corners = args.corner or list(conditions.CORNERS)
    try:
        total = runs.check_budget(described)
    except runs.BudgetError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    folder = args.runs or out / "runs"
    jobs = plan(args.cells, corners, args.netlist, folder)
    print(f"characterise: {len(jobs)} jobs to start with, {total * len(corners)} transient runs, {args.jobs} at once")

    started = time.time()
    results = {}
    pool = ProcessPoolExecutor(max_workers=args.jobs)
    try:
        pending = {pool.submit(runs.execute, item) for item in jobs}
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                finished, found = future.result()
                results[(finished.corner, finished.cell, finished.kind, finished.part)] = found
                print(f"  {finished.label}: done at {time.time() - started:.0f} s")
                for item in follow_up(finished, results, args.netlist, folder):
                    pending.add(pool.submit(runs.execute, item))
        tables = {}
        for corner_name in corners:
            for cell in described:
                found = {(kind, part): value for (corner, name, kind, part), value in results.items()
                         if corner == corner_name and name == cell.name}
                tables[(corner_name, cell.name)] = runs.cell_results(cell, found)
    except (spice.SimulationError, MeasureError, BracketError, cells.CellError) as error:
        pool.shutdown(cancel_futures=True)
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    pool.shutdown()

    out.mkdir(parents=True, exist_ok=True)
    for corner_name in corners:
        corner = conditions.CORNERS[corner_name]
        table = [(cell, tables[(corner_name, cell.name)]) for cell in described]
        path = out / f"{corner.library}.lib"
        path.write_text(libwriter.library(corner, table, areas))
        print(f"characterise: wrote {path}")
    print(f"characterise: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
