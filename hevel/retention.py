import argparse
import csv
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import calibration
from .characterise import spice
from .characterise.waves import MeasureError, Trace
from .nvlbench import (CELL, INPUTS, MARGIN, PROBES, BenchError, Sample, Setup, add_setup_options, at, bits,
                       combinations, expected_out_pre, expected_y, function_of, instance_line, points, print_figures,
                       read_calibration, run_deck, y_correct)

# HOLD (ns)
# The user clock is stopped from SW1 rising, at 0 here, until the outputs
# have settled after SW2 falls, so the refresh window ends where the levels are read.
SETTLED = calibration.SW2_FALL + calibration.SWITCH_FALL + calibration.SETTLE
HOLD = 20e3
# The rate is read early and briefly, because some gates still settle for
# about 200 ns after SW2 falls and a gate's leakage falls as it drifts. The
# fastest gate (6.3 mV/us at 125 C and 1.32 V) moves 13 mV in the window, under
# 3 % of its distance from threshold, and the slowest (8.7 uV/us at ss) still
# moves 17 uV, far above the 0.3 uV by which a ten times finer step limit
# moved a reading at tt.
WINDOW = (1e3, 3e3)
MAX_STEP = 1e3
# Gear in place of the trapezoidal rule, because trapezoidal steps of 100 ns
# and more ring on the floating gates and bend the first microsecond of drift.
OPTIONS = "method=gear"
STEADY = 0.05  # largest change between the halves of the window, of the rate

GATES = {"fg_m": "main", "fg_p": "pre"}
DIRECTIONS = {"up": 1, "down": -1}


# DECK
def instance(combination) -> str:
    return f"x{bits(combination)}"


def output(combination) -> str:
    return f"y{bits(combination)}"


def vector_names():
    names = []
    for combination in combinations():
        names += [f"v({instance(combination)}.{probe})" for probe in PROBES] + [f"v({output(combination)})"]
    return names


def deck(setup: Setup, title: str) -> str:
    ports = instance_line(setup.netlist, setup.cell).split()[1:-1]
    lines = [f"* {title}",
             f".include {setup.header.resolve()}",
             f".include {setup.netlist.resolve()}",
             f"vvdd vdd 0 {setup.vdd:g}",
             "vvss vss 0 0",
             f"vhigh high 0 {setup.vdd:g}",
             "vlow low 0 0",
             *calibration.sources(setup.vdd)]
    for combination in combinations():
        nets = {pin.lower(): "high" if level else "low" for pin, level in zip(INPUTS, combination)}
        nets["y"] = output(combination)
        lines.append(f"{instance(combination)} {' '.join(nets.get(port, port) for port in ports)} {setup.cell}")
    lines += [f".option {OPTIONS}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran 1n {HOLD * 1e-9:.6e} 0 {MAX_STEP * 1e-9:.3e}",
              f"wrdata data.txt {' '.join(vector_names())}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_data(folder: Path) -> Trace:
    try:
        trace = spice.read_table(folder / "data.txt", vector_names())
    except spice.SimulationError as error:
        raise BenchError(f"retention: {error}") from None
    for name, values in trace.columns.items():
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"retention: {name} holds a value that is not a number")
    return trace


def simulate(setup: Setup) -> Trace:
    folder = setup.folder / "retention"
    run_deck(folder, deck(setup, f"{setup.cell} retention bench at {setup.corner}"), "retention")
    return read_data(folder)


# READINGS
@dataclass
class Drift:
    combination: tuple
    gate: str  # fg_m or fg_p
    threshold: float  # V, SW1 still closed
    level: float  # V, after settling
    margin: float  # V, on the side the function table asks for
    above: bool  # the function table asks for the gate above its threshold
    rate: float  # V/us over the window, positive upwards
    first: float  # V/us over the first half of the window
    second: float  # V/us over the second half

    @property
    def offset(self):
        return self.level - self.threshold

    def check(self):
        for name in ("threshold", "level", "margin", "rate", "first", "second"):
            if not math.isfinite(getattr(self, name)):
                raise BenchError(f"{bits(self.combination)} {self.gate.upper()}: the {name} is not a number")


def view(trace: Trace, combination) -> Trace:
    """One instance's vectors under the names that the FPD bench reads."""
    columns = {f"v(xdut.{probe})": trace.column(f"v({instance(combination)}.{probe})") for probe in PROBES}
    columns["v(y)"] = trace.column(f"v({output(combination)})")
    return Trace(trace.time, columns)


def rate(trace: Trace, vector: str, start: float, end: float) -> float:
    """Mean slope in V/us between two times in ns."""
    return (at(trace, vector, end) - at(trace, vector, start)) / (end - start) * 1e3


