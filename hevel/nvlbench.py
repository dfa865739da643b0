import argparse
import csv
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import calibration, fgcap, fpd, library, ngspice
from .characterise import spice
from .characterise.waves import MeasureError, Trace, ramp

CELL = "hevel_nvl"
INPUTS = ("C1", "C2", "C3", "A", "B")  # order of a combination's bits
PROBES = ("fg_p", "fg_m", "out_p", "g3")  # labelled in the top cell

# CALIBRATION READINGS (ns)
CALIBRATED = calibration.SW1_FALL - 0.1  # trip points are read here, SW1 still closed
RELEASED = calibration.SW2_FALL - 0.1  # SW1 open, SW2 still forcing the calibration pattern

# STUDY LIMITS
MARGIN = 0.030  # V, the project's stated margin
HOLD_COUNT = 30  # combinations of 32 that must keep the margin
LEVEL_UNIT = 1 / 14  # of VDD, ideal step between V(FG_M) levels
PASS_LEVEL = 0.9  # share of VDD that a settled output must pass
SUPPLY_NOISE = 1e-9  # A, a settled supply current taken as zero
# The supply current is averaged over the last ns before each sample, because
# the trapezoidal rule rings on it from step to step: single points of one
# settled combination at ss lay up to 10 uW apart.
SUPPLY_WINDOW = 1.0  # ns

# SCHEDULES
FPD_SLOT = 10.0  # ns
FPD_RAMP = 0.1  # ns, full swing
SAMPLE_BEFORE_END = 0.5  # ns
DELAY_SLOT = 6.0  # ns
DELAY_RAMP = ramp(0.1)  # ns, full swing of a 0.1 ns edge
DELAY_LOAD = 8e-15  # F on Y
MAX_STEP_FPD = 50e-12
MAX_STEP_DELAY = 50e-12
DELAY_OPTIONS = "trtol=1"  # within 1 ps of a 5 ps step on the slowest arc, in half the time of 20 ps

# DRIFT
SHIFT_TOLERANCE = {"fg_m": 0.5e-3, "fg_p": 1e-3}  # V, obtained against asked-for shift
SHIFT_ROUNDS = 2  # whole drifted runs of one sign pair before the shift must be met
SHIFT_START = calibration.SW1_FALL + 0.3  # ns, charge pulse inside the SW1-open, SW2-high window
SHIFT_WIDTH = 0.3  # ns
CAPACITANCE_GUESS = 75e-15  # F, first charge per volt of shift
# Sign pairs of the FG_P and FG_M shifts, named by FG_P's direction, then FG_M's. The pairs that move
# together run first, because their charges seed the other two, which then need no scale run.
PAIRS = {"up": (1, 1), "down": (-1, -1), "up_down": (1, -1), "down_up": (-1, 1)}

class BenchError(RuntimeError):
    pass


class WrongOutput(BenchError):
    """Y is wrong at the end of a slot: the core is broken or too slow for the slots."""


# COMBINATIONS
def combinations():
    """All 32 (C1, C2, C3, A, B) in binary order, configuration bits first."""
    return [tuple((index >> (4 - bit)) & 1 for bit in range(5)) for index in range(32)]


def function_of(config):
    for name, (code, truth) in fpd.FUNCTIONS.items():
        if code == tuple(config):
            return name, truth
    raise BenchError(f"no function has configuration {config}")


def expected_y(combination):
    _, truth = function_of(combination[:3])
    return truth[fpd.INPUT_PAIRS.index(tuple(combination[3:]))]


def expected_out_pre(combination):
    c1, c2, _, a, b = combination
    return fpd.out_pre(c1, c2, a, b)


def ideal_level(combination):
    """Ideal V(FG_M) offset from threshold in units of VDD/14: -5, -3, -1, 1, 3 or 5."""
    offset = fpd.fg_main(*combination, vdd=1.0, v_inv=0.5) - 0.5
    return round(offset / LEVEL_UNIT)


# STIMULUS
@dataclass
class Slot:
    start: float  # ns
    end: float
    levels: dict  # input pin to 0 or 1
    moved: tuple = ()  # pins that changed at the start


@dataclass
class Pattern:
    ramp: float
    slots: list = field(default_factory=list)

    @property
    def stop(self):
        return self.slots[-1].end

    def add(self, levels: dict, length: float):
        start = self.slots[-1].end if self.slots else calibration.FIRST_SLOT
        moved = ()
        if self.slots:
            moved = tuple(pin for pin in INPUTS if levels[pin] != self.slots[-1].levels[pin])
        self.slots.append(Slot(start, start + length, dict(levels), moved))

    def pwl(self, pin: str, vdd: float) -> str:
        points = [(0.0, self.slots[0].levels[pin])]
        for slot in self.slots[1:]:
            if pin in slot.moved:
                points += [(slot.start, 1 - slot.levels[pin]), (slot.start + self.ramp, slot.levels[pin])]
        return " ".join(f"{time * 1e-9:.6e} {level * vdd:.6g}" for time, level in points)

    def sample_times(self):
        return [slot.end - SAMPLE_BEFORE_END for slot in self.slots]


