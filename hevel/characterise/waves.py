from dataclasses import dataclass, field

from . import conditions


class MeasureError(RuntimeError):
    pass


def ramp(transition: float) -> float:
    """Full-swing time of a straight ramp with the given 20-80 % transition."""
    return transition * conditions.SLEW_DERATE / (conditions.SLEW_UPPER - conditions.SLEW_LOWER)


# STIMULUS
class Wave:
    def __init__(self, level: int):
        self.level = level
        self.points = [(0.0, float(level))]

    def move(self, middle: float, level: int, full: float):
        """A straight ramp to level whose mid-swing falls at middle (ns)."""
        if level == self.level:
            return
        start = middle - full / 2
        if start < self.points[-1][0]:
            raise MeasureError(f"a ramp at {start:.4f} ns starts before the last point at {self.points[-1][0]:.4f} ns")
        self.points += [(start, float(self.level)), (middle + full / 2, float(level))]
        self.level = level

    def pulse(self, middle: float, width: float, full: float):
        """Away from the present level and back, width apart at mid-swing; a runt below full."""
        start = middle - full / 2
        if start < self.points[-1][0]:
            raise MeasureError(f"a pulse at {start:.4f} ns starts before the last point at {self.points[-1][0]:.4f} ns")
        away = 1.0 - self.level
        if width >= full:
            self.points += [(start, float(self.level)), (start + full, away),
                            (start + width, away), (start + width + full, float(self.level))]
        else:
            peak = float(self.level) + (away - self.level) * (0.5 + width / (2 * full))
            self.points += [(start, float(self.level)), (start + (full + width) / 2, peak),
                            (start + full + width, float(self.level))]

    def pwl(self, vdd: float, stop: float) -> str:
        points = self.points + [(max(stop, self.points[-1][0]) * 10 + 1, self.points[-1][1])]
        return " ".join(f"{time * 1e-9:.6e} {level * vdd:.6g}" for time, level in points)


@dataclass
class Step:
    start: float
    clock: float = None  # mid-swing of the clock edge, ns; a pulse's returning edge
    first: float = None  # a pulse's leading edge
    data: dict = field(default_factory=dict)  # pin to mid-swing time
    end: float = 0.0


class Timeline:
    """Events placed one after another, each followed by its settling time."""

    def __init__(self, inputs, clock, levels, clock_ramp, data_ramp, settle_data, settle_clock, start=0.0):
        self.clock = clock
        self.waves = {pin: Wave(levels.get(pin, 0)) for pin in inputs}
        self.clock_ramp = clock_ramp
        self.data_ramp = data_ramp
        self.settle_data = settle_data
        self.settle_clock = settle_clock
        self.time = start + settle_data

    def level(self, pin):
        return self.waves[pin].level

    def data(self, changes: dict) -> Step:
        step = Step(self.time)
        middle = self.time + self.data_ramp / 2
        for pin, level in changes.items():
            if self.waves[pin].level != level:
                self.waves[pin].move(middle, level, self.data_ramp)
                step.data[pin] = middle
        self.time += self.data_ramp + self.settle_data
        step.end = self.time
        return step

    def edge(self, level: int, changes: dict = None, offsets: dict = None) -> Step:
        """A clock edge; data pins may move at their own offset from it (negative: before)."""
        changes = changes or {}
        offsets = offsets or {}
        lead = self.clock_ramp / 2
        for pin in changes:
            lead = max(lead, self.data_ramp / 2 - offsets.get(pin, 0.0))
        middle = self.time + lead
        step = Step(self.time, clock=middle)
        self.waves[self.clock].move(middle, level, self.clock_ramp)
        last = middle + self.clock_ramp / 2
        for pin, level_to in changes.items():
            at = middle + offsets.get(pin, 0.0)
            if self.waves[pin].level != level_to:
                self.waves[pin].move(at, level_to, self.data_ramp)
                step.data[pin] = at
            last = max(last, at + self.data_ramp / 2)
        self.time = last + self.settle_clock
        step.end = self.time
        return step

    def pulse(self, width: float) -> Step:
        """Clock away and back; the step's clock time is the returning edge."""
        start = self.time
        first = start + self.clock_ramp / 2
        self.waves[self.clock].pulse(first, width, self.clock_ramp)
        back = first + width
        self.time = back + self.clock_ramp / 2 + self.settle_clock
        return Step(start, clock=back, first=first, end=self.time)

    def wait(self, duration: float):
        self.time += duration


