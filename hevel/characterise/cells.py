from dataclasses import dataclass, field

from .. import calibration, fpd, library
from . import conditions, nvlfunction
from .function import FunctionError, evaluate, parse, sense, swing
from .function import states as assignments


@dataclass(frozen=True)
class Register:
    state: str  # internal state name in Liberty (IQ0)
    data: str  # data pin (D0)
    output: str  # output pin that follows the state (Q0)


@dataclass(frozen=True)
class Cell:
    """A clocked cell has a clock and registers; a combinational one has a function for each output.

    side_states: clocked, levels of the inputs that are neither clock nor
    data; combinational, for each input the levels of the other inputs
    while it switches. Either way they are walked for the slowest.
    leakage_states: clocked, levels of every pin, clock and outputs
    included; combinational, levels of the inputs.
    """
    name: str
    ports: tuple  # subcircuit port order
    inputs: tuple
    outputs: tuple
    supplies: dict  # supply port to its level: "vdd" or "0"
    side_states: object
    leakage_states: tuple
    clock: str = None  # registers load on its rising edge
    registers: tuple = ()
    functions: dict = field(default_factory=dict)  # output to its Liberty function
    bias: tuple = ()  # ports that the fixture drives, never the characteriser
    fixture: tuple = ()  # SPICE lines around the cell, nodes named as its ports
    start: float = 0.0  # ns, first input event, after the fixture has settled
    calibration: dict = None  # input levels while the fixture calibrates
    settle: float = conditions.SETTLE  # ns after each input edge at the smallest load
    source: str = None  # where the function comes from, for generated files

    @property
    def clocked(self) -> bool:
        return bool(self.registers)

    def tree(self, output):
        return parse(self.functions[output], self.inputs)

    def outputs_at(self, levels: dict) -> dict:
        """Output levels of a combinational cell for the given input levels."""
        return {output: evaluate(self.tree(output), levels) for output in self.outputs}

    def leakage_pins(self) -> list:
        """The pins that a leakage state names, in Liberty order."""
        return list(self.inputs) + (list(self.outputs) if self.clocked else [])


def uniform(pins, level):
    return {pin: level for pin in pins}


# CELL DESCRIPTIONS
NVL_FUNCTION = nvlfunction.liberty_function()

CFG3_DATA = ("D0", "D1", "D2")
CFG3_OUTPUTS = ("Q0", "Q1", "Q2")

CELLS = {
    "hevel_cfg3": Cell(
        name="hevel_cfg3",
        ports=library.cell("hevel_cfg3").ports,
        inputs=("CCLK",) + CFG3_DATA,
        outputs=CFG3_OUTPUTS,
        supplies={"VDD": "vdd", "VSS": "0"},
        clock="CCLK",
        registers=tuple(Register(f"IQ{bit}", f"D{bit}", f"Q{bit}") for bit in range(3)),
        side_states=({},),
        leakage_states=(
            {"CCLK": 0, **uniform(CFG3_DATA, 0), **uniform(CFG3_OUTPUTS, 0)},
            {"CCLK": 1, **uniform(CFG3_DATA, 1), **uniform(CFG3_OUTPUTS, 1)},
            {"CCLK": 0, **uniform(CFG3_DATA, 1), **uniform(CFG3_OUTPUTS, 0)},
        ),
    ),
    "hevel_rbuf_1": Cell(
        name="hevel_rbuf_1",
        ports=library.cell("hevel_rbuf_1").ports,
        inputs=("A",),
        outputs=("X",),
        supplies={"VDD": "vdd", "VSS": "0"},
        functions={"X": "A"},
        side_states={"A": ({},)},
        leakage_states=({"A": 0}, {"A": 1}),
    ),
    "hevel_nvl": Cell(
        name="hevel_nvl",
        ports=library.cell("hevel_nvl").ports,
        inputs=nvlfunction.INPUTS,
        outputs=("Y",),
        supplies={"VDD": "vdd", "VSS": "0"},
        functions={"Y": NVL_FUNCTION},
        side_states={pin: nvlfunction.side_states(NVL_FUNCTION, pin) for pin in nvlfunction.INPUTS},
        leakage_states=(
            {"A": 0, "B": 0, "C1": 0, "C2": 0, "C3": 0},
            {"A": 1, "B": 0, "C1": 0, "C2": 1, "C3": 1},
            {"A": 1, "B": 1, "C1": 1, "C2": 1, "C3": 1},
        ),
        bias=("SW1", "SW2"),
        fixture=calibration.sources(),
        start=calibration.FIRST_SLOT,
        calibration=dict(fpd.CALIBRATION_PATTERN),
        settle=calibration.SETTLE,
        source=nvlfunction.SOURCE,
    ),
}


class CellError(ValueError):
    pass


def cell(name: str) -> Cell:
    check_table()
    if name not in CELLS:
        raise CellError(f"no description of {name} in the characteriser's table; known: {', '.join(sorted(CELLS))}")
    described = CELLS[name]
    check(described)
    return described


def check_table(described=None, table=None):
    """The characteriser describes exactly the cells that the cell table gives Liberty."""
    described = CELLS if described is None else described
    try:
        wanted = library.names(table, "liberty")
    except library.LibraryError as error:
        raise CellError(str(error)) from None
    missing = [name for name in wanted if name not in described]
    extra = [name for name in described if name not in wanted]
    if missing:
        raise CellError(f"the cell table gives {', '.join(missing)} Liberty, but the characteriser "
                        f"does not describe them")
    if extra:
        raise CellError(f"the characteriser describes {', '.join(extra)}, which the cell table gives no Liberty")


