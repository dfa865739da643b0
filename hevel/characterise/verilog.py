import argparse
import sys
from pathlib import Path

from .. import libreader as reader
from . import cells, conditions, function, libwriter

GENERATOR = "python -m hevel.characterise.verilog"


def first(groups, what):
    if not groups:
        raise reader.LibertyError(f"the Liberty has no {what}")
    return groups[0]


def table_value(timing, name, point):
    rows = first(timing.children(name), f"{name} table").values()
    i, j = point
    if i >= len(rows) or j >= len(rows[i]):
        raise reader.LibertyError(f"{name} has no entry {point}")
    return rows[i][j]


def timing_of(pin, kind, related):
    found = [group for group in pin.children("timing")
             if group.attributes.get("timing_type") == kind and group.attributes.get("related_pin") == related]
    return first(found, f"{kind} timing on {pin.name} from {related}")


def header(cell) -> list:
    ports = [port for port in cell.ports if port not in cell.supplies]
    source = f"{cell.source} and its Liberty" if cell.source else "its Liberty"
    return [f"// {cell.name}: written by {GENERATOR} from {source}; do not edit",
            "`timescale 1ns / 1ps", f"module {cell.name} ({', '.join(ports)});"] + \
        [f"  input {pin};" for pin in cell.inputs + cell.bias]


def model(cell, library_group) -> str:
    """A behavioural model whose specify block takes its figures from the Liberty tables."""
    group = library_group.child("cell", cell.name)
    pins = {pin.name: pin for pin in group.children("pin")}
    for name in cell.inputs + cell.outputs:
        if name not in pins:
            raise reader.LibertyError(f"{cell.name} has no pin {name} in the Liberty")
    if not cell.clocked:
        return combinational_model(cell, pins)
    clock = cell.clock
    lines = header(cell)
    lines += [f"  output reg {pin};" for pin in cell.outputs]
    lines += ["", f"  always @(posedge {clock}) begin"]
    lines += [f"    {register.output} <= {register.data};" for register in cell.registers]
    lines += ["  end", "", "  specify"]
    for register in cell.registers:
        timing = timing_of(pins[register.output], "rising_edge", clock)
        rise = table_value(timing, "cell_rise", conditions.VERILOG_POINT)
        fall = table_value(timing, "cell_fall", conditions.VERILOG_POINT)
        lines.append(f"    (posedge {clock} => ({register.output} +: {register.data})) = "
                     f"({libwriter.number(rise)}, {libwriter.number(fall)});")
    for register in cell.registers:
        limits = []
        for kind in ("setup_rising", "hold_rising"):
            timing = timing_of(pins[register.data], kind, clock)
            limits.append(max(table_value(timing, f"{sense}_constraint", conditions.VERILOG_CONSTRAINT_POINT)
                              for sense in ("rise", "fall")))
        lines.append(f"    $setuphold(posedge {clock}, {register.data}, "
                     f"{libwriter.number(limits[0])}, {libwriter.number(limits[1])});")
    timing = timing_of(pins[clock], "min_pulse_width", clock)
    for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        width = first(timing.children(name), name).values()[0][conditions.VERILOG_PULSE_POINT]
        lines.append(f"    $width({edge} {clock}, {libwriter.number(width)});")
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


PATH = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def liberty_function(cell, pin):
    """The output's function as the Liberty gives it, which must be the cell table's."""
    text = pin.attributes.get("function")
    if text is None:
        raise reader.LibertyError(f"{cell.name}: output {pin.name} has no function in the Liberty")
    try:
        tree = function.parse(text, cell.inputs)
    except function.FunctionError as error:
        raise reader.LibertyError(f"{cell.name}: output {pin.name}: {error}") from None
    expected = cell.tree(pin.name)
    for levels in function.states(cell.inputs):
        if function.evaluate(tree, levels) != function.evaluate(expected, levels):
            raise reader.LibertyError(f"{cell.name}: output {pin.name} is {text} in the Liberty, "
                                      f"{cell.functions[pin.name]} in the cell table")
    return tree


def combinational_model(cell, pins) -> str:
    lines = header(cell)
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines.append("")

    # a bias pin that is exactly 1 calibrates; 0 and an open pin (z) operate
    if cell.bias:
        held = " || ".join(f"({pin} === 1'b1)" for pin in cell.bias)
        lines += [f"  wire calibrating = {held};", ""]
    paths = []
    for output in cell.outputs:
        tree = liberty_function(cell, pins[output])
        value = function.verilog(tree)
        if cell.bias:
            value = "calibrating ? 1'bx : " + value
        lines.append(f"  assign {output} = {value};")
        for pin in cell.inputs:
            timing_sense = function.sense(tree, pin, cell.inputs)
            if timing_sense is None:
                continue
            found = [group for group in pins[output].children("timing")
                     if group.attributes.get("related_pin") == pin]
            timing = first(found, f"timing on {output} from {pin}")
            written = timing.attributes.get("timing_sense")
            if written != timing_sense:
                raise reader.LibertyError(f"{cell.name}: the arc from {pin} to {output} is {written}, "
                                          f"the function makes it {timing_sense}")
            rise = libwriter.number(table_value(timing, "cell_rise", conditions.VERILOG_POINT))
            fall = libwriter.number(table_value(timing, "cell_fall", conditions.VERILOG_POINT))
            paths.append(f"    ({pin} {PATH[timing_sense]} {output}) = ({rise}, {fall});")
    lines += ["", "  specify", *paths, "  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default=f"lib/{conditions.CORNERS['tt'].library}.lib", help="Liberty to read")
    parser.add_argument("--out", default="cells", help="folder for CELL.v")
    args = parser.parse_args(argv)
    try:
        library_group = reader.read(Path(args.lib))
        texts = {name: model(cells.cell(name), library_group) for name in args.cells}
    except (reader.LibertyError, cells.CellError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        path = Path(args.out) / f"{name}.v"
        path.write_text(text)
        print(f"verilog: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