def fpd_pattern() -> Pattern:
    pattern = Pattern(FPD_RAMP)
    for combination in combinations():
        pattern.add(dict(zip(INPUTS, combination)), FPD_SLOT)
    return pattern


# Every one of the 12 changes of A B, single and double, once: an Euler
# circuit of the four input pairs
WALK = [(0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (0, 1), (1, 1), (1, 0), (1, 1), (0, 0)]


def delay_pattern(slot=DELAY_SLOT) -> Pattern:
    """Each function in turn, then every change of A B."""
    pattern = Pattern(DELAY_RAMP)
    for code, _ in fpd.FUNCTIONS.values():
        for a, b in WALK:
            pattern.add(dict(zip(INPUTS, code + (a, b))), slot)
    return pattern


# DECK
@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str
    cell: str = CELL  # subcircuit name, which a study variant changes

    @classmethod
    def from_environment(cls, args):
        def pick(value, name):
            value = value or os.environ.get(name)
            if not value:
                raise BenchError(f"{name} is not set and no option gives it")
            return value
        vdd = float(pick(args.vdd, "SIGNOFF_VDD"))
        return cls(Path(pick(args.header, "SIGNOFF_HEADER")), Path(pick(args.netlist, "SIGNOFF_NETLIST")),
                   Path(pick(args.dir, "SIGNOFF_DIR")), vdd, args.corner or os.environ.get("SIGNOFF_CORNER", "-"))


def instance_line(netlist: Path, cell: str = CELL, wanted=None) -> str:
    """The cell in the netlist's own port order, which must hold the wanted ports (hevel_nvl's by default)."""
    try:
        ports = spice.subckt_ports(netlist, cell)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    wanted = wanted or library.cell(CELL).ports
    if sorted(port.upper() for port in ports) != sorted(wanted):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, expected {' '.join(wanted)}")
    return f"xdut {' '.join(port.lower() for port in ports)} {cell}"


def deck(setup: Setup, pattern: Pattern, max_step: float, title: str, initial=None, charge=None,
         load=None, options=None) -> str:
    vdd = setup.vdd
    lines = [f"* {title}",
             f".include {setup.header.resolve()}",
             f".include {setup.netlist.resolve()}",
             instance_line(setup.netlist, setup.cell),
             f"vvdd vdd 0 {vdd:g}",
             "vvss vss 0 0",
             *calibration.sources(vdd)]
    for pin in INPUTS:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pattern.pwl(pin, vdd)})")
    if load:
        lines.append(f"cload y 0 {load:g}")
    if initial is not None:
        lines.append(f".ic v(xdut.fg_p)={initial:g} v(xdut.fg_m)={initial:g}")
    for node, coulomb in (charge or {}).items():
        current = coulomb / (SHIFT_WIDTH * 1e-9)
        start = SHIFT_START
        lines.append(f"i{node} 0 xdut.{node} pwl(0 0 {start}n 0 {start + 0.01}n {current:.6e} "
                     f"{start + SHIFT_WIDTH}n {current:.6e} {start + SHIFT_WIDTH + 0.01}n 0)")
    if options:
        lines.append(f".option {options}")
    vectors = " ".join(vector_names())
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 10p {pattern.stop * 1e-9:.6e} 0 {max_step:.3e}",
              f"wrdata data.txt {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def vector_names():
    return [f"v({pin.lower()})" for pin in INPUTS] + ["v(y)"] + [f"v(xdut.{probe})" for probe in PROBES] + ["i(vvdd)"]


# RUN
def run_deck(folder: Path, text: str, context: str) -> str:
    try:
        return ngspice.batch(folder, text, context)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None


def simulate(folder: Path, text: str, context: str) -> Trace:
    run_deck(folder, text, context)
    try:
        return spice.read_table(folder / "data.txt", vector_names())
    except spice.SimulationError as error:
        raise BenchError(f"{context}: {error}") from None


