import argparse
import re
import sys
import tomllib
from pathlib import Path

# Only the standard library is imported here, because the Makefile lists the
# variants before the Python environment exists. The generators are imported
# where a view is built.

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/sweep.toml"
SCHEMATICS = ROOT / "cells"
STAGES = ("hevel_preinv", "hevel_maininv", "hevel_calsw", "hevel_rbuf_1")


class SweepError(ValueError):
    pass


def configured(config=CONFIG) -> list:
    """The cells of the sweep's sign-off configuration."""
    path = Path(config)
    if not path.is_file():
        raise SweepError(f"no sweep configuration at {path}")
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SweepError(f"{path} gives no [library] cells: {error}") from None
    if not cells or not all(isinstance(name, str) for name in cells):
        raise SweepError(f"{path}: [library] cells is empty or not a list of names")
    return cells


# SCHEMATIC REWRITE
def size(value: float) -> str:
    text = f"{value:.2f}"
    if abs(float(text) - value) > 1e-9:
        text = f"{value:.4f}".rstrip("0")
    return f"{text}u"


def subckt(folder: Path, name: str) -> list:
    """The lines of a library schematic from its .subckt line to its .ends line."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise SweepError(f"no library schematic {path}")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.subckt\s+{name}(\s.*)?", line, re.I)]
    ends = [index for index, line in enumerate(lines) if re.fullmatch(rf"\.ends\s+{name}\s*", line, re.I)]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SweepError(f"{path} does not hold one .subckt {name} ... .ends {name}")
    return lines[starts[0]:ends[0] + 1]


def rename(lines: list, old: str, new: str) -> list:
    first = re.sub(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", lines[0], flags=re.I)
    last = re.sub(rf"^(\.ends\s+){old}\b", rf"\g<1>{new}", lines[-1], flags=re.I)
    return [first, *lines[1:-1], last]


def replace_lines(lines: list, pattern: str, make, source: str, count=None) -> list:
    """Each line that matches replaced by make(match); too few or too many matches fail."""
    result, found = [], 0
    for line in lines:
        match = re.fullmatch(pattern, line)
        if match:
            found += 1
            made = make(match)
            result.extend(made if isinstance(made, list) else [made])
        else:
            result.append(line)
    if found == 0 or (count is not None and found != count):
        wanted = "at least one" if count is None else str(count)
        raise SweepError(f"{source}: {found} lines match {pattern!r}, not {wanted}; "
                         "the library schematic has changed")
    return result


def check_form(lines: list, word: str, pattern: str, source: str):
    """Every line that names the word must be of the form the rewrite knows, so that none keeps its size."""
    for line in lines:
        if re.search(rf"\b{word}\b", line) and not line.startswith("*") and not re.fullmatch(pattern, line):
            raise SweepError(f"{source}: the line {line!r} is not of a form the rewrite knows")


CAP_LINE = r"(X\S+ FG \S+ cap_cmim) w=\S+ l=\S+"
NEURON_NMOS = r"(XNN \S+ \S+ \S+ \S+ sg13_lv_nmos) w=\S+ l=\S+(?: ng=\d+)?"
NEURON_PMOS = r"(XNP \S+ \S+ \S+ \S+ sg13_lv_pmos) w=\S+ l=\S+(?: ng=\d+)?"


DRIVER_DEVICE = r"X(?:C\d|A|B)[NP]\d \S+ \S+ \S+ \S+ sg13_lv_[np]mos w=\S+ l=\S+"
DRIVER_DEVICES = 24     # four drivers of a NOR2 and an INV
SELECTOR_DEVICE = r"(XT[01][NP] \S+ \S+ \S+ \S+ sg13_lv_[np]mos) w=(\S+)u (l=\S+)"
OUTPUT_STAGE = r"X[NP]1 \S+ \S+ \S+ \S+ sg13_lv_[np]mos w=\S+ l=\S+"


def sized(width: float, length: float, fingers=1):
    """A device line's sizes; a device of several fingers gives its total width and ng."""
    count = f" ng={fingers}" if fingers > 1 else ""
    return lambda match: f"{match.group(1)} w={size(width)} l={size(length)}{count}"


def inverter_schematic(folder: Path, base: str, point, name: str) -> list:
    from .cells.neuron import neuron_fingers
    from .devices import mim_unit
    source = f"{base}.spice"
    lines = rename(subckt(folder, base), base, name)
    check_form(lines, "cap_cmim", CAP_LINE, source)
    lines = replace_lines(lines, CAP_LINE, sized(*mim_unit(point.unit_ff)), source)
    fingers = neuron_fingers(point)
    lines = replace_lines(lines, NEURON_NMOS, sized(point.nmos_width, point.length, fingers), source, count=1)
    lines = replace_lines(lines, NEURON_PMOS, sized(point.pmos_width, point.length, fingers), source, count=1)
    if point.drive == 2:
        lines = replace_lines(lines, DRIVER_DEVICE, parallel_copy, source, count=DRIVER_DEVICES)
    return lines


def parallel_copy(match) -> list:
    """A device line and its twin in the parallel gate, named with B; a NOR2's series node (*_S) is the twin's own."""
    name, *terminals = match.group(0).split()
    nets, rest = terminals[:4], terminals[4:]
    twin = [f"{name}B", *(f"{net}2" if net.endswith("_S") else net for net in nets), *rest]
    return [match.group(0), " ".join(twin)]