# TRACES
class Trace:
    def __init__(self, time: list, columns: dict):
        self.time = time  # ns
        self.columns = columns

    def column(self, name):
        if name not in self.columns:
            raise MeasureError(f"the simulation wrote no vector {name}")
        return self.columns[name]

    def window(self, name, start, end):
        values = self.column(name)
        return [(t, v) for t, v in zip(self.time, values) if start <= t <= end]

    def at(self, name, when):
        values = self.column(name)
        for index in range(1, len(self.time)):
            if self.time[index] >= when:
                t0, t1 = self.time[index - 1], self.time[index]
                if t1 == t0:
                    return values[index]
                return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)
        raise MeasureError(f"{name} has no value at {when:.4f} ns, past the end of the run")

    def crossings(self, name, level, start, end):
        """(time, +1 rising or -1 falling) of every crossing of level in the window."""
        values = self.column(name)
        found = []
        for index in range(1, len(self.time)):
            t0, t1 = self.time[index - 1], self.time[index]
            if t1 < start or t0 > end:
                continue
            v0, v1 = values[index - 1], values[index]
            if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
                when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                if start <= when <= end:
                    found.append((when, 1 if v1 > v0 else -1))
        return found

    def integral(self, name, start, end):
        """Trapezoid integral over [start, end] in value times ns."""
        values = self.column(name)
        if start < self.time[0] or end > self.time[-1]:
            raise MeasureError(f"window {start:.4f} to {end:.4f} ns lies outside the run")
        total = 0.0
        points = [(start, self.at(name, start))]
        points += [(t, v) for t, v in zip(self.time, values) if start < t < end]
        points.append((end, self.at(name, end)))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            total += (v0 + v1) / 2 * (t1 - t0)
        return total


@dataclass
class Transition:
    delay: float  # ns from the reference mid-swing
    slew: float  # ns, 20-80 %
    direction: int


def transition(trace, name, vdd, reference, start, end, direction) -> Transition:
    """The output's one clean transition in the window, or an error that says what it did."""
    crossings = trace.crossings(name, conditions.OUTPUT_THRESHOLD * vdd, start, end)
    if len(crossings) != 1 or crossings[0][1] != direction:
        sense = "rise" if direction > 0 else "fall"
        raise MeasureError(f"{name} should {sense} once between {start:.3f} and {end:.3f} ns; "
                           f"it crossed mid-swing {len(crossings)} times")
    middle = crossings[0][0]
    low = trace.crossings(name, conditions.SLEW_LOWER * vdd, start, end)
    high = trace.crossings(name, conditions.SLEW_UPPER * vdd, start, end)
    if len(low) != 1 or len(high) != 1:
        raise MeasureError(f"{name} does not pass the slew thresholds once each near {middle:.3f} ns")
    slew = abs(high[0][0] - low[0][0]) / conditions.SLEW_DERATE
    return Transition(middle - reference, slew, direction)


def clean(trace, name, vdd, reference, start, end, direction, limit=None):
    """True when the output moves once the right way, settles without a glitch, within the delay limit."""
    try:
        moved = transition(trace, name, vdd, reference, start, end, direction)
    except MeasureError:
        return False, None
    target = vdd if direction > 0 else 0.0
    settled = [v for t, v in trace.window(name, reference + moved.delay, end)]
    reached = False
    for value in settled:
        if abs(value - target) <= conditions.GLITCH * vdd:
            reached = True
        elif reached:
            return False, moved.delay
    if not reached:
        return False, moved.delay
    if limit is not None and moved.delay > limit:
        return False, moved.delay
    return True, moved.delay