def print_figures(figures: dict, out):
    """Each figure as "name = number", the form that sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=out)


def at(trace: Trace, vector: str, time: float) -> float:
    try:
        return trace.at(vector, time)
    except MeasureError as error:
        raise BenchError(str(error)) from None


# SAMPLES
@dataclass
class Sample:
    combination: tuple
    fg_p: float
    fg_m: float
    out_p: float
    g3: float
    y: float
    supply: float = float("nan")  # A drawn from VDD


@dataclass
class Calibration:
    threshold_pre: float  # V(FG_P) with SW1 closed
    threshold_main: float
    released_pre: float  # after SW1 opens, before SW2 does
    released_main: float
    out_p: float  # released, as G5 and G3 follow it until SW2 falls
    g3: float
    out_p_calibrated: float
    g3_calibrated: float


def read_calibration(trace: Trace) -> Calibration:
    def probe(net, time):
        return at(trace, f"v(xdut.{net})", time)

    return Calibration(threshold_pre=probe("fg_p", CALIBRATED), threshold_main=probe("fg_m", CALIBRATED),
                       released_pre=probe("fg_p", RELEASED), released_main=probe("fg_m", RELEASED),
                       out_p=probe("out_p", RELEASED), g3=probe("g3", RELEASED),
                       out_p_calibrated=probe("out_p", CALIBRATED), g3_calibrated=probe("g3", CALIBRATED))


def samples(trace: Trace, pattern: Pattern) -> list:
    found = []
    for slot, time in zip(pattern.slots, pattern.sample_times()):
        combination = tuple(slot.levels[pin] for pin in INPUTS)
        found.append(Sample(combination, *(at(trace, f"v(xdut.{probe})", time) for probe in PROBES),
                            at(trace, "v(y)", time), supply_current(trace, time)))
    return found


def supply_current(trace: Trace, time: float) -> float:
    """Current drawn from VDD, averaged over SUPPLY_WINDOW up to the sample (A)."""
    try:
        return -trace.integral("i(vvdd)", time - SUPPLY_WINDOW, time) / SUPPLY_WINDOW
    except MeasureError as error:
        raise BenchError(str(error)) from None


def y_correct(sample: Sample, vdd: float) -> bool:
    if expected_y(sample.combination):
        return sample.y >= PASS_LEVEL * vdd
    return sample.y <= (1 - PASS_LEVEL) * vdd


# FPD FIGURES
@dataclass
class Reading:
    value: float  # V
    offset: float  # V, less the calibrated threshold
    margin: float  # V, positive on the side the function table asks for
    ideal: float  # V, offset in hevel.fpd at V_INV = VDD/2
    recomputed: float  # V, offset in the FPD with the netlist's capacitances; nan without them


@dataclass
class Point:
    combination: tuple
    function: str
    level: int  # ideal offset of V(FG_M) in VDD/14
    main: Reading
    pre: Reading
    y_ok: bool

    @property
    def margin(self):
        return self.main.margin


def reading(value: float, threshold: float, above: bool, ideal: float, recomputed: float) -> Reading:
    offset = value - threshold
    return Reading(value, offset, offset if above else -offset, ideal, recomputed - threshold)


def points(found: list, cal: Calibration, vdd: float, model=None) -> list:
    result = []
    for sample in found:
        combination = sample.combination
        c1, c2, _, a, b = combination
        main_fpd = pre_fpd = float("nan")
        if model is not None:
            main_fpd = model.level("fg_m", combination, sample)
            pre_fpd = model.level("fg_p", combination, sample)
        main = reading(sample.fg_m, cal.threshold_main, bool(expected_y(combination)),
                       ideal_level(combination) * LEVEL_UNIT * vdd, main_fpd)
        pre = reading(sample.fg_p, cal.threshold_pre, not expected_out_pre(combination),
                      fpd.fg_pre(c1, c2, a, b, vdd=vdd, v_inv=vdd / 2) - vdd / 2, pre_fpd)
        result.append(Point(combination, function_of(combination[:3])[0], ideal_level(combination), main, pre,
                             y_correct(sample, vdd)))
    return result


def holds(count: int) -> int:
    """1 when enough combinations keep the margin, the figure whose mean over samples is the yield."""
    return int(count >= HOLD_COUNT)


def pass_count(margins) -> int:
    """Combinations on the right side by at least the stated margin."""
    return sum(1 for value in margins if value >= MARGIN)


def least(values):
    values = list(values)
    if not values:
        raise BenchError("no value to take the least of")
    return min(values)


def largest_error(pairs) -> float:
    """The signed difference of largest size, measured less computed."""
    errors = [measured - computed for measured, computed in pairs]
    if not errors:
        raise BenchError("no value to compare")
    return max(errors, key=abs)


def static_power(found: list, vdd: float) -> tuple:
    """Mean over the combinations and largest supply power of the settled samples (W). A
    combination sampled more than once counts once, at the mean of its samples."""
    powers = {}
    for sample in found:
        powers.setdefault(sample.combination, []).append(vdd * sample.supply)
    every = [power for values in powers.values() for power in values]
    if not every or any(power != power for power in every):
        raise BenchError("the supply current is missing from a sample")
    if min(every) < -vdd * SUPPLY_NOISE:
        raise BenchError(f"the cell gives power back to VDD ({min(every) * 1e6:.3f} uW) in a settled sample")
    means = [sum(values) / len(values) for values in powers.values()]
    return sum(means) / len(means), max(every)


def level_margins(result: list) -> dict:
    """Smallest margin at each ideal level, keyed by the level in VDD/14."""
    levels = {}
    for point in result:
        levels.setdefault(point.level, []).append(point.margin)
    return {level: least(values) for level, values in sorted(levels.items())}


def level_name(level: int) -> str:
    return f"{'above' if level > 0 else 'below'}{abs(level)}"


def bits(combination) -> str:
    return "".join(str(bit) for bit in combination)


def fpd_figures(result: list, cal: Calibration) -> dict:
    if sorted(point.combination for point in result) != combinations():
        raise BenchError(f"{len(result)} samples do not hold each of the 32 combinations once")
    count = pass_count(point.margin for point in result)
    figures = {
        "pass_count": count,
        "holds": holds(count),
        "miss_count": sum(1 for point in result if point.margin < MARGIN),
        "y_correct": sum(1 for point in result if point.y_ok),
        "min_margin_mv": least(point.margin for point in result) * 1e3,
        "min_margin_pre_mv": least(point.pre.margin for point in result) * 1e3,
        "threshold_main_v": cal.threshold_main,
        "threshold_pre_v": cal.threshold_pre,
        "release_main_mv": (cal.released_main - cal.threshold_main) * 1e3,
        "release_pre_mv": (cal.released_pre - cal.threshold_pre) * 1e3,
    }
    for level, value in level_margins(result).items():
        figures[f"margin_{level_name(level)}_mv"] = value * 1e3
    for name, side in (("", "main"), ("pre_", "pre")):
        gates = [getattr(point, side) for point in result]
        figures[f"{name}ideal_error_mv"] = largest_error((g.offset, g.ideal) for g in gates) * 1e3
        if all(g.recomputed == g.recomputed for g in gates):
            figures[f"{name}recomputed_error_mv"] = largest_error((g.offset, g.recomputed) for g in gates) * 1e3
    return figures


COLUMNS = ["corner", "c1", "c2", "c3", "a", "b", "function", "level", "offset_mv", "margin_mv", "ideal_mv",
           "recomputed_mv", "pre_offset_mv", "pre_margin_mv", "pre_ideal_mv", "pre_recomputed_mv"]


def write_points(path: Path, result: list, corner: str, source: str):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python -m hevel.nvlbench fpd: {CELL} {source} at {corner}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point in result:
            row = [corner, *point.combination, point.function, point.level]
            for side in (point.main, point.pre):
                row += [f"{value * 1e3:.2f}" for value in (side.offset, side.margin, side.ideal, side.recomputed)]
            writer.writerow(row)


def report_fpd(result: list, figures: dict, out=sys.stdout):
    columns = "".join(f"{name:>8}" for name in ("offset", "margin", "ideal", "FPD"))
    print(f"{'':26}V(FG_M) less threshold, mV        V(FG_P) less threshold, mV", file=out)
    print(f"C1C2C3AB  function  level{columns}  {columns}", file=out)
    for point in result:
        row = f"{bits(point.combination)}     {point.function:<8}  {point.level:+4d} "
        for side in (point.main, point.pre):
            row += "".join(f"{value * 1e3:8.1f}" for value in (side.offset, side.margin, side.ideal, side.recomputed))
            row += "  "
        print(row.rstrip(), file=out)
    for point in result:
        if point.margin < MARGIN:
            print(f"miss {bits(point.combination)} {point.function}: V(FG_M) {point.main.value:.4f} V, "
                  f"margin {point.margin * 1e3:.1f} mV", file=out)
    print_figures(figures, out)


# FPD WITH THE NETLIST'S CAPACITANCES
PLATES = {"xpre_p_c1": "C1", "xpre_p_c2": "C2", "xpre_p_a": "A", "xpre_p_b": "B",
          "xmain_p_c2": "C2", "xmain_p_c3": "C3", "xmain_p_a": "A", "xmain_p_b": "B"}
FEEDBACK = {"fg_p": "g5", "fg_m": "g3"}
COUPLED = {"fg_p": ("xpre_p_c1", "xpre_p_c2", "xpre_p_a", "xpre_p_b", "g5"),
           "fg_m": ("xmain_p_c2", "xmain_p_c3", "xmain_p_a", "xmain_p_b", "g3")}
MOVING = ("g5", "g3", "out_p", "out_m", "sw2", "fg_p", "fg_m")  # nets whose move the model follows


@dataclass
class Model:
    """V(FG) from charge sharing over every capacitance that the netlist puts on the gate."""
    caps: dict  # gate to {net: F}
    cal: Calibration
    vdd: float
    first: dict  # input levels before the first slot
    kind: str = "netlist"  # schematic or extracted netlist, for the reports

    def swing(self, net: str, combination: tuple, sample: Sample) -> float:
        """Move of a net from the released state to this combination's (V); 0 for a static net."""
        vdd, cal = self.vdd, self.cal
        levels = dict(zip(INPUTS, combination))
        out_pre = expected_out_pre(combination)
        if net in PLATES:
            pin = PLATES[net]
            return vdd * (levels[pin] - fpd.CALIBRATION_PATTERN[pin])
        if net.upper() in INPUTS:
            return vdd * (levels[net.upper()] - self.first[net.upper()])
        swings = {"g5": vdd - cal.out_p,
                  "g3": vdd * out_pre - cal.g3,
                  "out_p": vdd * out_pre - cal.out_p,
                  "out_m": vdd * (1 - expected_y(combination)) - cal.threshold_main,
                  "sw2": -vdd,
                  "fg_p": sample.fg_p - cal.released_pre,
                  "fg_m": sample.fg_m - cal.released_main}
        return swings.get(net, 0.0)

    @staticmethod
    def moves(net: str) -> bool:
        return net in PLATES or net.upper() in INPUTS or net in MOVING

    def level(self, gate: str, combination: tuple, sample: Sample) -> float:
        caps = self.caps[gate]
        total = sum(caps.values())
        if total <= 0:
            raise BenchError(f"the netlist puts no capacitance on {gate}")
        released = self.cal.released_pre if gate == "fg_p" else self.cal.released_main
        return released + sum(value * self.swing(net, combination, sample) for net, value in caps.items()) / total

    def coupling(self, gate: str) -> float:
        side = "xpre_" if gate == "fg_p" else "xmain_"
        return sum(value for net, value in self.caps[gate].items()
                   if (net in PLATES and net.startswith(side)) or net == FEEDBACK[gate])

    def injection(self, gate: str) -> float:
        """V(FG) moved by the charge that the release of SW1 left on the gate (V). The release
        moves OUT_P and so G5 and G3 while SW2 still holds them to it, and that move is taken out."""
        cal = self.cal
        if gate == "fg_p":
            moved, follower = cal.released_pre - cal.threshold_pre, cal.out_p - cal.out_p_calibrated
        else:
            moved, follower = cal.released_main - cal.threshold_main, cal.g3 - cal.g3_calibrated
        share = self.caps[gate].get(FEEDBACK[gate], 0.0) / sum(self.caps[gate].values())
        return moved - share * follower

    def figures(self) -> dict:
        figures = {}
        for gate, name in (("fg_p", "pre"), ("fg_m", "main")):
            total = sum(self.caps[gate].values())
            figures[f"cap_{name}_ff"] = total * 1e15
            figures[f"cap_{name}_coupling_ff"] = self.coupling(gate) * 1e15
            figures[f"kept_{name}"] = self.coupling(gate) / total
            figures[f"cap_{name}_static_ff"] = sum(value for net, value in self.caps[gate].items()
                                                  if not self.moves(net)) * 1e15
            figures[f"injection_{name}_mv"] = self.injection(gate) * 1e3
        return figures

    @classmethod
    def measure(cls, setup: Setup, cal: Calibration, folder: Path, first: dict):
        try:
            subckts = fgcap.read_subckts(setup.netlist)
            elements = fgcap.flatten(subckts, setup.cell)
        except fgcap.NetlistError as error:
            raise BenchError(f"{setup.netlist}: {error}") from None
        by_gate = {gate: fgcap.on_gate(elements, gate) for gate in fgcap.FLOATING}
        for gate, found in by_gate.items():
            if not found:
                raise BenchError(f"{setup.netlist}: no element of {setup.cell} touches {gate}")
        levels = {"fg_p": cal.threshold_pre, "fg_m": cal.threshold_main, "out_p": cal.threshold_pre,
                  "out_m": cal.threshold_main, "vdd": setup.vdd, "g3": cal.g3, "g5": cal.out_p}
        text, probes = fgcap.ac_deck(setup.header, setup.netlist, by_gate, levels)
        log = run_deck(folder, text, "capacitances")
        try:
            caps = fgcap.couplings(probes, fgcap.read_values(log, len(probes)))
        except fgcap.NetlistError as error:
            raise BenchError(f"capacitances: {error}") from None
        for gate, nets in COUPLED.items():
            missing = [net for net in nets if caps[gate].get(net, 0.0) <= 0]
            if missing:
                raise BenchError(f"{setup.netlist}: no capacitance from {gate} to {', '.join(missing)}")
        # Only extraction writes hevel_nvl flat in this project, and the schematic is hierarchical.
        kind = "schematic" if fgcap.hierarchical(subckts, setup.cell) else "extracted netlist"
        return cls(caps, cal, setup.vdd, first, kind)


