import csv
import math
from pathlib import Path

import pytest

from hevel import fpd, nvlbench, retention

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
HEADER = CASES / "ideal_header.spice"
VDD = 1.2

# STAND-IN VALUES, as in tests/cases/retention_cell.spice
THRESHOLD = {"fg_p": 0.55, "fg_m": 0.65}  # V
CAPACITANCE = {"fg_p": 80e-15, "fg_m": 100e-15}  # F
RESISTANCE = {"fg_p": 20e9, "fg_m": 10e9}  # Ohm
RAIL = {"fg_p": "B", "fg_m": "A"}  # input whose level the resistor pulls the gate to


# MADE-UP READINGS
def above(combination, gate):
    if gate == "fg_m":
        return bool(nvlbench.expected_y(combination))
    return not nvlbench.expected_out_pre(combination)


def made_up(margin=0.100, rate=1e-5):
    """Both gates of every combination on their right side, each drifting towards its threshold (V, V/us)."""
    found = []
    for combination in nvlbench.combinations():
        for gate in retention.GATES:
            sign = 1 if above(combination, gate) else -1
            found.append(retention.Drift(combination, gate, 0.6, 0.6 + sign * margin, margin, above(combination, gate),
                                         -sign * rate, -sign * rate, -sign * rate))
    return found


def pick(found, gate, side, count=2):
    """The first combinations of a gate that must lie above (side True) or below its threshold."""
    return [drift for drift in found if drift.gate == gate and drift.above == side][:count]


def set_margin(drift, margin):
    drift.margin = margin
    drift.level = drift.threshold + (margin if drift.above else -margin)


def set_rate(drift, rate):
    drift.rate = drift.first = drift.second = rate


# TIME AND DUTY CYCLE
def test_margin_just_past_the_stated_margin():
    found = made_up()
    closest, fastest = pick(found, "fg_m", True)
    set_margin(closest, 0.0301)
    set_rate(fastest, -1e-3)
    figures, cases, shortest = retention.figures(found)
    assert figures["margin_main_down_mv"] == pytest.approx(30.1)
    assert figures["rate_main_down_mv_per_us"] == pytest.approx(1.0)
    assert figures["time_main_down_us"] == pytest.approx(0.1)
    assert figures["time_us"] == pytest.approx(0.1)
    assert figures["duty_cycle_pct"] == pytest.approx(107.1)  # 107.1 ns of 100 ns
    assert (shortest.gate, shortest.direction, shortest.miss) == ("fg_m", "down", False)


def test_margin_just_under_the_stated_margin_is_a_miss():
    found = made_up()
    set_margin(pick(found, "fg_m", True)[0], 0.0299)
    figures, cases, shortest = retention.figures(found)
    assert figures["time_main_down_us"] == 0
    assert figures["time_us"] == 0
    assert shortest.miss
    assert "duty_cycle_pct" not in figures


def test_times_of_every_gate_and_direction():
    # margin less 30 mV over the rate: 70 mV at 0.01 mV/us
    figures, cases, shortest = retention.figures(made_up())
    for name in ("main_up", "main_down", "pre_up", "pre_down"):
        assert figures[f"time_{name}_us"] == pytest.approx(7000)
        assert figures[f"rate_{name}_mv_per_us"] == pytest.approx(0.01)
    assert figures["threshold_main_v"] == pytest.approx(0.6)
    assert figures["duty_cycle_pct"] == pytest.approx(retention.SETTLED / 7e6 * 100)


@pytest.mark.parametrize("rates", [(-2e-3, -3e-3), (-3e-3, -2e-3)])
def test_largest_rate_in_either_order(rates):
    found = made_up()
    for drift, rate in zip(pick(found, "fg_m", True), rates):
        set_rate(drift, rate)
    figures, cases, shortest = retention.figures(found)
    assert figures["rate_main_down_mv_per_us"] == pytest.approx(3.0)
    assert figures["rate_main_up_mv_per_us"] == pytest.approx(0.01)
    assert figures["time_us"] == pytest.approx(70 / 3.0)


