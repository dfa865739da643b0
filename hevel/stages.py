import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import fgcap, nvlbench
from .characterise import spice
from .characterise.waves import MeasureError, Trace
from .nvlbench import BenchError, Setup

# NETS OF THE PATH
# Keyed by the flat names that sign-off's extraction gives them. The schematic
# keeps the same nets one level down (xpre_p_a is xpre.p_a in ngspice).
PLATES = {"A": ("xpre_p_a", "xmain_p_a"), "B": ("xpre_p_b", "xmain_p_b")}  # pre-inverter's plate first
INNER = ("fg_p", "out_p", "g3", "fg_m", "out_m", "y_m")
NETS = tuple(net for pair in PLATES.values() for net in pair) + INNER

# Each stage ends at its node's crossing and starts at the previous node's
PATH = ("input", "plate", "fg_p", "out_p", "g3", "fg_m", "out_m", "y")
STAGES = ("input", "fg_p", "out_p", "g3", "fg_m", "out", "y")
SUM_TOLERANCE = 0.5e-3  # ns, half the accuracy that the drift bench's step settings keep
TERMINALS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "l": 2, "m": 4, "r": 2, "s": 4,
             "v": 2}  # nodes of each element letter, X aside


class PathError(BenchError):
    """The slowest arc does not pass through a stage of the path."""


# NET NAMES
def nets(subckts: dict, top: str) -> dict:
    """Every net of the top cell and of the cells below it, from its flat name to its path below
    the instance as ngspice names it (xpre_p_a to xpre.p_a in a schematic, to xpre_p_a flat)."""
    found = {}

    def visit(cell, words, name, prefix):
        letter = words[0][0].lower()
        if letter == "x":
            nodes, _, _ = fgcap.split_instance(words, subckts)
        elif letter in TERMINALS:
            if len(words) < TERMINALS[letter] + 1:
                raise BenchError(f"{cell.name}: {words[0]} has too few nodes")
            nodes = words[1:TERMINALS[letter] + 1]
        else:
            raise BenchError(f"{cell.name}: {words[0]} is an element whose nodes are not read")
        for flat, path in (name(node) for node in nodes):
            found.setdefault(flat, path)

    try:
        fgcap.walk(subckts, top, visit)
    except fgcap.NetlistError as error:
        raise BenchError(str(error)) from None
    return found


def probes(netlist: Path, cell: str) -> dict:
    """The ngspice vector of every net of the path; a net that the netlist lacks is an error."""
    try:
        found = nets(fgcap.read_subckts(netlist), cell)
    except fgcap.NetlistError as error:
        raise BenchError(f"{netlist}: {error}") from None
    missing = [net for net in NETS if net not in found]
    if missing:
        raise BenchError(f"{netlist}: {cell} has no net {', '.join(missing)}, so the path cannot be probed")
    return {net: f"v(xdut.{found[net]})" for net in NETS}


# RUN
def with_vectors(text: str, vectors: list) -> str:
    """The drift bench's deck with more vectors written. Only wrdata changes, because ngspice
    keeps every node of a batch run anyway, so the run itself is the drift bench's own."""
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if line.startswith("wrdata data.txt ")]
    if len(rows) != 1:
        raise BenchError(f"the deck has {len(rows)} wrdata lines for data.txt, expected one")
    lines[rows[0]] += " " + " ".join(vectors)
    return "\n".join(lines) + "\n"


def read_trace(path: Path, names: list) -> Trace:
    try:
        return spice.read_table(path, names)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None