# BENCHES
def run_fpd(setup: Setup, out=sys.stdout) -> dict:
    pattern = fpd_pattern()
    text = deck(setup, pattern, MAX_STEP_FPD, f"{setup.cell} FPD bench at {setup.corner}")
    trace = simulate(setup.folder / "fpd", text, "fpd")
    cal = read_calibration(trace)
    found = samples(trace, pattern)
    model = Model.measure(setup, cal, setup.folder / "capacitance", pattern.slots[0].levels)
    result = points(found, cal, setup.vdd, model)
    figures = fpd_figures(result, cal)
    mean, largest = static_power(found, setup.vdd)
    figures.update(static_power_uw=mean * 1e6, static_power_max_uw=largest * 1e6)
    figures.update(model.figures())
    report_fpd(result, figures, out)
    write_points(setup.folder / f"fpd_{setup.corner}.csv", result, setup.corner, model.kind)
    return figures


# INITIAL CHARGE
IC_TOLERANCE = 5e-3  # V, floating gate at t = 0 against its .ic


def functions_correct(found: list, vdd: float) -> int:
    """Functions whose four input pairs all give the right Y."""
    right = {}
    for sample in found:
        name, _ = function_of(sample.combination[:3])
        right.setdefault(name, []).append(y_correct(sample, vdd))
    if sorted(right) != sorted(fpd.FUNCTIONS) or any(len(values) != 4 for values in right.values()):
        raise BenchError("the pattern does not hold every function at all four input pairs")
    return sum(1 for values in right.values() if all(values))


