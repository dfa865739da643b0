import dataclasses
from dataclasses import dataclass
from pathlib import Path

from . import conditions, search, spice
from .function import sense as timing_sense
from .waves import MeasureError, Timeline, clean, ramp, transition

KINDS = ("table", "setup", "hold", "pulse", "leakage")
COMBINATIONAL_KINDS = ("table", "leakage")
CALIBRATED_KINDS = ("survey", "sweep", "leakage")


@dataclass(frozen=True)
class Job:
    kind: str
    cell: str
    corner: str
    netlist: str
    folder: str
    part: object = None  # survey: its grid point; sweep: its load index
    states: tuple = ()  # sweep: (pin, side state indexes) of the slowest side states

    @property
    def label(self):
        part = "" if self.part is None else f" {self.part}"
        return f"{self.cell} {self.kind}{part} at {self.corner}"


# RUN COUNT
def planned_runs(kind: str) -> int:
    """Transient analyses that one job makes, known before it starts."""
    search_runs = 2 + conditions.SEARCH_STEPS
    if kind == "table":
        return len(conditions.TRANSITIONS) * len(conditions.LOADS)
    if kind in ("setup", "hold"):
        return len(conditions.CONSTRAINT_TRANSITIONS) ** 2 * search_runs
    if kind == "pulse":
        return len(conditions.PULSE_TRANSITIONS) * search_runs
    if kind == "leakage":
        return 1
    if kind in ("survey", "sweep"):
        return len(job_parts(kind))
    raise ValueError(f"no job kind {kind!r}")


def job_parts(kind) -> tuple:
    """The parts that a kind is split into, one job and one transient each."""
    if kind == "survey":
        return conditions.SURVEY_POINTS
    if kind == "sweep":
        return tuple(range(len(conditions.LOADS)))
    return (None,)


def job_kinds(cell) -> tuple:
    if cell.clocked:
        return KINDS
    return CALIBRATED_KINDS if cell.fixture else COMBINATIONAL_KINDS


def planned_total(kinds=KINDS) -> int:
    """Transient analyses for one cell at one corner."""
    return sum(planned_runs(kind) for kind in kinds)


class BudgetError(RuntimeError):
    pass


def check_budget(cells) -> int:
    """Transient analyses for the cells at one corner, each cell within the budget."""
    total = 0
    for cell in cells:
        planned = planned_total(job_kinds(cell))
        if planned > conditions.RUN_BUDGET:
            raise BudgetError(f"{cell.name}: {planned} transient runs per cell and corner exceed the budget of "
                              f"{conditions.RUN_BUDGET}")
        total += planned
    return total


def worst(values: dict):
    """The key and value of the largest entry; ties go to the first key in sorted order."""
    if not values:
        raise MeasureError("nothing to choose the worst from")
    key = max(sorted(values), key=lambda name: values[name])
    return key, values[key]


# HELPERS
def settle_clock(load):
    return conditions.SETTLE + conditions.SETTLE_PER_PF * load


def supply_power(trace, cell, vdd):
    """Power from the supplies (W) at every point, as a new column."""
    total = [0.0] * len(trace.time)
    for port, level in cell.supplies.items():
        if level != "vdd":
            continue
        current = trace.column(f"i(v{port.lower()})")
        total = [power - vdd * value for power, value in zip(total, current)]
    trace.columns["supply"] = total
    return total


def energy(trace, start, end):
    """Supply energy (J) over the window beyond the leakage at its start."""
    leakage = trace.at("supply", start)
    return (trace.integral("supply", start, end) - leakage * (end - start)) * 1e-9


def charge_capacitance(trace, pin, vdd, start, end):
    """Charge into the pin over the window divided by the swing (F)."""
    charge = -trace.integral(f"i(v{pin.lower()})", start, end) * 1e-9
    return abs(charge) / vdd


def push_out_limit(references, key, reference):
    """Largest passing delay; none at the passing end, nor where that end already failed,
    so that the bracket check reports it."""
    if reference or key not in references:
        return None
    return references[key] * (1 + conditions.PUSH_OUT)


