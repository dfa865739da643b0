import argparse
import sys
from dataclasses import dataclass

# Only the standard library is imported here, because the Makefile reads the
# cell lists before the Python environment exists.


class LibraryError(ValueError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    family: str  # generator module under hevel.cells
    generator: str  # function in that module
    ports: tuple  # subcircuit port order
    judged_by: str = None  # "liberty", "bench:NAME", or None for a cell with no behaviour
    arguments: tuple = ()  # for the generator

    @property
    def liberty(self) -> bool:
        return self.judged_by == "liberty"

    @property
    def bench(self) -> str:
        if self.judged_by and self.judged_by.startswith("bench:"):
            return self.judged_by[len("bench:"):]
        return None


def entry(name, family, generator, ports, judged_by=None, arguments=()):
    return LibraryCell(name, family, generator, tuple(ports.split()), judged_by, arguments)


# CELL TABLE
# Every library cell, once, in the order the views are listed in.
TABLE = (
    entry("hevel_preinv", "neuron", "preinv", "A B C1 C2 SW2 G5 FG OUT VDD VSS", "bench:weighted_inverter"),
    entry("hevel_maininv", "neuron", "maininv", "A B C2 C3 SW2 G3 FG OUT Y VDD VSS", "bench:weighted_inverter"),
    entry("hevel_calsw", "neuron", "calsw", "SW1 SW2 D1 D0 FG OUT G VDD VSS", "bench:calsw"),
    entry("hevel_cfg3", "registers", "cfg3", "CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS", "liberty"),
    entry("hevel_rbuf_1", "buffers", "rbuf_1", "A X VDD VSS", "liberty"),
    entry("hevel_nvl", "neuron", "core", "A B C1 C2 C3 SW1 SW2 Y VDD VSS", "liberty"),
    entry("hevel_tap", "ends", "tap", "VDD VSS"),
    entry("hevel_fill_1", "ends", "fill", "VDD VSS", arguments=(1,)),
    entry("hevel_fill_2", "ends", "fill", "VDD VSS", arguments=(2,)),
    entry("hevel_fill_4", "ends", "fill", "VDD VSS", arguments=(4,)),
)


def check(table=None) -> dict:
    """The table by name; a cell named twice or described in part is an error."""
    cells = {}
    for cell in TABLE if table is None else table:
        if cell.name in cells:
            raise LibraryError(f"{cell.name} is named twice in the cell table")
        if not cell.family or not cell.generator:
            raise LibraryError(f"{cell.name}: the cell table gives no family or generator")
        if not cell.ports or len(set(cell.ports)) != len(cell.ports):
            raise LibraryError(f"{cell.name}: the ports {' '.join(cell.ports)} are empty or repeat")
        if cell.judged_by is not None and not (cell.liberty or cell.bench):
            raise LibraryError(f"{cell.name}: judged by {cell.judged_by!r}, not liberty or bench:NAME")
        cells[cell.name] = cell
    return cells


def cell(name: str, table=None) -> LibraryCell:
    cells = check(table)
    if name not in cells:
        raise LibraryError(f"{name} is not in the cell table; it holds {', '.join(cells)}")
    return cells[name]


def known(name: str) -> str:
    """A cell name on the command line, checked against the table."""
    try:
        return cell(name).name
    except LibraryError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def names(table=None, kind="all") -> list:
    """Cell names of one kind: all, liberty, bench, fill or a family's name."""
    cells = check(table).values()
    choose = {
        "all": lambda cell: True,
        "liberty": lambda cell: cell.liberty,
        "bench": lambda cell: cell.bench is not None,
        "fill": lambda cell: cell.generator == "fill",
    }
    families = {cell.family for cell in cells}
    if kind in families:
        return [cell.name for cell in cells if cell.family == kind]
    if kind not in choose:
        raise LibraryError(f"no list {kind!r}; the lists are {', '.join(sorted(choose) + sorted(families))}")
    return [cell.name for cell in cells if choose[kind](cell)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.library", description="Cell lists from the cell table.")
    parser.add_argument("kind", nargs="?", default="all", help="all, liberty, bench, fill or a family")
    args = parser.parse_args(argv)
    try:
        print(" ".join(names(kind=args.kind)))
    except LibraryError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