def readings(trace: Trace, vdd: float) -> tuple:
    """Drifts of both gates of every combination, and the counts of combinations with Y right
    after settling and at the end of the hold."""
    start, end = WINDOW
    middle = (start + end) / 2
    found, right, held = [], 0, 0
    for combination in combinations():
        try:
            own = view(trace, combination)
        except MeasureError as error:
            raise BenchError(str(error)) from None
        cal = read_calibration(own)
        sample = Sample(combination, *(at(own, f"v(xdut.{probe})", SETTLED) for probe in PROBES),
                        at(own, "v(y)", SETTLED))
        point = points([sample], cal, vdd)[0]
        right += int(y_correct(sample, vdd))
        held += int(y_correct(replace(sample, y=at(own, "v(y)", HOLD)), vdd))
        sides = (("fg_m", cal.threshold_main, point.main, bool(expected_y(combination))),
                 ("fg_p", cal.threshold_pre, point.pre, not expected_out_pre(combination)))
        for gate, threshold, side, above in sides:
            vector = f"v(xdut.{gate})"
            found.append(Drift(combination, gate, threshold, side.value, side.margin, above,
                               rate(own, vector, start, end), rate(own, vector, start, middle),
                               rate(own, vector, middle, end)))
    return found, right, held


# FIGURES
@dataclass
class Worst:
    gate: str
    direction: str
    fastest: Drift  # None when no combination drifts this way
    closest: Drift  # least margin among the combinations this direction approaches

    @property
    def rate(self):
        return 0.0 if self.fastest is None else DIRECTIONS[self.direction] * self.fastest.rate

    @property
    def time(self):
        """us until the margin is down to the stated margin; None without drift this way."""
        if self.fastest is None:
            return None
        return max(self.closest.margin - MARGIN, 0.0) / self.rate

    @property
    def miss(self):
        return self.closest.margin < MARGIN


def approaches(drift: Drift, direction: str) -> bool:
    """A gate that must stay below its threshold is approached from below, so by an upward drift."""
    return drift.above == (DIRECTIONS[direction] < 0)


def worst(found: list, gate: str, direction: str) -> Worst:
    own = [drift for drift in found if drift.gate == gate]
    if sorted(drift.combination for drift in own) != combinations():
        raise BenchError(f"{gate.upper()}: {len(own)} readings do not hold each of the 32 combinations once")
    sign = DIRECTIONS[direction]
    moving = [drift for drift in own if sign * drift.rate > 0]
    approached = [drift for drift in own if approaches(drift, direction)]
    if not approached:
        raise BenchError(f"{gate.upper()}: no combination lies on the side that a drift {direction} approaches")
    fastest = max(moving, key=lambda drift: sign * drift.rate) if moving else None
    return Worst(gate, direction, fastest, min(approached, key=lambda drift: drift.margin))


def fastest_gate(found: list) -> Drift:
    return max(found, key=lambda drift: abs(drift.rate))


def check_steady(case: Worst):
    drift = case.fastest
    if drift is None:
        return
    if abs(drift.first - drift.second) > STEADY * abs(drift.rate):
        raise BenchError(f"{GATES[case.gate]} {case.direction}: the rate of {bits(drift.combination)} is not steady "
                         f"over the window ({drift.first * 1e3:.4g} then {drift.second * 1e3:.4g} mV/us)")


def figures(found: list) -> tuple:
    """The figures, and the worst case of each gate and direction."""
    for drift in found:
        drift.check()
    cases = [worst(found, gate, direction) for gate in GATES for direction in DIRECTIONS]
    for case in cases:
        check_steady(case)
    result = {}
    for case in cases:
        name = f"{GATES[case.gate]}_{case.direction}"
        result[f"rate_{name}_mv_per_us"] = case.rate * 1e3
        if case.fastest is not None:
            sign = DIRECTIONS[case.direction]
            result[f"rate_{name}_first_half_mv_per_us"] = sign * case.fastest.first * 1e3
            result[f"rate_{name}_second_half_mv_per_us"] = sign * case.fastest.second * 1e3
        result[f"margin_{name}_mv"] = case.closest.margin * 1e3
        if case.time is not None:
            result[f"time_{name}_us"] = case.time
    for gate, name in GATES.items():
        thresholds = [drift.threshold for drift in found if drift.gate == gate]
        result[f"threshold_{name}_v"] = sum(thresholds) / len(thresholds)
        result[f"threshold_{name}_spread_uv"] = (max(thresholds) - min(thresholds)) * 1e6
    timed = [case for case in cases if case.time is not None]
    if not timed:
        raise BenchError("neither gate drifts towards either side, so no retention time can be read")
    shortest = min(timed, key=lambda case: case.time)
    result["time_us"] = shortest.time
    if shortest.time > 0:
        result["duty_cycle_pct"] = SETTLED / (shortest.time * 1e3) * 100
    result["refresh_window_ns"] = SETTLED
    result["window_start_us"], result["window_end_us"] = WINDOW[0] / 1e3, WINDOW[1] / 1e3
    result["window_drift_mv"] = abs(fastest_gate(found).rate) * 1e3 * (WINDOW[1] - WINDOW[0]) / 1e3
    return result, cases, shortest


