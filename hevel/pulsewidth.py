import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import libreader
from .characterise import cells, conditions, spice
from .characterise.waves import MeasureError, Timeline, clean, ramp
from .nvlbench import BenchError, Setup, add_setup_options, instance_line, print_figures, run_deck

# SCHEDULE (ns)
# Every pulse of the Liberty's tables loads each data value in turn. Full-width
# clock edges first put every bit at the other value, so a bit that misses
# stays where it was.
DATA_SETTLED = 2.0  # from a data edge to the pulse
READ = 2.0  # from the loading edge to the end of its window
EDGE_TRANSITION = 0.0186  # ns, 20-80 %, of data edges and of the clock edges that set each bit
LOAD = 0.001  # pF on every output
OPTIONS = "method=gear"
STEP_PER_RAMP = 8
MAX_STEP = 0.05

LEVELS = {"high": "rise_constraint", "low": "fall_constraint"}


@dataclass(frozen=True)
class Case:
    level: str  # high or low
    value: int  # the data value loaded
    transition: float  # ns, 20-80 % of the clock
    width: float  # ns at mid-swing, from the Liberty


@dataclass
class Outcome:
    case: Case
    missed: tuple  # outputs that did not load


# LIBERTY
def liberty_path(corner: str) -> Path:
    if corner not in conditions.CORNERS:
        raise BenchError(f"no Liberty for corner {corner!r}; known: {', '.join(sorted(conditions.CORNERS))}")
    return Path("lib") / f"{conditions.CORNERS[corner].library}.lib"


def pulse_tables(path: Path, cell) -> dict:
    """{level: [(clock transition, least width)]} of the cell's clock, in ns."""
    try:
        library = libreader.read(path)
        found = [group for group in library.children("cell") if group.name == cell.name]
        if not found:
            raise BenchError(f"{path}: no cell {cell.name} in the Liberty")
        clock = found[0].child("pin", cell.clock)
        timings = [group for group in clock.children("timing")
                   if group.attributes.get("timing_type") == "min_pulse_width"]
        if len(timings) != 1:
            raise BenchError(f"{path}: {cell.name} pin {cell.clock} has {len(timings)} min_pulse_width timings, "
                             f"not one")
        unit = time_unit(library)
        tables = {}
        for level, name in LEVELS.items():
            groups = timings[0].children(name)
            if len(groups) != 1:
                raise BenchError(f"{path}: {cell.name} min_pulse_width has no single {name} table")
            indexes, rows = groups[0].table(library)
            if len(indexes) != 1 or len(rows) != 1 or len(rows[0]) != len(indexes[0]):
                raise BenchError(f"{path}: {cell.name} {name} is not one row over one clock transition index")
            pairs = [(transition * unit, width * unit) for transition, width in zip(indexes[0], rows[0])]
            if any(transition <= 0 or width <= 0 for transition, width in pairs):
                raise BenchError(f"{path}: {cell.name} {name} holds a width or transition that is not positive")
            tables[level] = pairs
    except libreader.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    return tables


def time_unit(library) -> float:
    """ns per Liberty time unit."""
    units = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1}
    text = library.attributes.get("time_unit")
    if text not in units:
        raise BenchError(f"library {library.name}: time_unit {text!r} is not one of {', '.join(units)}")
    return units[text]


def cases(tables: dict) -> list:
    return [Case(level, value, transition, width)
            for level, points in tables.items() for transition, width in points for value in (1, 0)]


# STIMULUS
def schedule(cell, chosen: list):
    """The timeline and, for each case, (loading edge, window end)."""
    data_pins = [register.data for register in cell.registers]
    restore = ramp(EDGE_TRANSITION)
    timeline = Timeline(cell.inputs, cell.clock, {}, restore, restore, DATA_SETTLED, READ)
    windows = []
    for case in chosen:
        timeline.clock_ramp = restore
        if timeline.level(cell.clock):
            timeline.edge(0)
        timeline.data({pin: 1 - case.value for pin in data_pins})
        timeline.edge(1)
        if case.level == "high":
            timeline.edge(0)
        timeline.data({pin: case.value for pin in data_pins})
        timeline.clock_ramp = ramp(case.transition)
        step = timeline.pulse(case.width)
        windows.append((step.first if case.level == "high" else step.clock, step.end))
    return timeline, windows


# DECK
def vector_names(cell) -> list:
    return [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs]


def deck(setup: Setup, cell, timeline, shortest: float) -> str:
    stop = timeline.time
    lines = [f"* {cell.name} least clock pulses of the Liberty at {setup.corner}",
             f".include {setup.header.resolve()}",
             f".include {setup.netlist.resolve()}",
             instance_line(setup.netlist, cell.name, cell.ports)]
    lines += [f"v{port.lower()} {port.lower()} 0 {setup.vdd if level == 'vdd' else 0.0:g}"
              for port, level in cell.supplies.items()]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({timeline.waves[pin].pwl(setup.vdd, stop)})")
    for pin in cell.outputs:
        lines.append(f"cload_{pin.lower()} {pin.lower()} 0 {LOAD * 1e-12:g}")
    step = shortest / STEP_PER_RAMP
    lines += [f".option {OPTIONS}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step * 1e-9:.4e} {stop * 1e-9:.6e} 0 {MAX_STEP * 1e-9:.4e}",
              f"wrdata data.txt {' '.join(vector_names(cell))}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# RUN
def run(setup: Setup, cell_name: str, liberty: Path, out=sys.stdout) -> list:
    try:
        cell = cells.cell(cell_name)
    except cells.CellError as error:
        raise BenchError(str(error)) from None
    if not cell.clocked:
        raise BenchError(f"{cell.name} has no clock, so it has no pulse widths")
    chosen = cases(pulse_tables(liberty, cell))
    timeline, windows = schedule(cell, chosen)
    shortest = ramp(min([EDGE_TRANSITION] + [case.transition for case in chosen]))
    folder = setup.folder / "pulse_width"
    run_deck(folder, deck(setup, cell, timeline, shortest), f"{cell.name} pulse widths")
    try:
        trace = spice.read_table(folder / "data.txt", vector_names(cell))
    except spice.SimulationError as error:
        raise BenchError(f"{cell.name} pulse widths: {error}") from None

    outcomes = []
    for case, (edge, end) in zip(chosen, windows):
        direction = 1 if case.value else -1
        missed = tuple(register.output for register in cell.registers
                       if not clean(trace, f"v({register.output.lower()})", setup.vdd, edge, edge, end,
                                    direction)[0])
        outcomes.append(Outcome(case, missed))
        verdict = f"{', '.join(missed)} did not load" if missed else "every bit loaded"
        print(f"{case.level} pulse of {case.width * 1e3:g} ps, transition {case.transition * 1e3:g} ps, "
              f"loading {case.value}: {verdict}", file=out)
    print_figures({"missed_loads": sum(len(outcome.missed) for outcome in outcomes)}, out)
    return outcomes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.pulsewidth",
                                     description="Load every data value through each least clock pulse that the "
                                                 "Liberty gives.")
    parser.add_argument("cell", help="a clocked cell of the characteriser's table")
    parser.add_argument("--liberty", help="the Liberty to try (default: the committed one of SIGNOFF_CORNER)")
    add_setup_options(parser, netlist="the cell's netlist")
    args = parser.parse_args(argv)
    try:
        setup = Setup.from_environment(args)
        liberty = Path(args.liberty) if args.liberty else liberty_path(setup.corner)
        run(setup, args.cell, liberty)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
