import re
from pathlib import Path

# NVL CALIBRATION FIXTURE (ns)
# SW1 and SW2 of hevel_nvl stay high from t = 0, so the operating point is
# PHASE1 and every run starts calibrated. SW1 falls at 100 ns, which is over
# seven SW1 time constants at ss, and SW2 falls 1 ns later. The inputs hold
# the calibration pattern meanwhile, because wiring capacitance from the pin
# nets to the floating gates makes the calibrated charge depend on them.
SW1_FALL = 100.0
SW2_FALL = 101.0
SWITCH_FALL = 0.1  # full swing of either switch
FIRST_SLOT = 110.0  # first input event
# Each neuron inverter switches with only the floating-gate margin as
# overdrive, so Y follows an input by up to 3.2 ns at ss, extracted, with 30 mV left.
SETTLE = 6.0  # after each input edge

# Bench decks that hold the fixture as .param lines, with the times they must give
DECK_PARAMS = {"t1": SW1_FALL, "t2": SW2_FALL, "tr": SWITCH_FALL}
SCALE = {"": 1e9, "n": 1.0, "p": 1e-3}  # to ns


class FixtureError(ValueError):
    pass


def level(vdd) -> str:
    return vdd if isinstance(vdd, str) else f"{vdd:g}"


def sources(vdd="{vdd}") -> tuple:
    """The SW1 and SW2 sources as SPICE lines; vdd is a number or a deck expression."""
    high = level(vdd)
    return tuple(f"v{pin.lower()} {pin} 0 pwl(0 {high} {fall:g}n {high} {fall + SWITCH_FALL:g}n 0)"
                 for pin, fall in (("SW1", SW1_FALL), ("SW2", SW2_FALL)))


def deck_times(path: Path, names) -> dict:
    """The fixture's .param times of a bench deck, in ns; a missing or garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise FixtureError(f"{path}: no deck")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if not match or match.group(1).lower() not in names:
            continue
        value = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([np]?)", match.group(2).lower())
        if not value:
            raise FixtureError(f"{path}: .param {match.group(1)} = {match.group(2)} is no time in s, ns or ps")
        found[match.group(1).lower()] = float(value.group(1)) * SCALE[value.group(2)]
    missing = [name for name in names if name not in found]
    if missing:
        raise FixtureError(f"{path}: no .param {', '.join(missing)}")
    return found


def check_deck(path: Path, names) -> None:
    found = deck_times(path, names)
    for name in names:
        if abs(found[name] - DECK_PARAMS[name]) > 1e-9:
            raise FixtureError(f"{path}: .param {name} gives {found[name]:g} ns, the fixture "
                               f"{DECK_PARAMS[name]:g} ns")
