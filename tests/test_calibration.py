import tomllib
from pathlib import Path

import pytest

from hevel import calibration, nvlbench
from hevel.characterise import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases/calibration"


def test_every_user_takes_the_one_fixture():
    config = tomllib.loads((ROOT / "signoff/hevel.toml").read_text())
    entry = next(entry for entry in config["cell"] if entry["name"] == "hevel_nvl")
    lines = [line.strip() for line in entry["fixture"].splitlines() if line.strip()]
    assert lines == list(calibration.sources())
    assert entry["step_ns"] == calibration.FIRST_SLOT

    nvl = cells.cell("hevel_nvl")
    assert nvl.fixture == calibration.sources()
    assert (nvl.start, nvl.settle) == (calibration.FIRST_SLOT, calibration.SETTLE)
    assert nvlbench.fpd_pattern().slots[0].start == calibration.FIRST_SLOT

    calibration.check_deck(ROOT / "benches/weighted_inverter.sp", ("t1", "t2", "tr"))
    calibration.check_deck(ROOT / "benches/calsw.sp", ("t1", "tr"))


def test_sources_at_a_number_and_at_a_deck_expression():
    assert calibration.sources(1.08) == ("vsw1 SW1 0 pwl(0 1.08 100n 1.08 100.1n 0)",
                                         "vsw2 SW2 0 pwl(0 1.08 101n 1.08 101.1n 0)")
    assert calibration.sources()[0] == "vsw1 SW1 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)"


def test_the_fixture_drops_sw1_before_sw2_after_the_least_phase1():
    # seven SW1 time constants at ss (11.4 ns in the calsw bench) is 80 ns
    assert calibration.SW1_FALL >= 80
    assert calibration.SW2_FALL - calibration.SW1_FALL >= 1
    assert calibration.SW2_FALL + calibration.SWITCH_FALL < calibration.FIRST_SLOT


@pytest.mark.parametrize("deck, message", [
    ("missing_t2.sp", "no .param t2"),
    ("garbled_tr.sp", "tr = fast is no time"),
    ("late_sw1.sp", "t1 gives 100.001 ns, the fixture 100 ns"),
    ("none.sp", "no deck"),
])
def test_deck_off_the_fixture_fails(deck, message):
    with pytest.raises(calibration.FixtureError, match=message):
        calibration.check_deck(CASES / deck, ("t1", "t2", "tr"))