def run_initial_charge(setup: Setup, out=sys.stdout) -> dict:
    pattern = fpd_pattern()
    figures = {}
    for name, start in (("zero", 0.0), ("vdd", setup.vdd)):
        text = deck(setup, pattern, MAX_STEP_FPD, f"{setup.cell} initial-charge bench from {name} at {setup.corner}",
                    initial=start)
        trace = simulate(setup.folder / f"from_{name}", text, f"initial charge from {name}")
        for probe in ("fg_p", "fg_m"):
            value = at(trace, f"v(xdut.{probe})", 0.0)
            if abs(value - start) > IC_TOLERANCE:
                raise BenchError(f"from {name}: V({probe.upper()}) starts at {value:.4f} V, "
                                 f"not the {start:g} V that .ic sets")
        cal = read_calibration(trace)
        found = samples(trace, pattern)
        result = points(found, cal, setup.vdd)
        for point in result:
            if not point.y_ok:
                print(f"wrong from {name}: {bits(point.combination)} {point.function}, V(FG_M) "
                      f"{point.main.value:.4f} V, threshold {cal.threshold_main:.4f} V", file=out)
        figures[f"functions_from_{name}"] = functions_correct(found, setup.vdd)
        figures[f"y_correct_from_{name}"] = sum(1 for point in result if point.y_ok)
        figures[f"min_margin_from_{name}_mv"] = least(point.margin for point in result) * 1e3
        figures[f"threshold_main_from_{name}_v"] = cal.threshold_main
    print_figures(figures, out)
    return figures