def session(job, cell, corner, title):
    spice.check_netlist(job.netlist, cell)
    return spice.Session(Path(job.folder), spice.deck(cell, corner, job.netlist, title), spice.vectors(cell))


def loads(cell, load):
    return {pin: load for pin in cell.outputs}


# DELAY, SLEW, ENERGY AND CAPACITANCE
def table_schedule(cell, transition_time, load):
    """The registers' data pins move together, under each side state in turn."""
    full = ramp(transition_time)
    data_pins = [register.data for register in cell.registers]
    start = {**cell.side_states[0], **{pin: 0 for pin in data_pins}}
    timeline = Timeline(cell.inputs, cell.clock, start, full, full, conditions.SETTLE, settle_clock(load))
    marks = {"arcs": [], "data_low": [], "data_high": []}
    timeline.edge(1)
    timeline.edge(0)
    for index, side in enumerate(cell.side_states):
        if index:
            timeline.data(side)
            timeline.edge(1)
            timeline.edge(0)
        base = timeline.level(data_pins[0])
        for level in (1 - base, base):
            data = timeline.data({pin: level for pin in data_pins})
            rise = timeline.edge(1)
            timeline.edge(0)
            marks["arcs"].append((index, level, rise))
            marks["data_low"].append((data_pins, level, data))
    marks["quiet"] = (timeline.edge(1), timeline.edge(0))
    timeline.edge(1)
    for pin in data_pins:
        level = timeline.level(pin)
        marks["data_high"].append(([pin], 1 - level, timeline.data({pin: 1 - level})))
        marks["data_high"].append(([pin], level, timeline.data({pin: level})))
    timeline.edge(0)
    return timeline, marks


def table_point(session_, cell, corner, i, j):
    transition_time, load = conditions.TRANSITIONS[i], conditions.LOADS[j]
    timeline, marks = table_schedule(cell, transition_time, load)
    trace = session_.tran(timeline.waves, loads(cell, load), corner.vdd, timeline.time, ramp(transition_time),
                          f"table_{i}_{j}")
    supply_power(trace, cell, corner.vdd)
    vdd = corner.vdd

    # clock alone
    rise, fall = marks["quiet"]
    for pin in cell.outputs:
        moved = trace.crossings(f"v({pin.lower()})", conditions.OUTPUT_THRESHOLD * vdd, rise.start, fall.end)
        if moved:
            raise MeasureError(f"{cell.name}: {pin} moved while only the clock toggled")
    point = {
        "clock_energy": {"rise": energy(trace, rise.start, rise.end), "fall": energy(trace, fall.start, fall.end)},
        "clock_capacitance": {"rise": charge_capacitance(trace, cell.clock, vdd, rise.start, rise.end),
                              "fall": charge_capacitance(trace, cell.clock, vdd, fall.start, fall.end)},
        "arcs": {}, "data": {},
    }

    # clock to outputs, every register at once, each side state
    count = len(cell.registers)
    for side, level, edge in marks["arcs"]:
        direction = 1 if level else -1
        sense = "rise" if level else "fall"
        spent = energy(trace, edge.start, edge.end) - point["clock_energy"]["rise"]
        if level:
            spent -= count * load * 1e-12 * vdd ** 2
        for register in cell.registers:
            moved = transition(trace, f"v({register.output.lower()})", vdd, edge.clock, edge.clock, edge.end,
                               direction)
            point["arcs"][(register.output, sense, side)] = {"delay": moved.delay, "slew": moved.slew,
                                                             "energy": spent / count}

    # data pins with the clock low and high
    for group, clock_level in (("data_low", 0), ("data_high", 1)):
        for pins, level, step in marks[group]:
            sense = "rise" if level else "fall"
            spent = energy(trace, step.start, step.end) / len(pins)
            for pin in pins:
                entry = point["data"].setdefault((pin, clock_level, sense), {"energy": [], "capacitance": []})
                entry["energy"].append(spent)
                entry["capacitance"].append(charge_capacitance(trace, pin, vdd, step.start, step.end))
    return point


# COMBINATIONAL DELAY, SLEW, ENERGY AND CAPACITANCE
def settle_logic(cell, load):
    return cell.settle + conditions.SETTLE_PER_PF * load