# CROSSINGS
def crossing(trace: Trace, vector: str, level: float, start: float, sample: float, end: float,
             label: str) -> float:
    """The last crossing of level in the window, which must go the way the node settles, from its
    level at the start to its level at the sample time (ns)."""
    try:
        window = trace.window(vector, start, end)
        before, after = trace.at(vector, start), trace.at(vector, sample)
    except MeasureError as error:
        raise BenchError(f"{label}: {error}") from None
    if not window or not all(math.isfinite(value) for _, value in window + [(start, before), (sample, after)]):
        raise BenchError(f"{label}: {vector} holds no number between {start:.3f} and {end:.3f} ns")
    if (before - level) * (after - level) >= 0:
        raise PathError(f"{label} does not cross {level:.4f} V: {vector} goes from {before:.4f} V at {start:.3f} ns "
                        f"to {after:.4f} V at {sample:.3f} ns")
    direction = 1 if after > before else -1
    found = trace.crossings(vector, level, start, end)
    if not found or found[-1][1] != direction:
        raise PathError(f"{label}: {vector} should {'rise' if direction > 0 else 'fall'} through {level:.4f} V "
                        f"between {start:.3f} and {end:.3f} ns, and does not")
    return found[-1][0]


def step_of(pattern: nvlbench.Pattern, arc: nvlbench.Arc) -> nvlbench.Slot:
    """The slot whose step is the arc, named as hevel.nvlbench.arcs names it."""
    found = [slot for slot in pattern.slots[1:]
             if slot.moved and "".join(sorted(slot.moved)) == arc.pin
             and tuple(slot.levels[pin] for pin in nvlbench.INPUTS) == arc.combination]
    if len(found) != 1:
        raise BenchError(f"{len(found)} steps of {arc.pin} lead to {nvlbench.bits(arc.combination)}, expected one")
    return found[0]


@dataclass
class Split:
    arc: nvlbench.Arc
    start: float  # ns, the step's first input edge
    times: dict  # node of PATH, plate_main and y_m to crossing time (ns)
    stages: dict  # stage to delay (ns), in path order

    @property
    def total(self):
        return sum(self.stages.values())

    @property
    def plate_main(self):
        """Input to the main inverter's later plate (ns), beside the path."""
        return self.times["plate_main"] - self.times["input"]

    @property
    def output_inverter(self):
        """OUT_M to Y_M (ns), the first part of stage y."""
        return self.times["y_m"] - self.times["out_m"]


def split(trace: Trace, pattern: nvlbench.Pattern, arc: nvlbench.Arc, vectors: dict,
          cal: nvlbench.Calibration, vdd: float) -> Split:
    """Crossing times along the path in the arc's step, and the delay of each stage."""
    slot = step_of(pattern, arc)
    if not set(slot.moved) <= set(PLATES):
        raise BenchError(f"the step at {slot.start:.1f} ns moves {', '.join(slot.moved)}, not only A and B")
    context = f"{arc.pin} step to {nvlbench.bits(arc.combination)} at {slot.start:.1f} ns"
    sample = slot.end - nvlbench.SAMPLE_BEFORE_END
    middle = vdd / 2

    def time(vector, level, name):
        return crossing(trace, vector, level, slot.start, sample, slot.end, f"{context}: {name}")

    pins = [pin for pin in PLATES if pin in slot.moved]
    times = {"input": max(time(f"v({pin.lower()})", middle, pin) for pin in pins),
             "plate": max(time(vectors[PLATES[pin][0]], middle, f"plate of {pin} at XPRE") for pin in pins),
             "plate_main": max(time(vectors[PLATES[pin][1]], middle, f"plate of {pin} at XMAIN") for pin in pins)}
    for net, level in (("fg_p", cal.threshold_pre), ("out_p", middle), ("g3", middle),
                       ("fg_m", cal.threshold_main), ("out_m", middle), ("y_m", middle)):
        times[net] = time(vectors[net], level, net.upper())
    times["y"] = time("v(y)", middle, "Y")
    stages = {stage: times[node] - times[previous] for stage, previous, node in zip(STAGES, PATH, PATH[1:])}
    return Split(arc, slot.start, times, stages)


def check_sum(result: Split, tolerance: float = SUM_TOLERANCE) -> float:
    """Stages less the arc's delay (ns); beyond the tolerance the split is wrong."""
    error = result.total - result.arc.delay
    if not abs(error) <= tolerance:
        raise BenchError(f"the stages add up to {result.total * 1e3:.2f} ps and the arc takes "
                         f"{result.arc.delay * 1e3:.2f} ps, {error * 1e3:+.2f} ps apart, more than "
                         f"{tolerance * 1e3:.2f} ps")
    return error