# DRIFT
@dataclass
class Arc:
    pin: str  # A, B, or AB for a step of both
    combination: tuple  # after the step
    direction: int  # of Y
    delay: float  # ns


def arcs(trace: Trace, pattern: Pattern, vdd: float, context: str) -> tuple:
    """Every step of A, B or both that moves Y, with its delay to Y's last mid-swing crossing, and
    the count of steps in which Y crossed mid-swing more often than its function asks (hazards)."""
    found, hazards = [], 0
    for previous, slot in zip(pattern.slots, pattern.slots[1:]):
        if not slot.moved or not set(slot.moved) <= {"A", "B"}:
            continue
        pin = "".join(sorted(slot.moved))
        before = expected_y(tuple(previous.levels[pin] for pin in INPUTS))
        combination = tuple(slot.levels[pin] for pin in INPUTS)
        after = expected_y(combination)
        crossings = trace.crossings("v(y)", vdd / 2, slot.start, slot.end)
        hazards += int(len(crossings) > int(before != after))
        if before == after:
            continue
        direction = 1 if after else -1
        if not crossings or crossings[-1][1] != direction:
            raise WrongOutput(f"{context}: {pin} step to {bits(combination)} at {slot.start:.1f} ns: "
                             f"Y should {'rise' if after else 'fall'} but does not")
        found.append(Arc(pin, combination, direction, crossings[-1][0] - (slot.start + pattern.ramp / 2)))
    return found, hazards


def check_outputs(found: list, vdd: float, context: str):
    wrong = [bits(sample.combination) for sample in found if not y_correct(sample, vdd)]
    if wrong:
        raise WrongOutput(f"{context}: Y is wrong at the end of {len(wrong)} slots ({', '.join(wrong[:4])})")


def slowest(found: list, pin=None) -> Arc:
    chosen = [arc for arc in found if pin is None or arc.pin == pin]
    if not chosen:
        raise BenchError(f"no arc from {pin or 'A or B'} moved Y")
    return max(chosen, key=lambda arc: arc.delay)


def drift_target(fresh_margin: float) -> float:
    """Shift that leaves the worst combination exactly the stated margin."""
    target = fresh_margin - MARGIN
    if target <= 0:
        raise BenchError(f"the fresh smallest margin is {fresh_margin * 1e3:.1f} mV, "
                         f"so no drift is allowed before {MARGIN * 1e3:.0f} mV")
    return target


def approached(direction: int) -> int:
    """Ideal level whose combinations a shift in this direction moves towards the threshold."""
    return -direction


