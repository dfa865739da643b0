from . import conditions
from .function import sense as timing_sense_of
from .runs import worst
from .waves import MeasureError

GENERATOR = "python -m hevel.characterise"


def number(value: float) -> str:
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def row(values) -> str:
    return '"' + ", ".join(number(value) for value in values) + '"'


def time(seconds_in_ns: float) -> float:
    return seconds_in_ns * 1e-9 / conditions.TIME_UNIT


# TEMPLATES
def templates() -> list:
    transitions = row(conditions.TRANSITIONS)
    loads = row(conditions.LOADS)
    constraint = row(conditions.CONSTRAINT_TRANSITIONS)
    pulse = row(conditions.PULSE_TRANSITIONS)
    return [
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({transitions});",
        f"    index_2 ({loads});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({constraint});",
        f"    index_2 ({constraint});",
        "  }",
        "  lu_table_template (pulse_template) {",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 ({pulse});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({transitions});",
        f"    index_2 ({loads});",
        "  }",
        "  power_lut_template (passive_template) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({transitions});",
        "  }",
    ]


def table2(name, kind, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({kind}) {{", f"{pad}  values ( \\"]
    rows = [row(line) for line in values]
    lines += [f"{pad}    {text}, \\" for text in rows[:-1]] + [f"{pad}    {rows[-1]} \\"]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def table1(name, kind, values, indent):
    pad = " " * indent
    return [f"{pad}{name} ({kind}) {{", f"{pad}  values ({row(values)});", f"{pad}}}"]


# FIGURES FROM THE RUNS
def grid(points, pick):
    return [[pick(points[(i, j)]) for j in range(len(conditions.LOADS))] for i in range(len(conditions.TRANSITIONS))]


def arc_value(point, output, sense, figure):
    """The slowest side state's figure (or the largest energy)."""
    entries = {key[2]: value[figure] for key, value in point["arcs"].items() if key[0] == output and key[1] == sense}
    if not entries:
        raise MeasureError(f"no {sense} arc to {output} was measured")
    return worst(entries)[1]


def data_value(point, pin, clock_level, sense, figure):
    key = (pin, clock_level, sense)
    if key not in point["data"]:
        raise MeasureError(f"no {sense} of {pin} with the clock at {clock_level} was measured")
    values = point["data"][key][figure]
    return worst(dict(enumerate(values)))[1]


def capacitance(points, getter):
    """The largest over every transition, at the smallest load, in pF."""
    values = {i: getter(points[(i, 0)]) for i in range(len(conditions.TRANSITIONS))}
    return worst(values)[1] / conditions.CAPACITANCE_UNIT


def when(state, pins):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in pins)


def logic_value(point, output, pin, sense, figure):
    """The slowest side state's figure (or the largest energy) of one combinational arc."""
    entries = {key[3]: value[figure] for key, value in point["arcs"].items()
               if key[:3] == (output, pin, sense)}
    if not entries:
        raise MeasureError(f"no {sense} arc from {pin} to {output} was measured")
    return worst(entries)[1]


def logic_capacitance(point, pin, sense):
    key = (pin, sense)
    if key not in point["capacitance"]:
        raise MeasureError(f"no {sense} of {pin} was measured")
    return worst(dict(enumerate(point["capacitance"][key])))[1]


# CELL
def cell_lines(cell, results, area) -> list:
    lines = [f"  cell ({cell.name}) {{"]
    if area is not None:
        lines.append(f"    area : {number(area)};")

    # leakage
    pins = cell.leakage_pins()
    leakage = [(state, power / conditions.LEAKAGE_UNIT) for state, power in results["leakage"]]
    mean = sum(value for _, value in leakage) / len(leakage)
    lines.append(f"    cell_leakage_power : {number(mean)};")
    for state, value in leakage:
        lines += ["    leakage_power () {", f"      value : {number(value)};",
                  f'      when : "{when(state, pins)}";', "    }"]

    lines += clocked_lines(cell, results) if cell.clocked else combinational_lines(cell, results)
    lines.append("  }")
    return lines


def input_lines(rise: float, fall: float) -> list:
    return [f"      capacitance : {number(max(rise, fall))};", f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};", f"      max_transition : {number(conditions.MAX_TRANSITION)};"]


def combinational_lines(cell, results) -> list:
    points = results["table"]
    energy = 1 / conditions.ENERGY_UNIT
    lines = []

    # inputs
    for pin in cell.inputs:
        rise = capacitance(points, lambda point: logic_capacitance(point, pin, "rise"))
        fall = capacitance(points, lambda point: logic_capacitance(point, pin, "fall"))
        lines += [f"    pin ({pin}) {{", "      direction : input;"] + input_lines(rise, fall) + ["    }"]

    # bias pins, whose fixture drives only their fall
    for pin in cell.bias:
        fall = capacitance(points, lambda point: logic_capacitance(point, pin, "fall"))
        lines += [f"    pin ({pin}) {{", "      direction : input;", f"      capacitance : {number(fall)};", "    }"]

    # outputs
    for output in cell.outputs:
        tree = cell.tree(output)
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{cell.functions[output]}";',
                  f"      max_capacitance : {number(conditions.MAX_CAPACITANCE)};"]
        related = [(pin, timing_sense_of(tree, pin, cell.inputs)) for pin in cell.inputs]
        related = [(pin, timing_sense) for pin, timing_sense in related if timing_sense]
        for pin, timing_sense in related:
            lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : combinational;",
                      f"        timing_sense : {timing_sense};"]
            for name, edge, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                       ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
                values = grid(points, lambda point: time(logic_value(point, output, pin, edge, figure)))
                lines += table2(name, "delay_template", values, 8)
            lines.append("      }")
        for pin, _ in related:
            lines += ["      internal_power () {", f'        related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                values = grid(points, lambda point: logic_value(point, output, pin, edge, "energy") * energy)
                lines += table2(f"{edge}_power", "energy_template", values, 8)
            lines.append("      }")
        lines.append("    }")
    return lines


def clocked_lines(cell, results) -> list:
    points = results["table"]
    energy = 1 / conditions.ENERGY_UNIT
    lines = []

    # clock pin
    clock_rise = capacitance(points, lambda point: point["clock_capacitance"]["rise"])
    clock_fall = capacitance(points, lambda point: point["clock_capacitance"]["fall"])
    lines += [f"    pin ({cell.clock}) {{", "      direction : input;", "      clock : true;"]
    lines += input_lines(clock_rise, clock_fall)
    lines += ["      timing () {", f'        related_pin : "{cell.clock}";', "        timing_type : min_pulse_width;"]
    high = [time(results["pulse"][("high", i)]) for i in range(len(conditions.PULSE_TRANSITIONS))]
    low = [time(results["pulse"][("low", i)]) for i in range(len(conditions.PULSE_TRANSITIONS))]
    lines += table1("rise_constraint", "pulse_template", high, 8)
    lines += table1("fall_constraint", "pulse_template", low, 8)
    lines += ["      }", "      internal_power () {"]
    lines += table1("rise_power", "passive_template",
                    [points[(i, 0)]["clock_energy"]["rise"] * energy for i in range(len(conditions.TRANSITIONS))], 8)
    lines += table1("fall_power", "passive_template",
                    [points[(i, 0)]["clock_energy"]["fall"] * energy for i in range(len(conditions.TRANSITIONS))], 8)
    lines += ["      }", "    }"]

    # data pins
    for register in cell.registers:
        pin = register.data
        rise = capacitance(points, lambda point: max(data_value(point, pin, level, "rise", "capacitance")
                                                     for level in (0, 1)))
        fall = capacitance(points, lambda point: max(data_value(point, pin, level, "fall", "capacitance")
                                                     for level in (0, 1)))
        lines += [f"    pin ({pin}) {{", "      direction : input;", '      nextstate_type : "data";']
        lines += input_lines(rise, fall)
        for kind in ("setup", "hold"):
            lines += ["      timing () {", f'        related_pin : "{cell.clock}";',
                      f"        timing_type : {kind}_rising;"]
            for sense in ("rise", "fall"):
                values = [[time(results[kind][(sense, pin, i, j)]) for j in range(len(conditions.CONSTRAINT_TRANSITIONS))]
                          for i in range(len(conditions.CONSTRAINT_TRANSITIONS))]
                lines += table2(f"{sense}_constraint", "constraint_template", values, 8)
            lines.append("      }")
        for clock_level in (1, 0):
            condition = cell.clock if clock_level else f"!{cell.clock}"
            lines += ["      internal_power () {", f'        when : "{condition}";']
            for sense in ("rise", "fall"):
                values = [data_value(points[(i, 0)], pin, clock_level, sense, "energy") * energy
                          for i in range(len(conditions.TRANSITIONS))]
                lines += table1(f"{sense}_power", "passive_template", values, 8)
            lines.append("      }")
        lines.append("    }")

    # outputs
    for register in cell.registers:
        output = register.output
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{register.state}";',
                  f"      max_capacitance : {number(conditions.MAX_CAPACITANCE)};",
                  "      timing () {", f'        related_pin : "{cell.clock}";', "        timing_type : rising_edge;",
                  "        timing_sense : non_unate;"]
        for name, sense, figure in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                    ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
            values = grid(points, lambda point: time(arc_value(point, output, sense, figure)))
            lines += table2(name, "delay_template", values, 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{cell.clock}";']
        for sense in ("rise", "fall"):
            values = grid(points, lambda point: arc_value(point, output, sense, "energy") * energy)
            lines += table2(f"{sense}_power", "energy_template", values, 8)
        lines += ["      }", "    }"]

    for register in cell.registers:
        lines += [f"    ff ({register.state}, {register.state}N) {{", f'      clocked_on : "{cell.clock}";',
                  f'      next_state : "{register.data}";', "    }"]
    return lines


# LIBRARY
def library(corner, cells_results, areas) -> str:
    """cells_results: [(cell, results)]; areas: cell name to um2 or None."""
    name = corner.library
    lines = [f"/* {name}: written by {GENERATOR}; do not edit */", f"library ({name}) {{",
             "  delay_model : table_lookup;", "  capacitive_load_unit (1, pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             f"  input_threshold_pct_rise : {number(conditions.INPUT_THRESHOLD * 100)};",
             f"  input_threshold_pct_fall : {number(conditions.INPUT_THRESHOLD * 100)};",
             f"  output_threshold_pct_rise : {number(conditions.OUTPUT_THRESHOLD * 100)};",
             f"  output_threshold_pct_fall : {number(conditions.OUTPUT_THRESHOLD * 100)};",
             f"  slew_lower_threshold_pct_rise : {number(conditions.SLEW_LOWER * 100)};",
             f"  slew_lower_threshold_pct_fall : {number(conditions.SLEW_LOWER * 100)};",
             f"  slew_upper_threshold_pct_rise : {number(conditions.SLEW_UPPER * 100)};",
             f"  slew_upper_threshold_pct_fall : {number(conditions.SLEW_UPPER * 100)};",
             f"  slew_derate_from_library : {number(conditions.SLEW_DERATE)};",
             "  nom_process : 1;", f"  nom_temperature : {number(corner.temp)};",
             f"  nom_voltage : {number(corner.vdd)};",
             f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {number(corner.temp)};",
             f"    voltage : {number(corner.vdd)};", "  }", f"  default_operating_conditions : {name};"]
    lines += templates()
    for cell, results in cells_results:
        lines += cell_lines(cell, results, areas.get(cell.name))
    lines.append("}")
    return "\n".join(lines) + "\n"
