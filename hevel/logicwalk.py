import argparse
import math
import sys

from . import calibration, fpd
from .characterise import nvlfunction

# VECTOR LIST OF HEVEL_NVL'S LOGIC CHECK
# The calibration is held once in unjudged vectors at the calibration
# pattern. After it, one closed walk takes every single input change from
# every one of the 32 states, and every double change of A and B under every
# configuration, each exactly once.
STEP = calibration.SETTLE  # ns a vector
INPUTS = nvlfunction.INPUTS
DOUBLE = ("A", "B")


class WalkError(ValueError):
    pass


def state_of(levels: dict) -> tuple:
    return tuple(levels[pin] for pin in INPUTS)


def neighbours(state: tuple) -> list:
    """The states one change away, single changes first, in input order."""
    found = []
    for place in range(len(INPUTS)):
        found.append(state[:place] + (1 - state[place],) + state[place + 1:])
    swapped = list(state)
    for pin in DOUBLE:
        place = INPUTS.index(pin)
        swapped[place] = 1 - swapped[place]
    found.append(tuple(swapped))
    return found


def edges() -> set:
    return {(state, after) for state in all_states() for after in neighbours(state)}


def all_states() -> list:
    return [tuple((index >> (len(INPUTS) - 1 - place)) & 1 for place in range(len(INPUTS)))
            for index in range(2 ** len(INPUTS))]


def circuit(start: tuple) -> list:
    """Hierholzer's closed walk over every change of neighbours(), from start back to start."""
    if start not in all_states():
        raise WalkError(f"start {start} is no state of {', '.join(INPUTS)}")
    unused = {state: list(reversed(neighbours(state))) for state in all_states()}
    stack, walk = [start], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def settle_vectors(step: float = STEP) -> int:
    """Unjudged vectors that cover the calibration up to the first input slot."""
    if step <= 0:
        raise WalkError(f"a vector must last some time, not {step} ns")
    return math.ceil(calibration.FIRST_SLOT / step - 1e-9)


def vector(levels: dict, judged: bool) -> str:
    words = [f"{pin}={levels[pin]}" for pin in INPUTS]
    return " ".join(words if judged else ["?"] + words)


def vectors(step: float = STEP) -> list:
    start = state_of(fpd.CALIBRATION_PATTERN)
    held = dict(zip(INPUTS, start))
    listed = [vector(held, False) for _ in range(settle_vectors(step))]
    listed += [vector(dict(zip(INPUTS, state)), True) for state in circuit(start)]
    return listed


def check(listed: list) -> None:
    """The list must hold the calibration, then walk every change of edges() at least once."""
    settle = settle_vectors()
    if len(listed) <= settle or any(not line.startswith("? ") for line in listed[:settle]):
        raise WalkError(f"the first {settle} vectors must be unjudged, to hold the calibration")
    states = []
    for line in listed[settle:]:
        words = line.split()
        try:
            levels = dict(word.split("=") for word in words)
            states.append(tuple(int(levels[pin]) for pin in INPUTS))
        except (KeyError, ValueError):
            raise WalkError(f"vector {line!r} does not give 0 or 1 for each of {', '.join(INPUTS)}") from None
    taken = set(zip(states, states[1:]))
    missing = edges() - taken
    if missing:
        before, after = sorted(missing)[0]
        raise WalkError(f"the walk misses {len(missing)} changes, such as {before} to {after} "
                        f"({', '.join(INPUTS)})")


def toml(listed: list) -> str:
    lines = ["vectors = ["] + [f'    "{line}",' for line in listed] + ["]"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hevel.logicwalk")
    parser.parse_args(argv)
    listed = vectors()
    check(listed)
    sys.stdout.write(toml(listed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