@pytest.mark.parametrize("margins", [(0.050, 0.040), (0.040, 0.050)])
def test_least_margin_in_either_order(margins):
    found = made_up()
    for drift, margin in zip(pick(found, "fg_p", False), margins):
        set_margin(drift, margin)
    figures, cases, shortest = retention.figures(found)
    assert figures["margin_pre_up_mv"] == pytest.approx(40.0)
    assert figures["margin_pre_down_mv"] == pytest.approx(100.0)
    assert figures["time_pre_up_us"] == pytest.approx(1000)
    assert (shortest.gate, shortest.direction) == ("fg_p", "up")


def test_a_gate_below_its_threshold_is_approached_upwards():
    drift = made_up()[0]
    drift.above = False
    assert retention.approaches(drift, "up") and not retention.approaches(drift, "down")


def test_a_direction_without_drift_gives_no_time():
    found = made_up()
    for drift in found:
        if drift.gate == "fg_p":
            set_rate(drift, 1e-5)
    figures, cases, shortest = retention.figures(found)
    assert figures["rate_pre_down_mv_per_us"] == 0
    assert "time_pre_down_us" not in figures
    assert figures["time_pre_up_us"] == pytest.approx(7000)

    for drift in found:
        set_rate(drift, 0.0)
    with pytest.raises(retention.BenchError, match="no retention time"):
        retention.figures(found)


def test_a_rate_that_is_not_steady_fails():
    found = made_up()
    fastest = pick(found, "fg_m", True)[0]
    set_rate(fastest, -1e-3)
    fastest.first, fastest.second = -1.0245e-3, -0.9755e-3  # 4.9 % apart
    retention.figures(found)
    fastest.first, fastest.second = -1.0255e-3, -0.9745e-3  # 5.1 %
    with pytest.raises(retention.BenchError, match="not steady"):
        retention.figures(found)


def test_a_missing_or_repeated_reading_fails():
    found = made_up()
    with pytest.raises(retention.BenchError, match="32 combinations"):
        retention.figures(found[1:])
    with pytest.raises(retention.BenchError, match="32 combinations"):
        retention.figures(found[2:] + found[:1] * 2)


@pytest.mark.parametrize("name", ["rate", "margin", "level", "second"])
def test_a_reading_that_is_not_a_number_fails(name):
    found = made_up()
    setattr(found[7], name, math.nan)
    with pytest.raises(retention.BenchError, match="not a number"):
        retention.figures(found)


# DATA FILE
def write_data(folder: Path, names=None, row=None):
    names = names or retention.vector_names()
    rows = [" ".join(["time"] + names)]
    for time in (0.0, 20e-6):
        rows.append(" ".join(row or [f"{time:.6e}"] + ["0.6"] * len(names)))
    (folder / "data.txt").write_text("\n".join(rows) + "\n")


def test_a_whole_data_file_reads(tmp_path):
    write_data(tmp_path)
    trace = retention.read_data(tmp_path)
    assert len(trace.columns) == 160 and trace.time == pytest.approx([0.0, 20e3])


def test_a_garbled_data_file_fails(tmp_path):
    with pytest.raises(retention.BenchError, match="no data"):
        retention.read_data(tmp_path)
    write_data(tmp_path, names=retention.vector_names()[:-1])
    with pytest.raises(retention.BenchError, match="columns"):
        retention.read_data(tmp_path)
    write_data(tmp_path, row=["0.0"] + ["0.6"] * 159 + ["garbled"])
    with pytest.raises(retention.BenchError, match="not a number"):
        retention.read_data(tmp_path)
    write_data(tmp_path, row=["0.0"] + ["0.6"] * 159 + ["nan"])
    with pytest.raises(retention.BenchError, match="not a number"):
        retention.read_data(tmp_path)


# DECK
def test_each_instance_holds_its_combination():
    setup = nvlbench.Setup(HEADER, CASES / "retention_cell.spice", Path("run"), VDD, "standin")
    lines = retention.deck(setup, "deck").splitlines()
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == 32
    assert "x01011 high high low high low sw1 sw2 y01011 vdd vss hevel_nvl" in instances
    assert any(line.startswith("tran ") and line.endswith(" 1.000e-06") for line in lines)


def test_a_missing_cell_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    arguments = ["--header", str(HEADER), "--netlist", str(empty), "--dir", str(tmp_path), "--vdd", "1.2"]
    assert retention.main(arguments) == 1


