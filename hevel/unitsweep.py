import argparse
import csv
import io
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import nvlbench, retention, sweep
from .cells import neuron
from .characterise.waves import MeasureError
from .nvlbench import BenchError, Setup

EXTRACTED = Path("build/sweep/extracted")
LEF_FOLDER = Path("build/sweep/lef")
LIBRARY_LEF = Path("lef/hevel_nvl.lef")
COLUMNS = ["corner", "variant", "unit_ff", "size", "switch", "margin_mv", "margin_pre_mv", "delay_ns",
           "delay_margin_ns", "static_power_uw", "area_um2", "retention_us", "note"]
# The grid takes twice the drift bench's slots, so that a variant much slower
# than the library still settles before each sample
GRID_SLOT = 2 * nvlbench.DELAY_SLOT


@dataclass
class Variant:
    name: str
    point: neuron.DesignPoint
    netlist: Path
    lef: Path
    cell: str  # subcircuit in the netlist


def area(lef: Path) -> float:
    """Width times height of a LEF macro's SIZE (um2)."""
    if not Path(lef).is_file():
        raise BenchError(f"{lef}: no LEF view")
    found = re.findall(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", Path(lef).read_text(), re.M)
    if len(found) != 1:
        raise BenchError(f"{lef}: {len(found)} SIZE lines, expected one")
    width, height = (float(value) for value in found[0])
    return width * height


# STUDY POINTS
STUDIES = ("chosen", "grid", "speed", "drive")
# The core speed study: the library's inverter and the wider ones at the two
# smaller units, on the mirrored floorplan
SPEED_SIZES = ("l13n60", "l13n120", "l13n240")
SPEED_UNITS_FF = (5, 10)
DRIVE_SIZE = "l13n120"  # the widest inverter that keeps the kept fraction at 10 fF


def label(point) -> str:
    """Figure suffix: the unit alone at the library's inverter and switch, else with their tags."""
    tags = [f"{point.unit_ff:g}ff"]
    if neuron.size_tag(point) != neuron.size_tag(neuron.LIBRARY_POINT):
        tags.append(neuron.size_tag(point))
    if neuron.switch_tag(point) != neuron.switch_tag(neuron.LIBRARY_POINT):
        tags.append(neuron.switch_tag(point))
    if point.drive != neuron.LIBRARY_POINT.drive:
        tags.append(neuron.DRIVE_TAG)
    return "_".join(tags)


def study_names(which: str) -> list:
    """The three units at the library's inverter size, or every core variant of the sweep."""
    if which == "chosen":
        return [neuron.variant_name(replace(neuron.LIBRARY_POINT, unit_ff=unit)) for unit in neuron.VARIANT_UNITS_FF]
    if which == "grid":
        return [name for name in sweep.configured() if name.startswith("hevel_nvl_")]
    if which == "speed":
        return [f"hevel_nvl_u{unit}_{size}" for unit in SPEED_UNITS_FF for size in SPEED_SIZES]
    if which == "drive":
        # the library's own core runs beside them as the reference of the same run
        return [neuron.variant_name(neuron.LIBRARY_POINT)] + [f"hevel_nvl_u{unit}_{DRIVE_SIZE}_x2"
                                                             for unit in SPEED_UNITS_FF]
    raise BenchError(f"no study {which!r}; the studies are {', '.join(STUDIES)}")


def point_of(name: str):
    try:
        generator, point = neuron.variant(name)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if generator is not neuron.core:
        raise BenchError(f"{name} is no variant of hevel_nvl")
    return point


def variants(which: str, library_netlist: Path) -> list:
    """The variants of one run. The library's own point is simulated on the netlist that sign-off
    hands over, because its variant is drawn from the same point."""
    chosen = []
    for name in study_names(which):
        point = point_of(name)
        if point == neuron.LIBRARY_POINT:
            chosen.append(Variant(name, point, Path(library_netlist), LIBRARY_LEF, nvlbench.CELL))
        else:
            chosen.append(Variant(name, point, EXTRACTED / f"{name}.spice", LEF_FOLDER / f"{name}.lef", name))
    for variant in chosen:
        if not variant.netlist.is_file():
            raise BenchError(f"{variant.netlist}: no extracted netlist of {variant.name}; run make sweep-views")
    return chosen


def settled(setup: Setup) -> dict:
    """Margins and static power from the FPD bench's pattern, 10 ns a combination."""
    pattern = nvlbench.fpd_pattern()
    text = nvlbench.deck(setup, pattern, nvlbench.MAX_STEP_FPD, f"{setup.cell} margins at {setup.corner}")
    trace = nvlbench.simulate(setup.folder / "fpd", text, "fpd")
    found = nvlbench.samples(trace, pattern)
    result = nvlbench.points(found, nvlbench.read_calibration(trace), setup.vdd)
    power, _ = nvlbench.static_power(found, setup.vdd)
    return {"margin_mv": nvlbench.least(point.margin for point in result) * 1e3,
            "margin_pre_mv": nvlbench.least(point.pre.margin for point in result) * 1e3,
            "static_power_uw": power * 1e6}


def measure(setup: Setup, variant: Variant, out, with_retention=False, slot=nvlbench.DELAY_SLOT) -> dict:
    """Margins, delays fresh and with the stated margin left, static power and area of one variant,
    and its retention time where asked ("only" leaves the rest out)."""
    report = io.StringIO()
    if with_retention == "only":
        held = retention.run(replace(setup, folder=setup.folder / "retention"), report)
        (setup.folder / "retention.txt").write_text(report.getvalue())
        return {"area_um2": area(variant.lef), "retention_us": held["time_us"]}
    figures = {**settled(setup), "area_um2": area(variant.lef)}
    try:
        fresh = nvlbench.run_fresh(setup, report, slot)
    except nvlbench.WrongOutput as error:
        print(f"miss {variant.name}: {error}", file=out)
        return {**figures, "note": f"too slow for {slot:g} ns slots just after calibration"}
    figures["delay_ns"] = fresh.figures["delay_fresh_ps"] * 1e-3
    if fresh.figures["margin_fresh_mv"] * 1e-3 > nvlbench.MARGIN:
        try:
            drifted = nvlbench.run_drifted(setup, fresh, report)
            figures["delay_margin_ns"] = drifted["delay_drifted_ps"] * 1e-3
        except nvlbench.WrongOutput as error:
            # a result of the variant, not a failed run: it is too slow for the walk's slots
            print(f"miss {variant.name}: {error}", file=out)
            figures["note"] = f"too slow for {slot:g} ns slots with {nvlbench.MARGIN * 1e3:.0f} mV left"
    else:
        print(f"miss {variant.name}: the walk's smallest margin is {fresh.figures['margin_fresh_mv']:.1f} mV, so no delay "
              f"with {nvlbench.MARGIN * 1e3:.0f} mV left", file=out)
        figures["note"] = f"under {nvlbench.MARGIN * 1e3:.0f} mV just after calibration"
    if with_retention:
        held = retention.run(replace(setup, folder=setup.folder / "retention"), report)
        figures["retention_us"] = held["time_us"]
    (setup.folder / "drift.txt").write_text(report.getvalue())
    return figures


def figure_name(name: str, label: str) -> str:
    """The variant's label before the unit: margin_pre_mv of 5ff is margin_pre_5ff_mv."""
    base, unit = name.rsplit("_", 1)
    return f"{base}_{label}_{unit}"


def write_table(path: Path, rows: list):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python -m hevel.unitsweep\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.get(name, "") if not isinstance(row.get(name), float) else f"{row[name]:.4g}"
                             for name in COLUMNS])