def doubled_width(match) -> str:
    return f"{match.group(1)} w={size(2 * float(match.group(2)))} {match.group(3)}"


def buffer_schematic(folder: Path, name: str) -> list:
    """hevel_rbuf_1 with its output stage twice, as the pre-inverter's buffer at drive 2."""
    source = "hevel_rbuf_1.spice"
    lines = rename(subckt(folder, "hevel_rbuf_1"), "hevel_rbuf_1", name)
    return replace_lines(lines, OUTPUT_STAGE, parallel_copy, source, count=2)


def switch_schematic(folder: Path, point, name: str) -> list:
    """SW1 as the point's stack; the nodes inside it are SW1_1, SW1_2 ..."""
    source = "hevel_calsw.spice"
    lines = rename(subckt(folder, "hevel_calsw"), "hevel_calsw", name)

    def stack(match):
        drain, gate, source_net, bulk = match.groups()
        count = point.switch_count
        nodes = [drain, *(f"SW1_{index}" for index in range(1, count)), source_net]
        letters = [""] if count == 1 else [chr(ord("A") + index) for index in range(count)]
        return [f"XS1{letter} {nodes[index]} {gate} {nodes[index + 1]} {bulk} sg13_lv_nmos "
                f"w={size(point.switch_width)} l={size(point.switch_length)}"
                for index, letter in enumerate(letters)]

    lines = replace_lines(lines, r"XS1 (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=\S+ l=\S+", stack, source, count=1)
    if point.drive == 2:
        lines = replace_lines(lines, SELECTOR_DEVICE, doubled_width, source, count=4)
    return lines


def core_schematic(folder: Path, name: str, stage_names: dict) -> list:
    source = "hevel_nvl.spice"
    lines = rename(subckt(folder, "hevel_nvl"), "hevel_nvl", name)
    for stage, count in (("hevel_preinv", 1), ("hevel_maininv", 1), ("hevel_calsw", 2)):
        lines = replace_lines(lines, rf"(X\S+ .*) {stage}", lambda match, stage=stage:
                              f"{match.group(1)} {stage_names[stage]}", source, count=count)
    return replace_lines(lines, r"(XPBUF .*) hevel_rbuf_1", lambda match:
                         f"{match.group(1)} {stage_names['hevel_rbuf_1']}", source, count=1)


def schematic(name: str, folder=SCHEMATICS) -> str:
    """A variant's schematic, every subcircuit in one file, rewritten from the library schematics."""
    from .cells import neuron
    generator, point = neuron.variant(name)
    folder = Path(folder)
    if generator is neuron.calsw:
        sources = ["hevel_calsw"]
        blocks = [switch_schematic(folder, point, name)]
    else:
        sources = ["hevel_nvl", *STAGES]
        stage_names = {
            "hevel_preinv": neuron.inverter_name("hevel_preinv", point),
            "hevel_maininv": neuron.inverter_name("hevel_maininv", point),
            "hevel_calsw": neuron.switch_name(point),
            "hevel_rbuf_1": neuron.buffer_name(point),
        }
        blocks = [core_schematic(folder, name, stage_names),
                  inverter_schematic(folder, "hevel_preinv", point, stage_names["hevel_preinv"]),
                  inverter_schematic(folder, "hevel_maininv", point, stage_names["hevel_maininv"]),
                  switch_schematic(folder, point, stage_names["hevel_calsw"]),
                  subckt(folder, "hevel_rbuf_1")]
        if point.drive == 2:
            blocks.append(buffer_schematic(folder, stage_names["hevel_rbuf_1"]))
    title = f"* {name}: generated by python -m hevel.sweep from " + ", ".join(f"cells/{source}.spice"
                                                                             for source in sources)
    return "\n".join([title, *("\n".join(block) for block in blocks)]) + "\n"


# VIEWS
def build(names: list, out: Path, folder=SCHEMATICS):
    from . import lef
    from .cells import neuron

    out = Path(out)
    for sub in ("gds", "lef", "cells"):
        (out / sub).mkdir(parents=True, exist_ok=True)
    for name in names:
        neuron.variant(name)
    for name in names:
        drawing = neuron.draw_variant(name)
        drawing.write(out / "gds" / f"{name}.gds")
        (out / "lef" / f"{name}.lef").write_text(lef.cell_lef(drawing))
        (out / "cells" / f"{name}.spice").write_text(schematic(name, folder))
        print(f"{name}: {drawing.width:.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.sweep",
                                     description="GDS, LEF and schematic of hevel_nvl and hevel_calsw variants.")
    parser.add_argument("--out", default="build/sweep", help="folder for gds/, lef/ and cells/")
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration that lists the variants")
    parser.add_argument("--list", action="store_true", help="print the configuration's variants and stop")
    parser.add_argument("names", nargs="*", help="variants to build (default: every cell of the configuration)")
    args = parser.parse_args(argv)

    try:
        names = args.names or configured(args.config)
        if args.list:
            print(" ".join(names))
            return 0
        build(names, Path(args.out))
    except ValueError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