def mean_shift(drifted: list, fresh: list, probe: str, level=None) -> float:
    """Mean move of a probe over the samples at one ideal level of V(FG_M), or over all."""
    if [sample.combination for sample in drifted] != [sample.combination for sample in fresh]:
        raise BenchError("the drifted run sampled other combinations than the fresh run")
    moves = [getattr(a, probe) - getattr(b, probe) for a, b in zip(drifted, fresh)
             if level is None or ideal_level(a.combination) == level]
    if not moves:
        raise BenchError(f"no sample sits at level {level:+d} of V(FG_M)")
    return sum(moves) / len(moves)


def shifts(drifted: list, fresh: list, main_direction: int) -> dict:
    """FG_M where its own shift nears the threshold, FG_P over every state, as FG_P's own state sets its step."""
    return {"fg_m": mean_shift(drifted, fresh, "fg_m", approached(main_direction)),
            "fg_p": mean_shift(drifted, fresh, "fg_p")}


def rescale(charge: dict, obtained: dict, goal: dict) -> dict:
    """Charges for each gate's goal, each gate scaled on its own, as charge sharing is linear."""
    scaled = {}
    for gate, value in charge.items():
        if not abs(obtained[gate]) > 0 or (obtained[gate] > 0) != (value > 0):
            raise BenchError(f"a charge of {value:.3e} C moved {gate.upper()} by {obtained[gate] * 1e3:.3f} mV")
        scaled[gate] = value * goal[gate] / obtained[gate]
    return scaled


def pair_words(name: str) -> str:
    pre, main = PAIRS[name]
    return f"FG_P {'up' if pre > 0 else 'down'}, FG_M {'up' if main > 0 else 'down'}"


@dataclass
class Shifted:
    trace: Trace
    samples: list
    obtained: dict  # gate to V, as shifts reads it
    charge: dict  # gate to C, for the goal on this run's shift


def shifted(setup: Setup, pattern: Pattern, fresh: list, name: str, target: float, seed=None) -> Shifted:
    """The drifted run of one sign pair. Without seed charges, a short run scales the charges first.
    The whole pattern is run, at most SHIFT_ROUNDS times, until its shift is within tolerance."""
    pre, main = PAIRS[name]
    goal = {"fg_p": pre * target, "fg_m": main * target}
    if seed is None:
        guess = {gate: goal[gate] * CAPACITANCE_GUESS for gate in fgcap.FLOATING}
        short = Pattern(pattern.ramp, pattern.slots[:2])
        text = deck(setup, short, MAX_STEP_DELAY, f"{setup.cell} drift scale {name}", charge=guess,
                    load=DELAY_LOAD, options=DELAY_OPTIONS)
        found = samples(simulate(setup.folder / f"scale_{name}", text, f"drift scale {name}"), short)
        seed = rescale(guess, shifts(found, fresh[:2], main), goal)
    charge = seed
    for round_number in range(1, SHIFT_ROUNDS + 1):
        text = deck(setup, pattern, MAX_STEP_DELAY, f"{setup.cell} drifted {name} at {setup.corner}", charge=charge,
                    load=DELAY_LOAD, options=DELAY_OPTIONS)
        trace = simulate(setup.folder / f"drift_{name}_{round_number}", text, f"drift {name}")
        found = samples(trace, pattern)
        obtained = shifts(found, fresh, main)
        next_charge = rescale(charge, obtained, goal)
        if all(abs(obtained[gate] - goal[gate]) <= SHIFT_TOLERANCE[gate] for gate in fgcap.FLOATING):
            return Shifted(trace, found, obtained, next_charge)
        charge = next_charge
    raise BenchError(f"drift {name} ({pair_words(name)}): the shift missed {goal['fg_p'] * 1e3:+.2f} mV at FG_P "
                     f"and {goal['fg_m'] * 1e3:+.2f} mV at FG_M after {SHIFT_ROUNDS} runs, with "
                     f"{obtained['fg_p'] * 1e3:+.2f} and {obtained['fg_m'] * 1e3:+.2f} mV in the last")


def slowest_pair(drifted: dict) -> str:
    """The sign pair whose drifted delay is the slowest."""
    if sorted(drifted) != sorted(PAIRS):
        raise BenchError(f"drifted delays of {', '.join(sorted(drifted)) or 'no pair'}, "
                         f"not of the four pairs {', '.join(PAIRS)}")
    for name, delay in drifted.items():
        if not delay > 0:
            raise BenchError(f"drift {name}: the drifted delay is {delay} ns")
    return max(drifted, key=drifted.get)


def derate(fresh: float, drifted: dict) -> float:
    """The slowest pair's drifted delay over the fresh one."""
    if not fresh > 0:
        raise BenchError(f"no derate from a fresh delay of {fresh} ns")
    return drifted[slowest_pair(drifted)] / fresh


@dataclass
class Fresh:
    pattern: Pattern
    cal: Calibration
    samples: list
    worst: Arc
    arc_count: int
    figures: dict