def logic_schedule(cell, transitions, load):
    """Each input rises and falls under each of its side states, one input at a time, for each transition in turn."""
    full = ramp(transitions[0])
    settle = settle_logic(cell, load)
    first = cell.inputs[0]
    levels = cell.calibration or {**cell.side_states[first][0], first: 0}
    timeline = Timeline(cell.inputs, None, levels, full, full, settle, settle, cell.start)
    steps = []
    for index, transition_time in enumerate(transitions):
        timeline.data_ramp = ramp(transition_time)
        for pin in cell.inputs:
            for side, levels in enumerate(cell.side_states[pin]):
                if any(timeline.level(other) != level for other, level in levels.items()):
                    timeline.data(levels)
                start = timeline.level(pin)
                for level in (1 - start, start):
                    steps.append((index, pin, side, level, timeline.data({pin: level})))
    return timeline, steps


def step_energy(trace, start, middle, end):
    """Supply energy (J) over the window beyond the leakage before the edge and the leakage after it."""
    before = trace.at("supply", start)
    after = trace.at("supply", end)
    return (trace.integral("supply", start, end) - before * (middle - start) - after * (end - middle)) * 1e-9


def logic_points(session_, cell, corner, indexes, j, label):
    """Grid points (i, j) for the transition indexes given, walked one after another in one transient."""
    load = conditions.LOADS[j]
    transitions = [conditions.TRANSITIONS[i] for i in indexes]
    timeline, steps = logic_schedule(cell, transitions, load)
    trace = session_.tran(timeline.waves, loads(cell, load), corner.vdd, timeline.time + conditions.TAIL,
                          ramp(min(transitions)), label)
    supply_power(trace, cell, corner.vdd)
    vdd = corner.vdd
    points = {(i, j): {"arcs": {}, "capacitance": {}} for i in indexes}

    # bias pins fall once, driven by the fixture
    for pin in cell.bias:
        fall = charge_capacitance(trace, pin, vdd, trace.time[0], cell.start)
        for point in points.values():
            point["capacitance"][(pin, "fall")] = [fall]
    for index, pin, side, level, step in steps:
        point = points[(indexes[index], j)]
        sense = "rise" if level else "fall"
        levels = cell.side_states[pin][side]
        before = cell.outputs_at({**levels, pin: 1 - level})
        after = cell.outputs_at({**levels, pin: level})
        point["capacitance"].setdefault((pin, sense), []).append(
            charge_capacitance(trace, pin, vdd, step.start, step.end))

        moving = [output for output in cell.outputs if before[output] != after[output]]
        for output in cell.outputs:
            if output not in moving and trace.crossings(f"v({output.lower()})", conditions.OUTPUT_THRESHOLD * vdd,
                                                        step.start, step.end):
                raise MeasureError(f"{cell.name}: {output} moved while {pin} went to {level} and should stay at "
                                   f"{after[output]}")
        # the supplies charge the load of every rising output
        spent = step_energy(trace, step.start, step.data[pin], step.end) - sum(
            load * 1e-12 * vdd ** 2 for output in moving if after[output])
        for output in moving:
            direction = 1 if after[output] else -1
            moved = transition(trace, f"v({output.lower()})", vdd, step.data[pin], step.start, step.end, direction)
            point["arcs"][(output, pin, "rise" if after[output] else "fall", side)] = {
                "delay": moved.delay, "slew": moved.slew, "energy": spent / len(moving)}
    return points


def logic_point(session_, cell, corner, i, j):
    return logic_points(session_, cell, corner, [i], j, f"table_{i}_{j}")[(i, j)]


def table_job(job, cell, corner):
    measure = table_point if cell.clocked else logic_point
    points = {}
    with session(job, cell, corner, f"{cell.name} delay and energy") as simulator:
        for i in range(len(conditions.TRANSITIONS)):
            for j in range(len(conditions.LOADS)):
                points[(i, j)] = measure(simulator, cell, corner, i, j)
    return points


# CALIBRATED CELLS
def survey_job(job, cell, corner):
    """Every side state at one grid point, after one calibration."""
    i, j = job.part
    with session(job, cell, corner, f"{cell.name} side states at {i}, {j}") as simulator:
        return logic_points(simulator, cell, corner, [i], j, f"survey_{i}_{j}")[(i, j)]


