import tomllib
from pathlib import Path

import pytest

from hevel import calibration, fpd, logicwalk

ROOT = Path(__file__).resolve().parent.parent


def nvl_entry():
    config = tomllib.loads((ROOT / "signoff/hevel.toml").read_text())
    return next(entry for entry in config["cell"] if entry["name"] == "hevel_nvl")


def test_configuration_holds_the_generated_list():
    entry = nvl_entry()
    assert entry["step_ns"] == logicwalk.STEP
    assert entry["vectors"] == logicwalk.vectors()


def test_calibration_is_held_until_the_first_input_slot():
    count = logicwalk.settle_vectors()
    assert count * logicwalk.STEP >= calibration.FIRST_SLOT
    assert (count - 1) * logicwalk.STEP < calibration.FIRST_SLOT
    held = logicwalk.vectors()[:count]
    pattern = " ".join(f"{pin}={fpd.CALIBRATION_PATTERN[pin]}" for pin in logicwalk.INPUTS)
    assert held == [f"? {pattern}"] * count


def test_walk_takes_every_change_once():
    start = logicwalk.state_of(fpd.CALIBRATION_PATTERN)
    walk = logicwalk.circuit(start)
    # five single changes and one double change of A and B from each of 32 states
    assert len(walk) == 32 * 6 + 1
    assert walk[0] == walk[-1] == start
    steps = list(zip(walk, walk[1:]))
    assert len(set(steps)) == len(steps) == len(logicwalk.edges())
    for before, after in steps:
        changed = [pin for pin, old, new in zip(logicwalk.INPUTS, before, after) if old != new]
        assert len(changed) == 1 or changed == ["A", "B"]


def test_the_generated_list_passes_its_check():
    logicwalk.check(logicwalk.vectors())


def test_a_missing_change_fails():
    listed = logicwalk.vectors()
    with pytest.raises(logicwalk.WalkError, match="misses 1 changes"):
        logicwalk.check(listed[:-1])


def test_a_judged_vector_inside_the_calibration_fails():
    listed = logicwalk.vectors()
    listed[3] = listed[3][2:]
    with pytest.raises(logicwalk.WalkError, match="must be unjudged"):
        logicwalk.check(listed)


@pytest.mark.parametrize("line", ["A=0 B=x C1=1 C2=1 C3=1", "A=0 B=0 C1=1 C2=1", "A=0 B=0 C1=1 C2=1 C3"])
def test_a_garbled_vector_fails(line):
    listed = logicwalk.vectors()
    listed[logicwalk.settle_vectors() + 5] = line
    with pytest.raises(logicwalk.WalkError, match="does not give 0 or 1"):
        logicwalk.check(listed)


def test_an_empty_list_fails():
    with pytest.raises(logicwalk.WalkError, match="must be unjudged"):
        logicwalk.check([])


def test_bad_start_and_step_fail():
    with pytest.raises(logicwalk.WalkError, match="no state"):
        logicwalk.circuit((0, 1, 2, 0, 1))
    with pytest.raises(logicwalk.WalkError, match="some time"):
        logicwalk.settle_vectors(0)


def test_printed_list_is_valid_toml():
    printed = tomllib.loads(logicwalk.toml(logicwalk.vectors()))
    assert printed["vectors"] == logicwalk.vectors()