def check(described: Cell):
    """The description must be whole before anything is simulated."""
    ports = set(described.ports)
    for pin in described.inputs + described.outputs + tuple(described.supplies):
        if pin not in ports:
            raise CellError(f"{described.name}: pin {pin} is not a port of the subcircuit")
    check_bias(described)
    if described.clocked:
        check_clocked(described)
    else:
        check_combinational(described)


def check_clocked(described: Cell):
    if described.functions:
        raise CellError(f"{described.name}: a clocked cell's outputs follow its registers, not a function")
    if described.clock not in described.inputs:
        raise CellError(f"{described.name}: the clock {described.clock} is not an input")
    data = [register.data for register in described.registers]
    for register in described.registers:
        if register.data not in described.inputs:
            raise CellError(f"{described.name}: data pin {register.data} is not an input")
        if register.output not in described.outputs:
            raise CellError(f"{described.name}: output {register.output} is not an output")
    if not described.side_states:
        raise CellError(f"{described.name}: no side state is listed")
    side = set(described.inputs) - set(data) - {described.clock}
    for state in described.side_states:
        if set(state) != side:
            raise CellError(f"{described.name}: a side state must give exactly the pins {sorted(side)}, "
                            f"not {sorted(state)}")
    if len(described.leakage_states) != 3:
        raise CellError(f"{described.name}: three leakage states are needed, not {len(described.leakage_states)}")
    pins = set(described.inputs) | set(described.outputs)
    for state in described.leakage_states:
        if set(state) != pins:
            raise CellError(f"{described.name}: a leakage state must give every pin, not {sorted(state)}")


def check_bias(described: Cell):
    """Every bias pin is a port that only the fixture drives, from a source named after it."""
    name = described.name
    if bool(described.bias) != bool(described.fixture):
        raise CellError(f"{name}: bias pins and a fixture come together, not one without the other")
    signals = set(described.inputs) | set(described.outputs) | set(described.supplies)
    sources = [line.split()[:2] for line in described.fixture]
    for pin in described.bias:
        if pin not in described.ports or pin in signals:
            raise CellError(f"{name}: bias pin {pin} must be a port that is no input, output or supply")
        if [f"v{pin.lower()}", pin.lower()] not in [[word.lower() for word in source] for source in sources]:
            raise CellError(f"{name}: the fixture has no source v{pin.lower()} on {pin}")
    if described.fixture and described.start <= 0:
        raise CellError(f"{name}: a cell with a fixture needs a start after it has settled, not {described.start}")
    if described.calibration is not None:
        levels = described.calibration
        if set(levels) != set(described.inputs) or any(level not in (0, 1) for level in levels.values()):
            raise CellError(f"{name}: the calibration levels must give 0 or 1 on every input, not {levels}")


def check_combinational(described: Cell):
    name = described.name
    if described.clock is not None:
        raise CellError(f"{name}: a clock {described.clock} is given, but no register")
    if not described.inputs or not described.outputs:
        raise CellError(f"{name}: a combinational cell needs inputs and outputs")
    if set(described.functions) != set(described.outputs):
        raise CellError(f"{name}: functions are given for {sorted(described.functions)}, "
                        f"the outputs are {sorted(described.outputs)}")
    trees = {}
    for output in described.outputs:
        try:
            trees[output] = described.tree(output)
        except FunctionError as error:
            raise CellError(f"{name}: output {output}: {error}") from None

    # side states
    states = described.side_states
    if not isinstance(states, dict) or set(states) != set(described.inputs):
        raise CellError(f"{name}: side states must be listed for each input, {sorted(described.inputs)}")
    for pin, listed in states.items():
        others = set(described.inputs) - {pin}
        if not listed:
            raise CellError(f"{name}: no side state is listed for {pin}")
        for state in listed:
            if set(state) != others or any(level not in (0, 1) for level in state.values()):
                raise CellError(f"{name}: a side state of {pin} must give 0 or 1 on exactly the pins "
                                f"{sorted(others)}, not {state}")
        for output, tree in trees.items():
            if sense(tree, pin, described.inputs) is None:
                continue
            if not any(swing(tree, pin, state) for state in listed):
                raise CellError(f"{name}: no side state of {pin} lets it move {output}")

        # every state that lets the pin move an output is walked once, so the slowest is among them
        moving = [state for state in assignments(sorted(others))
                  if any(swing(tree, pin, state) for tree in trees.values())]
        if len({tuple(sorted(state.items())) for state in listed}) != len(listed):
            raise CellError(f"{name}: a side state of {pin} is listed twice")
        for state in listed:
            if state not in moving:
                raise CellError(f"{name}: side state {state} of {pin} moves no output")
        for state in moving:
            if state not in listed:
                raise CellError(f"{name}: the side states of {pin} leave out {state}, "
                                f"under which it moves an output")

    # leakage states
    wanted = min(3, 2 ** len(described.inputs))
    distinct = {tuple(sorted(state.items())) for state in described.leakage_states}
    if len(described.leakage_states) != wanted or len(distinct) != wanted:
        raise CellError(f"{name}: {wanted} different leakage states are needed, "
                        f"not {len(described.leakage_states)} with {len(distinct)} different")
    for state in described.leakage_states:
        if set(state) != set(described.inputs) or any(level not in (0, 1) for level in state.values()):
            raise CellError(f"{name}: a leakage state must give 0 or 1 on every input, not {state}")