def measure_one(setup: Setup, variant: Variant, with_retention, slot) -> tuple:
    """One variant in a worker of its own: its figures, what it printed, and the error of a failed run."""
    one = Setup(setup.header, variant.netlist, setup.folder / variant.name, setup.vdd, setup.corner, variant.cell)
    out = io.StringIO()
    try:
        found = measure(one, variant, out, with_retention, slot)
    except (BenchError, MeasureError) as error:
        print(f"error {variant.name}: {error}", file=out)
        return {}, out.getvalue(), f"{variant.name}: {error}"
    numbers = {name: value for name, value in found.items() if isinstance(value, float)}
    print(f"{variant.name}: " + ", ".join(f"{name} {value:.4g}" for name, value in numbers.items()), file=out)
    return found, out.getvalue(), None


def run(setup: Setup, which: str, out=sys.stdout, with_retention=False, jobs=1, slot=nvlbench.DELAY_SLOT) -> dict:
    chosen = variants(which, setup.netlist)
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as pool:
            results = list(pool.map(measure_one, [setup] * len(chosen), chosen, [with_retention] * len(chosen),
                                    [slot] * len(chosen)))
    else:
        results = [measure_one(setup, variant, with_retention, slot) for variant in chosen]
    figures, rows, errors = {}, [], []
    for variant, (found, printed, error) in zip(chosen, results):
        out.write(printed)
        if error:
            errors.append(error)
            continue
        for name, value in found.items():
            if name != "note":
                figures[figure_name(name, label(variant.point))] = value
        rows.append({"corner": setup.corner, "variant": variant.name, "unit_ff": variant.point.unit_ff,
                     "size": neuron.size_tag(variant.point), "switch": neuron.switch_tag(variant.point), **found})
    write_table(setup.folder / f"unit_sweep_{setup.corner}.csv", rows)
    if errors:
        raise BenchError(f"{len(errors)} of {len(chosen)} variants failed: {'; '.join(errors)}")
    nvlbench.print_figures(figures, out)
    return figures


