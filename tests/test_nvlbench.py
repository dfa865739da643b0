import csv
import dataclasses
import io
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from hevel import fpd, nvlbench
from hevel.characterise.waves import Trace

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
HEADER = CASES / "ideal_header.spice"
UNIT = 1.2 / 14  # V, ideal step of V(FG_M)


# IDEAL STAND-INS
def ideal_netlist(folder: Path, rename=None, **params) -> Path:
    """The ideal stand-ins, with some parameters changed, under the committed hevel_nvl schematic."""
    cells = (CASES / "ideal_cells.spice").read_text()
    line = next(line for line in cells.splitlines() if line.startswith(".param shift="))
    values = dict(word.split("=") for word in line.split()[1:])
    values.update({name: str(value) for name, value in params.items()})
    cells = cells.replace(line, ".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    top = (ROOT / "cells/hevel_nvl.spice").read_text()
    if rename:
        top = re.sub(rf"\b{rename[0]}\b", rename[1], top)
    path = folder / "cells.spice"
    path.write_text(cells + (CASES / "ideal_rbuf.spice").read_text() + top)
    return path


def setup(folder: Path, **params) -> nvlbench.Setup:
    netlist = ideal_netlist(folder, **params)
    return nvlbench.Setup(HEADER, netlist, folder / "run", 1.2, "ideal")


def read_csv(path: Path) -> dict:
    lines = path.read_text().splitlines()
    return {tuple(int(row[name]) for name in ("c1", "c2", "c3", "a", "b")): row
            for row in csv.DictReader(lines[1:])}


# COMBINATIONS
def test_levels_of_the_32_combinations():
    levels = [nvlbench.ideal_level(combination) for combination in nvlbench.combinations()]
    assert len(set(nvlbench.combinations())) == 32
    assert levels.count(1) == 9 and levels.count(-1) == 9
    assert sorted(set(levels)) == [-5, -3, -1, 1, 3, 5]


# COUNTS AND EXTREMES
def test_pass_count_just_past_the_margin():
    assert nvlbench.pass_count([0.0301] * 30 + [0.0299] * 2) == 30
    assert nvlbench.pass_count([0.0301] * 29 + [0.0299] * 3) == 29
    assert nvlbench.pass_count([0.030]) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_level_margins_take_the_least_in_either_order(order):
    found = [SimpleNamespace(level=1, margin=0.0301), SimpleNamespace(level=1, margin=0.0299),
             SimpleNamespace(level=-1, margin=0.070), SimpleNamespace(level=-1, margin=0.060)][::order]
    assert nvlbench.level_margins(found) == {-1: 0.060, 1: 0.0299}
    assert nvlbench.least(point.margin for point in found) == 0.0299


@pytest.mark.parametrize("pairs, error", [([(1.0, 0.0), (0.0, 3.0)], -3.0), ([(0.0, 3.0), (1.0, 0.0)], -3.0),
                                          ([(5.0, 0.0), (0.0, 3.0)], 5.0)])
def test_largest_error_keeps_its_sign(pairs, error):
    assert nvlbench.largest_error(pairs) == error


def test_nothing_to_take_the_least_of_fails():
    with pytest.raises(nvlbench.BenchError):
        nvlbench.least([])
    with pytest.raises(nvlbench.BenchError):
        nvlbench.largest_error([])


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_arc_in_either_order(order):
    found = [nvlbench.Arc("A", (0, 0, 0, 1, 0), 1, 1.20), nvlbench.Arc("B", (0, 0, 0, 0, 1), 1, 1.25),
             nvlbench.Arc("A", (0, 0, 0, 0, 0), -1, 0.90)][::order]
    assert nvlbench.slowest(found).delay == 1.25
    assert nvlbench.slowest(found, "A").delay == 1.20
    with pytest.raises(nvlbench.BenchError, match="no arc"):
        nvlbench.slowest(found[:0])


def test_drift_target_just_past_the_margin():
    assert nvlbench.drift_target(0.0301) == pytest.approx(0.0001)
    for margin in (0.0299, 0.030):
        with pytest.raises(nvlbench.BenchError, match="no drift"):
            nvlbench.drift_target(margin)


@pytest.mark.parametrize("mixed, slowest", [((1.6, 1.5), "up_down"), ((1.5, 1.6), "down_up")])
def test_derate_takes_the_slowest_of_the_four_pairs(mixed, slowest):
    drifted = {"up": 1.4, "down": 1.45, "up_down": mixed[0], "down_up": mixed[1]}
    assert nvlbench.slowest_pair(drifted) == slowest
    assert nvlbench.derate(1.25, drifted) == pytest.approx(1.28)
    for fresh in (0.0, float("nan")):
        with pytest.raises(nvlbench.BenchError, match="fresh delay"):
            nvlbench.derate(fresh, drifted)


@pytest.mark.parametrize("drifted, message", [
    ({"up": 1.4, "down": 1.6}, "not of the four pairs"),
    ({"up": 1.4, "down": 1.6, "up_down": 1.5, "up_up": 1.5}, "not of the four pairs"),
    ({}, "no pair"),
    ({"up": 1.4, "down": 1.6, "up_down": float("nan"), "down_up": 1.5}, "up_down: the drifted delay is nan"),
    ({"up": 1.4, "down": 0.0, "up_down": 1.5, "down_up": 1.5}, "down: the drifted delay is 0.0"),
])
def test_a_missing_or_garbled_pair_fails(drifted, message):
    with pytest.raises(nvlbench.BenchError, match=message):
        nvlbench.slowest_pair(drifted)
    with pytest.raises(nvlbench.BenchError, match=message):
        nvlbench.derate(1.25, drifted)


def test_rescale_is_linear_and_refuses_a_wrong_sign():
    charge = {"fg_m": -3e-15, "fg_p": 3e-15}
    goal = {"fg_m": -0.030, "fg_p": 0.030}
    scaled = nvlbench.rescale(charge, {"fg_m": -0.040, "fg_p": 0.020}, goal)
    assert scaled == pytest.approx({"fg_m": -2.25e-15, "fg_p": 4.5e-15})
    for obtained in ({"fg_m": 0.040, "fg_p": 0.020}, {"fg_m": 0.0, "fg_p": 0.020},
                     {"fg_m": -0.040, "fg_p": float("nan")}):
        with pytest.raises(nvlbench.BenchError, match="moved"):
            nvlbench.rescale(charge, obtained, goal)


def test_functions_counted_whole():
    found = [nvlbench.Sample(combination, 0, 0, 0, 0, 1.2 * nvlbench.expected_y(combination))
             for combination in nvlbench.combinations()]
    assert nvlbench.functions_correct(found, 1.2) == 8
    found[5] = nvlbench.Sample(found[5].combination, 0, 0, 0, 0, 0.6)
    assert nvlbench.functions_correct(found, 1.2) == 7
    with pytest.raises(nvlbench.BenchError, match="every function"):
        nvlbench.functions_correct(found[1:], 1.2)


def test_holds_needs_thirty_combinations():
    assert nvlbench.holds(30) == 1
    assert nvlbench.holds(29) == 0
    assert nvlbench.holds(32) == 1


def supplied(currents):
    return [nvlbench.Sample((0, 0, 0, 0, 0), 0, 0, 0, 0, 0, current) for current in currents]


@pytest.mark.parametrize("currents", [(10e-6, 20e-6, 30e-6), (30e-6, 20e-6, 10e-6)])
def test_static_power_mean_and_largest_in_either_order(currents):
    found = [nvlbench.Sample((0, 0, 0, 0, index), 0, 0, 0, 0, 0, current) for index, current in enumerate(currents)]
    mean, largest = nvlbench.static_power(found, 1.2)
    assert mean == pytest.approx(24e-6)
    assert largest == pytest.approx(36e-6)


def test_static_power_counts_each_combination_once():
    # two samples of one combination at 10 and 30 uA, one of another at 50 uA
    found = supplied([10e-6, 30e-6]) + [nvlbench.Sample((0, 0, 0, 0, 1), 0, 0, 0, 0, 0, 50e-6)]
    mean, _ = nvlbench.static_power(found, 1.0)
    assert mean == pytest.approx(35e-6)


def test_static_power_refuses_a_missing_or_reversed_current():
    with pytest.raises(nvlbench.BenchError, match="missing"):
        nvlbench.static_power(supplied([10e-6, float("nan")]), 1.2)
    with pytest.raises(nvlbench.BenchError, match="missing"):
        nvlbench.static_power([], 1.2)
    with pytest.raises(nvlbench.BenchError, match="back to VDD"):
        nvlbench.static_power(supplied([10e-6, -2e-9]), 1.2)


def test_fpd_figures_need_every_combination():
    point = SimpleNamespace(combination=(0, 0, 0, 0, 0), margin=0.1)
    with pytest.raises(nvlbench.BenchError, match="32 combinations"):
        nvlbench.fpd_figures([point] * 32, None)


# ARCS ON A DRAWN WAVEFORM
def arc_pattern():
    # OR from 110 ns: A B = 00, B rises at 114 ns, then a slot without a step
    pattern = nvlbench.Pattern(0.1)
    for b in (0, 1, 1):
        pattern.add({"C1": 0, "C2": 0, "C3": 0, "A": 0, "B": b}, 4.0)
    return pattern


def test_delay_from_input_midpoint_to_last_crossing():
    # B's ramp is centred on 114.05 ns and Y crosses mid-swing at 114.35 ns
    pattern = arc_pattern()
    trace = Trace([0, 114.2, 114.5, 122], {"v(y)": [0, 0, 1.2, 1.2]})
    found, hazards = nvlbench.arcs(trace, pattern, 1.2, "drawn")
    assert [(arc.pin, arc.direction) for arc in found] == [("B", 1)]
    assert found[0].delay == pytest.approx(0.30)
    assert hazards == 0

    glitch = Trace([0, 114.2, 114.3, 114.4, 114.6, 114.9, 122], {"v(y)": [0, 0, 1.2, 0, 0, 1.2, 1.2]})
    found, hazards = nvlbench.arcs(glitch, pattern, 1.2, "drawn")
    assert found[0].delay == pytest.approx(114.75 - 114.05)
    assert hazards == 1


def test_a_step_of_both_inputs_is_one_arc():
    pattern = nvlbench.Pattern(0.1)
    for a, b in ((0, 0), (1, 1)):
        pattern.add({"C1": 0, "C2": 0, "C3": 0, "A": a, "B": b}, 4.0)
    trace = Trace([0, 114.2, 114.5, 122], {"v(y)": [0, 0, 1.2, 1.2]})
    found, _ = nvlbench.arcs(trace, pattern, 1.2, "drawn")
    assert [(arc.pin, arc.direction) for arc in found] == [("AB", 1)]
    assert found[0].delay == pytest.approx(0.30)


def test_the_delay_walk_takes_every_change_of_a_b_once():
    steps = list(zip(nvlbench.WALK, nvlbench.WALK[1:]))
    pairs = [(a, b) for a in (0, 1) for b in (0, 1)]
    assert sorted(steps) == sorted((x, y) for x in pairs for y in pairs if x != y)
    assert nvlbench.WALK[0] == nvlbench.WALK[-1] == (0, 0)
    pattern = nvlbench.delay_pattern()
    assert len(pattern.slots) == 8 * len(nvlbench.WALK)
    assert sum(1 for slot in pattern.slots if len(slot.moved) == 2 and set(slot.moved) == {"A", "B"}) == 8 * 4


def test_an_output_that_does_not_move_fails():
    trace = Trace([0, 122], {"v(y)": [0, 0]})
    with pytest.raises(nvlbench.BenchError, match="should rise"):
        nvlbench.arcs(trace, arc_pattern(), 1.2, "drawn")


# RUNS
def test_a_run_without_its_data_fails(tmp_path):
    bench = setup(tmp_path)
    text = nvlbench.deck(bench, nvlbench.fpd_pattern(), 1e-9, "no data").replace("wrdata data.txt", "wrdata other.txt")
    with pytest.raises(nvlbench.BenchError, match="no data"):
        nvlbench.simulate(tmp_path / "run", text, "test")


def test_garbled_data_fails(tmp_path):
    bench = setup(tmp_path)
    text = nvlbench.deck(bench, nvlbench.fpd_pattern(), 1e-9, "garbled")
    text = re.sub(r"wrdata data.txt .*", "wrdata data.txt v(a) v(b)", text)
    with pytest.raises(nvlbench.BenchError, match="columns"):
        nvlbench.simulate(tmp_path / "run", text, "test")


def test_missing_setting_and_missing_cell_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert nvlbench.main(["fpd", "--header", str(HEADER), "--dir", str(tmp_path), "--vdd", "1.2"]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(nvlbench.BenchError, match="no .subckt hevel_nvl"):
        nvlbench.instance_line(empty)
    wrong = tmp_path / "wrong.spice"
    wrong.write_text(".subckt hevel_nvl A B C1 C2 C3 SW1 Y VDD VSS\n.ends\n")
    with pytest.raises(nvlbench.BenchError, match="expected"):
        nvlbench.instance_line(wrong)


# FPD WITH KNOWN CAPACITANCES
def ideal_model(v_inv=0.6, extra=None):
    unit = 10e-15
    caps = {"fg_p": {"xpre_p_c1": unit, "xpre_p_c2": 2 * unit, "xpre_p_a": unit, "xpre_p_b": unit, "g5": unit},
            "fg_m": {"xmain_p_c2": unit, "xmain_p_c3": unit, "g3": 3 * unit, "xmain_p_a": unit, "xmain_p_b": unit}}
    for gate, more in (extra or {}).items():
        caps[gate].update(more)
    cal = nvlbench.Calibration(**{field.name: v_inv for field in dataclasses.fields(nvlbench.Calibration)})
    return nvlbench.Model(caps, cal, 1.2, {pin: 0 for pin in nvlbench.INPUTS})


@pytest.mark.parametrize("v_inv", [0.6, 0.62])
def test_recomputed_fpd_with_ideal_capacitors_is_hevel_fpd(v_inv):
    model = ideal_model(v_inv)
    for combination in nvlbench.combinations():
        c1, c2, _, a, b = combination
        sample = nvlbench.Sample(combination, v_inv, v_inv, 0, 0, 0)
        assert model.level("fg_m", combination, sample) == pytest.approx(
            fpd.fg_main(*combination, v_inv=v_inv), abs=1e-12)
        assert model.level("fg_p", combination, sample) == pytest.approx(
            fpd.fg_pre(c1, c2, a, b, v_inv=v_inv), abs=1e-12)


def test_a_static_capacitance_scales_the_steps():
    # 10 fF to VSS on FG_M: OR with A = B = 0 sits at -VDD/14 * 70/80
    model = ideal_model(extra={"fg_m": {"vss": 10e-15}})
    combination = (0, 0, 0, 0, 0)
    sample = nvlbench.Sample(combination, 0.6, 0.6, 0, 0, 0)
    assert model.level("fg_m", combination, sample) - 0.6 == pytest.approx(-UNIT * 70 / 80)
    figures = model.figures()
    assert figures["kept_main"] == pytest.approx(70 / 80)
    assert figures["cap_main_ff"] == pytest.approx(80)
    assert figures["cap_main_static_ff"] == pytest.approx(10)
    assert figures["cap_pre_static_ff"] == 0


def test_a_plate_that_the_netlist_does_not_name_fails(tmp_path):
    bench = setup(tmp_path)
    bench.netlist.write_text(bench.netlist.read_text().replace("Cc3 FG p_c3 10f", "Cc3 FG VSS 10f"))
    with pytest.raises(nvlbench.BenchError, match="no capacitance from fg_m to xmain_p_c3"):
        nvlbench.run_fpd(bench, io.StringIO())


# FPD BENCH ON THE STAND-INS
def test_fpd_bench_on_ideal_cells(tmp_path):
    # 10 fF units with 10 fF parasitic: each step is VDD/14 * 70/80 = 75 mV at FG_M,
    # and VDD/12 * 60/70 = 85.7 mV at FG_P
    out = io.StringIO()
    figures = nvlbench.run_fpd(setup(tmp_path), out)
    assert figures["pass_count"] == 32
    assert figures["threshold_main_v"] == pytest.approx(0.6, abs=1e-5)
    for level, expected in ((1, 75.0), (3, 225.0), (5, 375.0)):
        assert figures[f"margin_above{level}_mv"] == pytest.approx(expected, abs=0.05)
        assert figures[f"margin_below{level}_mv"] == pytest.approx(expected, abs=0.05)
    assert figures["min_margin_pre_mv"] == pytest.approx(100 * 60 / 70, abs=0.05)
    assert figures["ideal_error_mv"] == pytest.approx(375 - 5 * UNIT * 1e3, abs=0.05)
    assert figures["kept_main"] == pytest.approx(70 / 80, rel=1e-4)
    assert figures["cap_pre_ff"] == pytest.approx(70, rel=1e-4)
    assert abs(figures["recomputed_error_mv"]) < 0.05
    assert abs(figures["pre_recomputed_error_mv"]) < 0.05
    assert "\nmiss " not in out.getvalue()
    rows = read_csv(tmp_path / "run/fpd_ideal.csv")
    assert float(rows[(1, 1, 0, 0, 0)]["offset_mv"]) == pytest.approx(-375.0, abs=0.05)


@pytest.mark.parametrize("margin, passes", [(30.1, 32), (29.9, 14)])
def test_fpd_bench_just_past_the_margin(tmp_path, margin, passes):
    # the eighteen combinations at VDD/14 keep 85.714 * 70 / (70 + cpar) mV
    cpar = 70 * (UNIT * 1e3 / margin - 1)
    out = io.StringIO()
    figures = nvlbench.run_fpd(setup(tmp_path, cpar=f"{cpar:.6f}f"), out)
    assert figures["min_margin_mv"] == pytest.approx(margin, abs=0.02)
    assert figures["pass_count"] == passes
    assert figures["holds"] == int(passes >= 30)
    assert out.getvalue().count("\nmiss ") == 32 - passes


def test_supply_current_is_the_mean_of_the_last_ns():
    # a current that rings between 10 and 30 uA in the last ns averages to 20 uA
    trace = Trace([0.0, 9.0, 9.25, 9.5, 9.75, 10.0], {"i(vvdd)": [-20e-6, -10e-6, -30e-6, -10e-6, -30e-6, -10e-6]})
    assert nvlbench.supply_current(trace, 10.0) == pytest.approx(20e-6)
    with pytest.raises(nvlbench.BenchError, match="outside the run"):
        nvlbench.supply_current(trace, 0.5)
    with pytest.raises(nvlbench.BenchError, match="no vector"):
        nvlbench.supply_current(Trace([0.0, 10.0], {"v(y)": [0.0, 0.0]}), 10.0)


def test_static_power_against_a_hand_sum(tmp_path):
    # 120 kOhm from VDD to VSS in each of the two switches: 2 x 1.2 V x 10 uA
    figures = nvlbench.run_fpd(setup(tmp_path, rsupply="120k"), io.StringIO())
    assert figures["static_power_uw"] == pytest.approx(24.0, rel=1e-3)
    assert figures["static_power_max_uw"] == pytest.approx(24.0, rel=1e-3)


def test_fpd_bench_with_a_shifted_threshold(tmp_path):
    # Both trip points 20 mV high: G3 starts from 0.62 V, so the G3 steps are
    # uneven as in hevel.fpd at V_INV = 0.62 V, scaled by 70/80
    nvlbench.run_fpd(setup(tmp_path, shift=0.02), io.StringIO())
    rows = read_csv(tmp_path / "run/fpd_ideal.csv")
    for combination, row in rows.items():
        expected = (fpd.fg_main(*combination, v_inv=0.62) - 0.62) * 70 / 80
        assert float(row["offset_mv"]) == pytest.approx(expected * 1e3, abs=0.05)


def test_fpd_bench_reads_the_sign_of_the_injection(tmp_path):
    # SW1 falls by 1.2 V through 0.39 fF onto 80 fF (FG_M) and 70 fF (FG_P). A
    # 10 MOhm switch keeps the loop from undoing any of it during the 100 ps edge.
    # While SW2 is high, G5 follows OUT_P, so FG_P settles at its injection over
    # 1 + 30 * 10/70, and G3 carries OUT_P's rise onto FG_M with 30/80 of it.
    figures = nvlbench.run_fpd(setup(tmp_path, cinj="0.39f", ron="10meg"), io.StringIO())
    main = -1.2 * 0.39 / 80.39 * 1e3
    pre = -1.2 * 0.39 / 70.39 * 1e3
    assert figures["injection_main_mv"] == pytest.approx(main, rel=0.02)
    assert figures["injection_pre_mv"] == pytest.approx(pre, rel=0.02)
    released_pre = pre / (1 + 30 * 10 / 70)
    assert figures["release_pre_mv"] == pytest.approx(released_pre, rel=0.02)
    assert figures["release_main_mv"] == pytest.approx(main - 30 / 80 * 30 * released_pre, rel=0.02)
    assert abs(figures["recomputed_error_mv"]) < 0.1


# INITIAL-CHARGE BENCH ON THE STAND-INS
def test_initial_charge_bench_on_ideal_cells(tmp_path):
    figures = nvlbench.run_initial_charge(setup(tmp_path), io.StringIO())
    assert figures["functions_from_zero"] == 8
    assert figures["functions_from_vdd"] == 8
    assert figures["min_margin_from_zero_mv"] == pytest.approx(75.0, abs=0.05)


def test_a_switch_that_never_closes_fails_functions(tmp_path):
    figures = nvlbench.run_initial_charge(setup(tmp_path, ron="1e15"), io.StringIO())
    assert figures["functions_from_zero"] < 8
    assert figures["functions_from_vdd"] < 8


def test_a_misspelt_floating_gate_fails(tmp_path):
    bench = setup(tmp_path, rename=("FG_M", "FG_MAIN"))
    with pytest.raises(nvlbench.BenchError, match="IC on non-existent node"):
        nvlbench.run_initial_charge(bench, io.StringIO())


def test_a_misspelt_initial_condition_fails(tmp_path):
    bench = setup(tmp_path)
    text = nvlbench.deck(bench, nvlbench.fpd_pattern(), 1e-9, "misspelt", initial=0.0)
    assert "v(xdut.fg_m)=0" in text
    with pytest.raises(nvlbench.BenchError, match="IC on non-existent node.*fg_mm"):
        nvlbench.run_deck(tmp_path / "run", text.replace("v(xdut.fg_m)=0", "v(xdut.fg_mm)=0"), "test")


# DRIFT BENCH ON THE STAND-INS
def test_drift_bench_on_ideal_cells(tmp_path):
    # 75 mV fresh leaves 45 mV of drift; either direction leaves 30 mV on the side it nears
    out = io.StringIO()
    figures = nvlbench.run_drift(setup(tmp_path), out)
    assert figures["margin_fresh_mv"] == pytest.approx(75.0, abs=0.05)
    assert figures["shift_target_mv"] == pytest.approx(45.0, abs=0.05)
    assert figures["shift_up_mv"] == pytest.approx(45.0, abs=0.5)
    assert figures["shift_down_mv"] == pytest.approx(-45.0, abs=0.5)
    assert figures["margin_up_mv"] == pytest.approx(30.0, abs=0.5)
    assert figures["margin_down_mv"] == pytest.approx(30.0, abs=0.5)
    # every function's changes of A B that move Y: 6 for OR, NOR, NAND and AND, 8 for XOR and XNOR
    assert figures["arc_count"] == 40
    assert figures["margin_fresh_pre_mv"] == pytest.approx(100 * 60 / 70, abs=0.05)
    assert figures["static_power_uw"] == pytest.approx(0.0, abs=1e-3)
    # each pair keeps 30 mV on the side that its FG_M shift approaches, and FG_P moves as far
    for name, (pre, main) in nvlbench.PAIRS.items():
        assert figures[f"shift_{name}_mv"] == pytest.approx(45.0 * main, abs=0.5)
        assert figures[f"shift_pre_{name}_mv"] == pytest.approx(45.0 * pre, abs=1.0)
        assert figures[f"margin_{name}_mv"] == pytest.approx(30.0, abs=0.5)
    delays = {name: figures[f"delay_{name}_ps"] for name in nvlbench.PAIRS}
    assert figures["delay_drifted_ps"] == max(delays.values())
    assert figures["derate"] == pytest.approx(max(delays.values()) / figures["delay_fresh_ps"])
    assert figures["derate"] > 1
    # FG_M moved up brings the combinations below threshold closer, so Y falls late
    text = out.getvalue()
    assert re.search(r"drifted up \(FG_P up, FG_M up\): .* Y falls", text)
    assert re.search(r"drifted down \(FG_P down, FG_M down\): .* Y rises", text)
    worst = max(delays, key=delays.get)
    assert f"slowest pair: {worst} ({nvlbench.pair_words(worst)})" in text


# DRIFT PAIRS ON A STAND-IN SIMULATOR
CAPACITANCE = {"fg_p": 70e-15, "fg_m": 80e-15}  # F, the stand-in's gates
FRESH_DELAY = 2.0  # ns


def linear_cell(charge):
    """Shifts of (FG_P, FG_M) from the injected charges, by charge sharing alone."""
    return {gate: charge[gate] / CAPACITANCE[gate] for gate in CAPACITANCE}


def crosstalk(share):
    """FG_M also follows the FG_P shift by a share of it."""
    def cell(charge):
        shift = linear_cell(charge)
        return {"fg_p": shift["fg_p"], "fg_m": shift["fg_m"] + share * shift["fg_p"]}
    return cell


def fresh_sample(combination, step=0.075):
    """V(FG_M) a step (V) from a threshold of 0.6 V for each VDD/14 of its ideal level."""
    return nvlbench.Sample(combination, 0.68, 0.6 + step * nvlbench.ideal_level(combination), 0.0, 0.0,
                           1.2 * nvlbench.expected_y(combination))


def fresh_run(step=0.075):
    pattern = nvlbench.delay_pattern()
    found = [fresh_sample(tuple(slot.levels[pin] for pin in nvlbench.INPUTS), step) for slot in pattern.slots]
    cal = nvlbench.Calibration(**{field.name: 0.6 for field in dataclasses.fields(nvlbench.Calibration)})
    worst = nvlbench.Arc("AB", (0, 1, 0, 0, 0), 1, FRESH_DELAY)
    figures = {"margin_fresh_mv": step * 1e3, "delay_fresh_ps": FRESH_DELAY * 1e3}
    return nvlbench.Fresh(pattern, cal, found, worst, 40, figures)


class StandIn:
    """ngspice replaced: each deck's injected charges move the fresh samples as the cell says, and the
    slowest arc of each pair takes its delay from a table."""

    def __init__(self, monkeypatch, delays, cell=linear_cell, step=0.075):
        self.delays, self.cell, self.step = delays, cell, step
        self.runs = []  # context and charges of each transient
        monkeypatch.setattr(nvlbench, "simulate", self.simulate)
        monkeypatch.setattr(nvlbench, "samples", self.samples)
        monkeypatch.setattr(nvlbench, "arcs", self.arcs)

    def simulate(self, folder, text, context):
        charge = {}
        for gate in CAPACITANCE:
            match = re.search(rf"^i{gate} 0 xdut\.{gate} pwl\(0 0 \S+ 0 \S+ (\S+) ", text, re.M)
            charge[gate] = float(match.group(1)) * nvlbench.SHIFT_WIDTH * 1e-9
        self.runs.append((context, charge))
        return SimpleNamespace(name=context.split()[-1], shift=self.cell(charge))

    def samples(self, trace, pattern):
        found = []
        for slot in pattern.slots:
            sample = fresh_sample(tuple(slot.levels[pin] for pin in nvlbench.INPUTS), self.step)
            found.append(dataclasses.replace(sample, fg_p=sample.fg_p + trace.shift["fg_p"],
                                             fg_m=sample.fg_m + trace.shift["fg_m"]))
        return found

    def arcs(self, trace, pattern, vdd, context):
        slowest = nvlbench.Arc("AB", (0, 1, 0, 0, 0), 1, self.delays[trace.name])
        return [nvlbench.Arc("A", (0, 1, 0, 0, 1), -1, 1.0)] * 39 + [slowest], 0


@pytest.mark.parametrize("mixed, slowest", [((2.60, 2.55), "up_down"), ((2.55, 2.60), "down_up")])
def test_the_bench_names_the_slowest_of_two_unequal_pairs(tmp_path, monkeypatch, mixed, slowest):
    delays = {"up": 2.40, "down": 2.45, "up_down": mixed[0], "down_up": mixed[1]}
    stand_in = StandIn(monkeypatch, delays)
    out = io.StringIO()
    figures = nvlbench.run_drifted(setup(tmp_path), fresh_run(), out)
    assert figures["delay_drifted_ps"] == pytest.approx(2600.0)
    assert figures["derate"] == pytest.approx(1.30)
    assert f"slowest pair: {slowest} ({nvlbench.pair_words(slowest)})" in out.getvalue()
    for name, (pre, main) in nvlbench.PAIRS.items():
        assert figures[f"delay_{name}_ps"] == pytest.approx(delays[name] * 1e3)
        assert figures[f"shift_{name}_mv"] == pytest.approx(45.0 * main)
        assert figures[f"shift_pre_{name}_mv"] == pytest.approx(45.0 * pre)
        assert figures[f"margin_{name}_mv"] == pytest.approx(30.0)
    # the pairs that move together scale their charges, and seed the other two
    contexts = [context for context, _ in stand_in.runs]
    assert contexts == ["drift scale up", "drift up", "drift scale down", "drift down", "drift up_down",
                        "drift down_up"]
    seeded = dict(stand_in.runs[4:])
    assert seeded["drift up_down"] == pytest.approx({"fg_p": 0.045 * 70e-15, "fg_m": -0.045 * 80e-15})
    assert seeded["drift down_up"] == pytest.approx({"fg_p": -0.045 * 70e-15, "fg_m": 0.045 * 80e-15})


@pytest.mark.parametrize("share, runs", [(0.49 / 90, 6), (0.51 / 90, 8)])
def test_a_seeded_pair_just_past_the_tolerance_runs_again(tmp_path, monkeypatch, share, runs):
    # FG_M follows 45 mV of FG_P by the share, which the pairs that move together take into their
    # charges; in a mixed pair the seed is then off by twice that, 0.49 or 0.51 mV at FG_M
    stand_in = StandIn(monkeypatch, {name: 2.5 for name in nvlbench.PAIRS}, crosstalk(share))
    figures = nvlbench.run_drifted(setup(tmp_path), fresh_run(), io.StringIO())
    assert len(stand_in.runs) == runs
    assert figures["shift_up_down_mv"] == pytest.approx(-45.0, abs=0.5)
    assert figures["shift_down_up_mv"] == pytest.approx(45.0, abs=0.5)


def test_a_pair_whose_shift_misses_fails(tmp_path, monkeypatch):
    # FG_M stops 40 mV up while FG_P is pulled down, so down_up never reaches its 45 mV
    def stuck(charge):
        shift = linear_cell(charge)
        if charge["fg_p"] < 0 < charge["fg_m"]:
            shift["fg_m"] = min(shift["fg_m"], 0.040)
        return shift

    stand_in = StandIn(monkeypatch, {name: 2.5 for name in nvlbench.PAIRS}, stuck)
    with pytest.raises(nvlbench.BenchError, match=r"drift down_up \(FG_P down, FG_M up\): the shift missed "
                                                  r"-45.00 mV at FG_P and \+45.00 mV at FG_M after 2 runs"):
        nvlbench.run_drifted(setup(tmp_path), fresh_run(), io.StringIO())
    assert [context for context, _ in stand_in.runs][-2:] == ["drift down_up", "drift down_up"]


def test_a_garbled_shift_fails(tmp_path, monkeypatch):
    StandIn(monkeypatch, {name: 2.5 for name in nvlbench.PAIRS}, lambda charge: {"fg_p": float("nan"), "fg_m": 0.0})
    with pytest.raises(nvlbench.BenchError, match="moved"):
        nvlbench.run_drifted(setup(tmp_path), fresh_run(), io.StringIO())