def slowest_states(cell, surveys: dict) -> tuple:
    """(pin, side state indexes): the slowest side state of each arc at each survey point."""
    chosen = {pin: set() for pin in cell.inputs}
    for grid_point, point in sorted(surveys.items()):
        arcs = {}
        for (output, pin, sense, side), figures in point["arcs"].items():
            arcs.setdefault((output, pin, sense), {})[side] = figures["delay"]
        for (output, pin, sense), delays in arcs.items():
            chosen[pin].add(worst(delays)[0])
        for output in cell.outputs:
            for pin in cell.inputs:
                if not timing_sense(cell.tree(output), pin, cell.inputs):
                    continue
                for edge in ("rise", "fall"):
                    if (output, pin, edge) not in arcs:
                        raise MeasureError(f"{cell.name}: the survey at {grid_point} measured no {edge} of "
                                           f"{output} from {pin}")
    return tuple((pin, tuple(sorted(chosen[pin]))) for pin in cell.inputs if chosen[pin])


def sweep_job(job, cell, corner):
    """The slowest side states at every transition of one load, after one calibration."""
    j = job.part
    chosen = dict(job.states)
    if set(chosen) != set(cell.inputs):
        raise MeasureError(f"{cell.name}: the sweep has side states for {sorted(chosen)}, "
                           f"not for every input {sorted(cell.inputs)}")
    narrow = dataclasses.replace(cell, side_states={pin: tuple(cell.side_states[pin][side] for side in chosen[pin])
                                                    for pin in cell.inputs})
    indexes = list(range(len(conditions.TRANSITIONS)))
    with session(job, cell, corner, f"{cell.name} slowest side states at load {j}") as simulator:
        points = logic_points(simulator, narrow, corner, indexes, j, f"sweep_{j}")
    for point in points.values():
        point["arcs"] = {(output, pin, sense, chosen[pin][side]): figures
                         for (output, pin, sense, side), figures in point["arcs"].items()}
    return points


def calibrated_table(cell, surveys: dict, sweeps: dict) -> dict:
    """Grid points from the sweeps, each surveyed point checked against its own survey."""
    points = {}
    for found in sweeps.values():
        points.update(found)
    wanted = {(i, j) for i in range(len(conditions.TRANSITIONS)) for j in range(len(conditions.LOADS))}
    if set(points) != wanted:
        raise MeasureError(f"{cell.name}: the sweeps gave {len(points)} of {len(wanted)} grid points")
    for grid_point, survey in sorted(surveys.items()):
        swept = points[grid_point]["arcs"]
        for key, figures in sorted(swept.items()):
            if key not in survey["arcs"]:
                raise MeasureError(f"{cell.name}: the survey at {grid_point} has no arc {key}")
            delay, first = figures["delay"], survey["arcs"][key]["delay"]
            bound = max(conditions.SURVEY_AGREEMENT * abs(first), conditions.SURVEY_AGREEMENT_NS)
            if abs(delay - first) > bound:
                raise MeasureError(f"{cell.name}: arc {key} at {grid_point} took {delay:.4f} ns in the sweep and "
                                   f"{first:.4f} ns in its own survey")
    return points


def calibrated_leakage_job(job, cell, corner):
    """Each state held after one calibration; the supply power averaged at the end of each hold."""
    full = ramp(conditions.TRANSITIONS[0])
    settle = settle_logic(cell, conditions.LOADS[0])
    timeline = Timeline(cell.inputs, None, cell.calibration or cell.leakage_states[0], full, full, settle, settle,
                        cell.start)
    ends = []
    for state in cell.leakage_states:
        timeline.data(state)
        timeline.wait(conditions.LEAKAGE_HOLD)
        ends.append(timeline.time)
    results = []
    with session(job, cell, corner, f"{cell.name} leakage") as simulator:
        trace = simulator.tran(timeline.waves, loads(cell, conditions.LOADS[0]), corner.vdd,
                               timeline.time + conditions.TAIL, full, "leakage")
        supply_power(trace, cell, corner.vdd)
        for state, end in zip(cell.leakage_states, ends):
            expected = cell.outputs_at(state)
            for pin in cell.outputs:
                value = trace.at(f"v({pin.lower()})", end)
                if abs(value - expected[pin] * corner.vdd) > conditions.GLITCH * corner.vdd:
                    raise MeasureError(f"{cell.name}: {pin} did not reach its leakage state {expected[pin]}")
            window = conditions.LEAKAGE_WINDOW
            results.append((state, trace.integral("supply", end - window, end) / window))
    return results