def test_a_gate_that_is_not_labelled_fails(tmp_path):
    netlist = tmp_path / "unlabelled.spice"
    netlist.write_text((CASES / "retention_cell.spice").read_text().replace("fg_p", "fg_pre"))
    setup = nvlbench.Setup(HEADER, netlist, tmp_path / "run", VDD, "standin")
    with pytest.raises(retention.BenchError, match="ngspice said"):
        retention.simulate(setup)


# STAND-IN AGAINST A HAND CALCULATION
def hand_level(combination, gate):
    """Half the ideal FPD offset at VDD/2 from the fixed threshold."""
    c1, c2, c3, a, b = combination
    if gate == "fg_p":
        ideal = fpd.fg_pre(c1, c2, a, b, vdd=VDD)
    else:
        ideal = fpd.fg_main(c1, c2, c3, a, b, vdd=VDD)
    return THRESHOLD[gate] + (ideal - VDD / 2) / 2


def hand_rate(combination, gate):
    """(V_rail - V_fg) / (R C) in V/us."""
    rail = VDD * combination[nvlbench.INPUTS.index(RAIL[gate])]
    return (rail - hand_level(combination, gate)) / (RESISTANCE[gate] * CAPACITANCE[gate]) * 1e-6


def hand_margin(combination, gate):
    offset = hand_level(combination, gate) - THRESHOLD[gate]
    return offset if above(combination, gate) else -offset


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = tmp_path_factory.mktemp("retention")
    setup = nvlbench.Setup(HEADER, CASES / "retention_cell.spice", folder, VDD, "standin")
    trace = retention.simulate(setup)
    found, right, held = retention.readings(trace, VDD)
    figures, cases, shortest = retention.figures(found)
    retention.write_drifts(folder / "retention_standin.csv", found, "standin")
    return folder, found, (right, held), figures


def test_standin_rates_follow_the_resistor_and_capacitor(standin):
    folder, found, counts, figures = standin
    assert counts == (32, 32)
    for drift in found:
        expected = hand_rate(drift.combination, drift.gate)
        assert drift.level == pytest.approx(hand_level(drift.combination, drift.gate), abs=1e-4)
        assert drift.threshold == pytest.approx(THRESHOLD[drift.gate], abs=1e-6)
        assert math.copysign(1, drift.rate) == math.copysign(1, expected)
        assert drift.rate == pytest.approx(expected, rel=0.02)


def test_standin_time_and_duty_cycle_follow_by_hand(standin):
    folder, found, counts, figures = standin
    times = []
    for gate, name in retention.GATES.items():
        for direction, sign in retention.DIRECTIONS.items():
            rates = [sign * hand_rate(combination, gate) for combination in nvlbench.combinations()]
            margin = min(hand_margin(combination, gate) for combination in nvlbench.combinations()
                         if above(combination, gate) == (sign < 0))
            assert max(rates) > 0
            times.append((margin - 0.030) / max(rates))
            assert figures[f"rate_{name}_{direction}_mv_per_us"] == pytest.approx(max(rates) * 1e3, rel=0.02)
            assert figures[f"margin_{name}_{direction}_mv"] == pytest.approx(margin * 1e3, abs=0.1)
            assert figures[f"time_{name}_{direction}_us"] == pytest.approx(times[-1], rel=0.02)
    assert figures["time_us"] == pytest.approx(min(times), rel=0.02)
    assert figures["duty_cycle_pct"] == pytest.approx(107.1 / (min(times) * 1e3) * 100, rel=0.02)


def test_standin_rows_in_the_report(standin):
    folder, found, counts, figures = standin
    lines = (folder / "retention_standin.csv").read_text().splitlines()
    assert lines[0].startswith("# generated by python -m hevel.retention")
    rows = list(csv.DictReader(lines[1:]))
    assert len(rows) == 32
    row = next(row for row in rows if (row["c1"], row["c2"], row["c3"], row["a"], row["b"]) == ("0", "1", "0", "1", "1"))
    combination = (0, 1, 0, 1, 1)
    assert float(row["rate_main_mv_per_us"]) == pytest.approx(hand_rate(combination, "fg_m") * 1e3, rel=0.02)
    assert float(row["margin_pre_mv"]) == pytest.approx(hand_margin(combination, "fg_p") * 1e3, abs=0.1)