# REPORT
ENDS = {"input": ("A or B at VDD/2", "XPRE's plate at VDD/2"),
        "fg_p": ("the plate", "FG_P at its threshold"),
        "out_p": ("FG_P", "OUT_P at VDD/2"),
        "g3": ("OUT_P", "G3 at VDD/2"),
        "fg_m": ("G3", "FG_M at its threshold"),
        "out": ("FG_M", "OUT_M at VDD/2"),
        "y": ("OUT_M", "Y at VDD/2")}


def figures(result: Split, error: float) -> dict:
    found = {"delay_ps": result.arc.delay * 1e3}
    found.update({f"{stage}_ps": delay * 1e3 for stage, delay in result.stages.items()})
    found.update(y_m_ps=result.output_inverter * 1e3, plate_main_ps=result.plate_main * 1e3,
                 sum_error_ps=error * 1e3)
    return found


def report(result: Split, cal: nvlbench.Calibration, out=sys.stdout):
    arc = result.arc
    function, _ = nvlbench.function_of(arc.combination[:3])
    print(f"slowest fresh arc: {arc.pin} to {nvlbench.bits(arc.combination)} {function}, "
          f"Y {'rises' if arc.direction > 0 else 'falls'}, step at {result.start:.1f} ns", file=out)
    print(f"thresholds: FG_P {cal.threshold_pre:.4f} V, FG_M {cal.threshold_main:.4f} V", file=out)
    print(f"{'stage':8}{'from':18}{'to':24}{'ps':>8}", file=out)
    for stage, delay in result.stages.items():
        start, end = ENDS[stage]
        print(f"{stage:8}{start:18}{end:24}{delay * 1e3:8.1f}", file=out)
    print(f"{'sum':50}{result.total * 1e3:8.1f}", file=out)
    print(f"beside the path: OUT_M to Y_M {result.output_inverter * 1e3:.1f} ps, "
          f"input to XMAIN's plate {result.plate_main * 1e3:.1f} ps", file=out)


# BENCH
def run(setup: Setup, out=sys.stdout) -> dict:
    """The drift bench's fresh walk with the path's nets written, its slowest arc as
    hevel.nvlbench.run_fresh finds it, and that arc split into stages."""
    vectors = probes(setup.netlist, setup.cell)
    extra = [vector for vector in dict.fromkeys(vectors.values()) if vector not in nvlbench.vector_names()]
    names = nvlbench.vector_names() + extra
    pattern = nvlbench.delay_pattern()
    text = nvlbench.deck(setup, pattern, nvlbench.MAX_STEP_DELAY, f"{setup.cell} stage delays at {setup.corner}",
                         load=nvlbench.DELAY_LOAD, options=nvlbench.DELAY_OPTIONS)
    folder = setup.folder / "fresh"
    nvlbench.run_deck(folder, with_vectors(text, extra), "fresh")
    trace = read_trace(folder / "data.txt", names)

    cal = nvlbench.read_calibration(trace)
    found = nvlbench.samples(trace, pattern)
    if len({sample.combination for sample in found}) != 32:
        raise BenchError("the delay pattern does not visit all 32 combinations")
    nvlbench.check_outputs(found, setup.vdd, "fresh")
    arcs, _ = nvlbench.arcs(trace, pattern, setup.vdd, "fresh")
    worst = nvlbench.slowest(arcs)

    result = split(trace, pattern, worst, vectors, cal, setup.vdd)
    report(result, cal, out)
    error = check_sum(result)
    numbers = figures(result, error)
    nvlbench.print_figures(numbers, out)
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.stages",
                                     description="Delay of each stage of hevel_nvl along its slowest fresh arc.")
    nvlbench.add_setup_options(parser)
    args = parser.parse_args(argv)
    try:
        run(Setup.from_environment(args))
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