def cell_results(cell, found: dict) -> dict:
    """Figures of one cell at one corner, by kind, from its jobs' results keyed (kind, part)."""
    if cell.fixture:
        surveys = {part: value for (kind, part), value in found.items() if kind == "survey"}
        sweeps = {part: value for (kind, part), value in found.items() if kind == "sweep"}
        return {"table": calibrated_table(cell, surveys, sweeps), "leakage": found[("leakage", None)]}
    return {kind: found[(kind, None)] for kind in job_kinds(cell)}


# SEARCHES
def bisect_point(simulator, cell, corner, names: dict, bracket, schedule, shortest_ramp, label) -> dict:
    """Bisect every search of one grid point at once, over shared runs.

    schedule(values) gives the timeline and, for each search, the outputs
    that must move cleanly: (delay key, output, edge time, window end, direction).
    The runs at the passing ends keep each delay key's delay, which bounds the
    push-out of the runs after them.
    """
    references = {}
    count = 0

    def simulate(values, reference):
        nonlocal count
        timeline, checks = schedule(values)
        count += 1
        trace = simulator.tran(timeline.waves, loads(cell, conditions.CONSTRAINT_LOAD), corner.vdd, timeline.time,
                               shortest_ramp, f"{label}_{count}")
        verdicts = {}
        for key, outputs in checks.items():
            passed_all = True
            for delay_key, output, edge_time, end, expect in outputs:
                limit = push_out_limit(references, delay_key, reference)
                passed, delay = clean(trace, f"v({output.lower()})", corner.vdd, edge_time, edge_time, end, expect,
                                      limit)
                if reference and passed:
                    references[delay_key] = delay
                passed_all = passed_all and passed
            verdicts[key] = passed_all
        return verdicts

    searches = {key: search.Bisection(name, *bracket, conditions.SEARCH_STEPS) for key, name in names.items()}
    return search.run(searches, simulate)


# SETUP AND HOLD
def constraint_schedule(cell, kind, values, data_transition, clock_transition):
    """Rising then falling data under test, each bit at its own offset, from a known state."""
    load = conditions.CONSTRAINT_LOAD
    data_pins = [register.data for register in cell.registers]
    first = 0 if kind == "setup" else 1
    timeline = Timeline(cell.inputs, cell.clock, {pin: first for pin in data_pins}, ramp(clock_transition),
                        ramp(data_transition), conditions.SETTLE, settle_clock(load))
    timeline.edge(1)
    timeline.edge(0)
    tests = {}
    for sense in ("rise", "fall"):
        level = 1 if sense == "rise" else 0
        # the first edge pair left the state that the rising test needs
        if kind == "setup":
            if sense == "fall":
                timeline.data({pin: 1 - level for pin in data_pins})
                timeline.edge(1)
                timeline.edge(0)
            offsets = {register.data: -values[(sense, register.data)] for register in cell.registers}
            expect = 1 if level else -1
        else:
            if sense == "fall":
                timeline.data({pin: level for pin in data_pins})
                timeline.edge(1)
                timeline.edge(0)
            timeline.data({pin: 1 - level for pin in data_pins})
            offsets = {register.data: values[(sense, register.data)] for register in cell.registers}
            expect = -1 if level else 1
        edge = timeline.edge(1, {pin: level for pin in data_pins}, offsets)
        after = timeline.edge(0)
        tests[sense] = (edge, after, expect)
    return timeline, tests


