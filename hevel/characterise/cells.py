from dataclasses import dataclass


@dataclass(frozen=True)
class Register:
    state: str  # internal state name in Liberty (IQ0)
    data: str  # data pin (D0)
    output: str  # output pin that follows the state (Q0)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple  # subcircuit port order
    inputs: tuple
    outputs: tuple
    supplies: dict  # supply port to its level: "vdd" or "0"
    clock: str  # clock pin; registers load on its rising edge
    registers: tuple
    side_states: tuple  # levels of the inputs that are neither clock nor data, walked for the slowest
    leakage_states: tuple  # pin levels, clock and outputs included


def uniform(pins, level):
    return {pin: level for pin in pins}


# CELL TABLE
CFG3_DATA = ("D0", "D1", "D2")
CFG3_OUTPUTS = ("Q0", "Q1", "Q2")

CELLS = {
    "hevel_cfg3": Cell(
        name="hevel_cfg3",
        ports=("CCLK", "D0", "D1", "D2", "Q0", "Q1", "Q2", "VDD", "VSS"),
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
}


class CellError(ValueError):
    pass


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise CellError(f"no description of {name} in the cell table; known: {', '.join(sorted(CELLS))}")
    described = CELLS[name]
    check(described)
    return described


def check(described: Cell):
    """The description must be whole before anything is simulated."""
    ports = set(described.ports)
    for pin in described.inputs + described.outputs + tuple(described.supplies):
        if pin not in ports:
            raise CellError(f"{described.name}: pin {pin} is not a port of the subcircuit")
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