# REPORT
COLUMNS = ["corner", "c1", "c2", "c3", "a", "b", "function"] + [
    f"{column}_{name}_{unit}" for name in GATES.values()
    for column, unit in (("threshold", "v"), ("offset", "mv"), ("margin", "mv"), ("rate", "mv_per_us"),
                         ("first_half", "mv_per_us"), ("second_half", "mv_per_us"))]


def by_combination(found: list) -> dict:
    table = {}
    for drift in found:
        table.setdefault(drift.combination, {})[drift.gate] = drift
    return table


def write_drifts(path: Path, found: list, corner: str):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by python -m hevel.retention: {CELL} at {corner}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for combination, gates in sorted(by_combination(found).items()):
            row = [corner, *combination, function_of(combination[:3])[0]]
            for gate in GATES:
                drift = gates[gate]
                row += [f"{drift.threshold:.6f}", f"{drift.offset * 1e3:.3f}", f"{drift.margin * 1e3:.3f}",
                        *(f"{value * 1e3:.6g}" for value in (drift.rate, drift.first, drift.second))]
            writer.writerow(row)


def describe(case: Worst) -> str:
    name = f"{GATES[case.gate]} {case.direction}"
    closest = case.closest
    margin = (f"least margin {closest.margin * 1e3:.1f} mV at {bits(closest.combination)} "
              f"{function_of(closest.combination[:3])[0]} ({case.gate.upper()} {closest.level:.4f} V, "
              f"threshold {closest.threshold:.4f} V)")
    if case.fastest is None:
        return f"{name}: no combination drifts {case.direction}, {margin}, no time"
    fastest = case.fastest
    return (f"{name}: {case.rate * 1e3:.4g} mV/us at {bits(fastest.combination)} "
            f"{function_of(fastest.combination[:3])[0]}, {margin}, {case.time:.4g} us")


def report(found: list, result: dict, cases: list, shortest: Worst, out=sys.stdout):
    heading = "".join(f"{name:>10}" for name in ("offset", "margin", "rate"))
    print(f"{'':18}V(FG_M), mV and mV/us          V(FG_P), mV and mV/us", file=out)
    print(f"C1C2C3AB  function{heading}  {heading}", file=out)
    for combination, gates in sorted(by_combination(found).items()):
        row = f"{bits(combination)}     {function_of(combination[:3])[0]:<8}"
        for gate in GATES:
            drift = gates[gate]
            row += f"{drift.offset * 1e3:10.1f}{drift.margin * 1e3:10.1f}{drift.rate * 1e3:10.4f}  "
        print(row.rstrip(), file=out)
    for case in cases:
        print(describe(case), file=out)
        if case.miss:
            print(f"miss {GATES[case.gate]} {case.direction}: {bits(case.closest.combination)} is "
                  f"{case.closest.margin * 1e3:.1f} mV from threshold after settling", file=out)
    print(f"time_us from {GATES[shortest.gate]} {shortest.direction}", file=out)
    if "duty_cycle_pct" not in result:
        print("no duty cycle, as the margin is gone when the refresh ends", file=out)
    moving = fastest_gate(found)
    print(f"fastest gate: {moving.gate.upper()} of {bits(moving.combination)}, {moving.offset * 1e3:.1f} mV from "
          f"threshold, moves {result['window_drift_mv']:.3g} mV in the window", file=out)
    print(f"Y right in {result['y_correct']} of 32 combinations after settling and in "
          f"{result['y_correct_held']} at the end of the hold", file=out)
    print_figures(result, out)


def run(setup: Setup, out=sys.stdout) -> dict:
    trace = simulate(setup)
    found, right, held = readings(trace, setup.vdd)
    result, cases, shortest = figures(found)
    result["y_correct"], result["y_correct_held"] = right, held
    report(found, result, cases, shortest, out)
    write_drifts(setup.folder / f"retention_{setup.corner}.csv", found, setup.corner)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.retention",
                                     description="Retention of hevel_nvl's floating gates after one calibration.")
    add_setup_options(parser)
    parser.add_argument("--cell", default=CELL, help=f"subcircuit of the core, for a study variant (default: {CELL})")
    args = parser.parse_args(argv)
    try:
        run(replace(Setup.from_environment(args), cell=args.cell))
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