def constraint_job(job, cell, corner):
    kind = job.kind
    bracket = conditions.SETUP_BRACKET if kind == "setup" else conditions.HOLD_BRACKET
    results = {}
    with session(job, cell, corner, f"{cell.name} {kind}") as simulator:
        for i, data_transition in enumerate(conditions.CONSTRAINT_TRANSITIONS):
            for j, clock_transition in enumerate(conditions.CONSTRAINT_TRANSITIONS):

                def schedule(values):
                    timeline, tests = constraint_schedule(cell, kind, values, data_transition, clock_transition)
                    checks = {}
                    for sense, (edge, after, expect) in tests.items():
                        for register in cell.registers:
                            key = (sense, register.data)
                            checks[key] = [(key, register.output, edge.clock, after.end, expect)]
                    return timeline, checks

                names = {(sense, register.data): f"{cell.name} {kind} {sense} of {register.data} at {corner.name}, "
                         f"transitions {data_transition:g} and {clock_transition:g} ns"
                         for sense in ("rise", "fall") for register in cell.registers}
                found = bisect_point(simulator, cell, corner, names, bracket, schedule,
                                     ramp(min(data_transition, clock_transition)), f"{kind}_{i}_{j}")
                for key, value in found.items():
                    results[(key[0], key[1], i, j)] = value
    return results


# MINIMUM PULSE WIDTH
PULSE_TESTS = (("high", 0), ("low", 1), ("high", 1), ("low", 0))  # (clock level, data value loaded)


def pulse_schedule(cell, widths, clock_transition):
    """Each pulse level loads each data value, after full clock edges have put every bit at the other value."""
    data_pins = [register.data for register in cell.registers]
    load = conditions.CONSTRAINT_LOAD
    timeline = Timeline(cell.inputs, cell.clock, {}, ramp(clock_transition), ramp(conditions.PULSE_TRANSITIONS[0]),
                        conditions.SETTLE, settle_clock(load))
    tests = {}
    for level, value in PULSE_TESTS:
        if timeline.level(cell.clock):
            timeline.edge(0)
        timeline.data({pin: 1 - value for pin in data_pins})
        timeline.edge(1)
        if level == "high":
            timeline.edge(0)
        timeline.data({pin: value for pin in data_pins})
        step = timeline.pulse(widths[(level, value)])

        # a high pulse loads on its leading edge, a low pulse on its returning edge
        tests[(level, value)] = (step.first if level == "high" else step.clock, step, 1 if value else -1)
    return timeline, tests


def pulse_job(job, cell, corner):
    """The least width of each pulse level, the wider of its two data values."""
    results = {}
    with session(job, cell, corner, f"{cell.name} pulse width") as simulator:
        for i, clock_transition in enumerate(conditions.PULSE_TRANSITIONS):

            def schedule(widths):
                timeline, tests = pulse_schedule(cell, widths, clock_transition)
                checks = {key: [((key, register.output), register.output, edge_time, step.end, expect)
                                for register in cell.registers]
                          for key, (edge_time, step, expect) in tests.items()}
                return timeline, checks

            names = {(level, value): f"{cell.name} {level} pulse of {cell.clock} loading {value} at {corner.name}, "
                     f"transition {clock_transition:g} ns" for level, value in PULSE_TESTS}
            found = bisect_point(simulator, cell, corner, names, conditions.PULSE_BRACKET, schedule,
                                 ramp(min(clock_transition, conditions.PULSE_TRANSITIONS[0])), f"pulse_{i}")
            for level in ("high", "low"):
                results[(level, i)] = max(found[(level, value)] for value in (0, 1))
    return results