def run_fresh(setup: Setup, out=sys.stdout, slot=DELAY_SLOT) -> Fresh:
    """The delay walk just after calibration."""
    pattern = delay_pattern(slot)
    text = deck(setup, pattern, MAX_STEP_DELAY, f"{setup.cell} fresh delays at {setup.corner}", load=DELAY_LOAD,
                options=DELAY_OPTIONS)
    trace = simulate(setup.folder / "fresh", text, "fresh")
    cal = read_calibration(trace)
    fresh = samples(trace, pattern)
    if len({sample.combination for sample in fresh}) != 32:
        raise BenchError("the delay pattern does not visit all 32 combinations")
    fresh_points = points(fresh, cal, setup.vdd)
    check_outputs(fresh, setup.vdd, "fresh")
    fresh_arcs, hazards = arcs(trace, pattern, setup.vdd, "fresh")
    worst = slowest(fresh_arcs)
    power, power_max = static_power(fresh, setup.vdd)
    figures = {"delay_fresh_ps": worst.delay * 1e3,
               "delay_fresh_a_ps": slowest(fresh_arcs, "A").delay * 1e3,
               "delay_fresh_b_ps": slowest(fresh_arcs, "B").delay * 1e3,
               "delay_fresh_ab_ps": slowest(fresh_arcs, "AB").delay * 1e3,
               "arc_count": len(fresh_arcs),
               "hazards_fresh": hazards,
               "margin_fresh_mv": least(point.margin for point in fresh_points) * 1e3,
               "margin_fresh_pre_mv": least(point.pre.margin for point in fresh_points) * 1e3,
               "static_power_uw": power * 1e6,
               "static_power_max_uw": power_max * 1e6}
    print(f"slowest fresh arc: {worst.pin} to {bits(worst.combination)} {function_of(worst.combination[:3])[0]}, "
          f"Y {'rises' if worst.direction > 0 else 'falls'}", file=out)
    return Fresh(pattern, cal, fresh, worst, len(fresh_arcs), figures)


def run_drifted(setup: Setup, fresh: Fresh, out=sys.stdout) -> dict:
    """Every sign pair of FG_P and FG_M shifted until the worst combination keeps the stated margin."""
    target = drift_target(fresh.figures["margin_fresh_mv"] * 1e-3)
    figures = {"shift_target_mv": target * 1e3}
    drifted, charges = {}, {}  # charges keyed by gate and direction
    for name, directions in PAIRS.items():
        steps = list(zip(fgcap.FLOATING, directions))
        seed = None
        if all(step in charges for step in steps):
            seed = {gate: charges[(gate, direction)] for gate, direction in steps}
        run = shifted(setup, fresh.pattern, fresh.samples, name, target, seed)
        for gate, direction in steps:
            charges.setdefault((gate, direction), run.charge[gate])

        check_outputs(run.samples, setup.vdd, f"drift {name}")
        result, hazards = arcs(run.trace, fresh.pattern, setup.vdd, f"drift {name}")
        if len(result) != fresh.arc_count:
            raise BenchError(f"drift {name}: {len(result)} arcs moved Y, the fresh run had {fresh.arc_count}")
        arc = slowest(result)
        drifted[name] = arc.delay
        figures[f"hazards_{name}"] = hazards
        figures[f"delay_{name}_ps"] = arc.delay * 1e3
        figures[f"shift_{name}_mv"] = run.obtained["fg_m"] * 1e3
        figures[f"shift_pre_{name}_mv"] = run.obtained["fg_p"] * 1e3
        kept = points(run.samples, fresh.cal, setup.vdd)
        figures[f"margin_{name}_mv"] = least(point.margin for point in kept) * 1e3
        print(f"slowest arc drifted {name} ({pair_words(name)}): {arc.pin} to {bits(arc.combination)} "
              f"{function_of(arc.combination[:3])[0]}, Y {'rises' if arc.direction > 0 else 'falls'}", file=out)

    worst = slowest_pair(drifted)
    figures["delay_drifted_ps"] = drifted[worst] * 1e3
    figures["derate"] = derate(fresh.worst.delay, drifted)
    print(f"slowest pair: {worst} ({pair_words(worst)})", file=out)
    return figures


def run_drift(setup: Setup, out=sys.stdout) -> dict:
    fresh = run_fresh(setup, out)
    figures = dict(fresh.figures)
    figures.update(run_drifted(setup, fresh, out))
    print_figures(figures, out)
    return figures


def add_setup_options(parser, netlist="cells"):
    """The options of a bench command, each defaulting to what sign-off sets."""
    parser.add_argument("--header", help="models, corner and vdd (default: SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help=f"{netlist} (default: SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", help="supply in V (default: SIGNOFF_VDD)")
    parser.add_argument("--corner", help="corner name for the report (default: SIGNOFF_CORNER)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.nvlbench",
                                     description="Benches of hevel_nvl after one calibration.")
    parser.add_argument("bench", choices=("fpd", "initial-charge", "drift"))
    add_setup_options(parser)
    args = parser.parse_args(argv)
    benches = {"fpd": run_fpd, "initial-charge": run_initial_charge, "drift": run_drift}
    try:
        benches[args.bench](Setup.from_environment(args))
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