def collect(folders: list) -> list:
    """The rows of the runs' tables, each run named by its folder (tt, ss, tt_temp_125_vdd_1.32);
    a folder without a table, or a garbled table, is an error."""
    rows = []
    for folder in folders:
        paths = sorted((Path(folder) / "spec/unit_sweep").glob("*/unit_sweep_*.csv"))
        if not paths:
            raise BenchError(f"{folder}: no table of the unit sweep")
        for path in paths:
            lines = path.read_text().splitlines()
            found = list(csv.DictReader(lines[1:]))
            if not found or list(found[0]) != COLUMNS:
                raise BenchError(f"{path}: no rows, or columns other than {', '.join(COLUMNS)}")
            rows += [dict(row, corner=path.parent.name) for row in found]
    return rows


def kept_rows(path: Path, rows: list, note: str) -> list:
    """The rows of a former table whose corner and variant the new runs do not hold, each with a note
    of where it came from."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no former table to keep rows of")
    lines = path.read_text().splitlines()
    found = list(csv.DictReader(lines[1:]))
    if not found or list(found[0]) != COLUMNS:
        raise BenchError(f"{path}: no rows, or columns other than {', '.join(COLUMNS)}")
    if not note.strip():
        raise BenchError("kept rows need a note that says which runs made them")
    new = {(row["corner"], row["variant"]) for row in rows}
    kept = []
    for row in found:
        if (row["corner"], row["variant"]) in new:
            continue
        row["note"] = "; ".join(part for part in (row["note"], note) if part)
        kept.append(row)
    return kept


def table(argv) -> int:
    parser = argparse.ArgumentParser(prog="python -m hevel.unitsweep table",
                                     description="One table of the unit sweep's runs, one run folder a variant.")
    parser.add_argument("--out", required=True, help="CSV to write")
    parser.add_argument("--keep", help="a former table whose rows stand where the runs hold no row of theirs")
    parser.add_argument("--kept-note", default="", help="note added to each kept row, naming its runs")
    parser.add_argument("folders", nargs="+", help="the --out folders of the sign-off simulations")
    args = parser.parse_args(argv)
    try:
        rows = collect(args.folders)
        if args.keep:
            rows += kept_rows(Path(args.keep), rows, args.kept_note)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w", newline="") as handle:
        source = " with the rows of the former table that the runs left" if args.keep else ""
        handle.write(f"# generated by python -m hevel.unitsweep table (make unit-sweep){source}\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(sorted(rows, key=lambda row: (row["corner"], row["variant"])))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["table"]:
        return table(argv[1:])
    parser = argparse.ArgumentParser(prog="python -m hevel.unitsweep",
                                     description="Margin, delay, static power and area of hevel_nvl variants.")
    parser.add_argument("which", choices=STUDIES,
                        help="the three units at the library's size, the grid, the core speed study, or its drive 2 variants")
    nvlbench.add_setup_options(parser, netlist="the library's hevel_nvl")
    parser.add_argument("--list", action="store_true", help="print the variants that need extraction and stop")
    parser.add_argument("--retention", action="store_true", help="run the retention bench on each variant too")
    parser.add_argument("--retention-only", action="store_true", help="run only the retention bench on each variant")
    parser.add_argument("--jobs", type=int, default=1, help="variants simulated at once, one ngspice each")
    parser.add_argument("--slot", type=float,
                        help=f"ns a step of the delay walk (default: {nvlbench.DELAY_SLOT:g}, and {GRID_SLOT:g} for the grid)")
    args = parser.parse_args(argv)
    try:
        if args.list:
            print(" ".join(name for name in study_names(args.which) if point_of(name) != neuron.LIBRARY_POINT))
            return 0
        if args.jobs < 1:
            raise BenchError(f"--jobs {args.jobs}: at least one variant must run at a time")
        with_retention = "only" if args.retention_only else args.retention
        slot = args.slot or (nvlbench.DELAY_SLOT if args.which == "chosen" else GRID_SLOT)
        run(Setup.from_environment(args), args.which, with_retention=with_retention, jobs=args.jobs, slot=slot)
    except (BenchError, MeasureError, sweep.SweepError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