# LEAKAGE
def leakage_deck(cell, corner, netlist, states) -> str:
    """One copy of the cell for each state, started from its transient node voltages."""
    lines = spice.header(corner, f"{cell.name} leakage states")
    lines.append(f".include {Path(netlist).resolve()}")
    for index, (state, nodes) in enumerate(states):
        ports = [f"{port.lower()}_{index}" for port in cell.ports]
        lines.append(f"xdut_{index} {' '.join(ports)} {cell.name}")
        lines += spice.supply_sources(cell, corner, f"_{index}")
        for pin in cell.inputs:
            lines.append(f"v{pin.lower()}_{index} {pin.lower()}_{index} 0 {state[pin] * corner.vdd:g}")
        for node, value in sorted(nodes.items()):
            if node.startswith("xdut."):
                lines.append(f".nodeset v(xdut_{index}.{node[5:]})={value:.6g}")
            elif node in [pin.lower() for pin in cell.outputs]:
                lines.append(f".nodeset v({node}_{index})={value:.6g}")
    lines.append(f".option {conditions.SPICE_OPTIONS}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_schedule(cell):
    """Each leakage state in turn, registers loaded first, then held."""
    data_of = {register.output: register.data for register in cell.registers}
    full = ramp(conditions.TRANSITIONS[0])
    timeline = Timeline(cell.inputs, cell.clock, {}, full, full, conditions.SETTLE, settle_clock(conditions.LOADS[0]))
    ends = []
    for state in cell.leakage_states:
        if cell.clocked:
            if timeline.level(cell.clock):
                timeline.edge(0)
            timeline.data({data_of[pin]: state[pin] for pin in cell.outputs if pin in data_of})
            timeline.edge(1)
            if not state[cell.clock]:
                timeline.edge(0)
        timeline.data({pin: state[pin] for pin in cell.inputs if pin != cell.clock})
        timeline.wait(conditions.LEAKAGE_HOLD)
        ends.append(timeline.time)
    return timeline, full, ends


def leakage_job(job, cell, corner):
    """Each state is reached in a transient, then solved at DC from its node voltages."""
    if cell.fixture:
        return calibrated_leakage_job(job, cell, corner)
    timeline, full, ends = leakage_schedule(cell)
    with session(job, cell, corner, f"{cell.name} leakage") as simulator:
        simulator.tran(timeline.waves, loads(cell, conditions.LOADS[0]), corner.vdd, timeline.time + conditions.TAIL, full,
                       "leakage", raw=True)
        times, nodes = spice.read_raw(Path(job.folder) / "leakage.raw")
        states = []
        for state, end in zip(cell.leakage_states, ends):
            index = max(number for number, when in enumerate(times) if when <= end)
            values = {node: column[index] for node, column in nodes.items()}
            expected = state if cell.clocked else cell.outputs_at(state)
            for pin in cell.outputs:
                value = values.get(pin.lower())
                if value is None or abs(value - expected[pin] * corner.vdd) > conditions.GLITCH * corner.vdd:
                    raise MeasureError(f"{cell.name}: {pin} did not reach its leakage state {expected[pin]}")
            states.append((state, values))
        (Path(job.folder) / "states.sp").write_text(leakage_deck(cell, corner, job.netlist, states))
        sources = [(f"v{port.lower()}", corner.vdd if level == "vdd" else 0.0)
                   for port, level in cell.supplies.items()]
        results = []
        names = []
        for index, (state, _) in enumerate(states):
            terms = [(f"{name}_{index}", value) for name, value in sources]
            terms += [(f"v{pin.lower()}_{index}", state[pin] * corner.vdd) for pin in cell.inputs]
            names.append((state, terms))
        printed = simulator.command("source states.sp\nop\nprint " + " ".join(
            f"i({name})" for _, terms in names for name, _ in terms), "leakage states")
        currents = {}
        for line in printed.splitlines():
            words = line.split("=")
            if len(words) == 2 and words[0].strip().startswith("i("):
                try:
                    currents[words[0].strip().lower()] = float(words[1])
                except ValueError:
                    raise MeasureError(f"{cell.name}: leakage line {line.strip()!r} cannot be read") from None
        for state, terms in names:
            power = 0.0
            for name, level in terms:
                key = f"i({name})"
                if key not in currents:
                    raise MeasureError(f"{cell.name}: ngspice printed no {key} for the leakage states")
                power -= level * currents[key]
            results.append((state, power))
    return results


RUNNERS = {"table": table_job, "setup": constraint_job, "hold": constraint_job, "pulse": pulse_job,
           "leakage": leakage_job, "survey": survey_job, "sweep": sweep_job}


def execute(job: Job):
    from .cells import cell as describe

    described = describe(job.cell)
    corner = conditions.CORNERS[job.corner]
    return job, RUNNERS[job.kind](job, described, corner)
