import dataclasses
import math
from pathlib import Path

import pytest

from hevel import libreader as reader
from hevel import ngspice
from hevel.characterise import __main__ as command
from hevel.characterise import cells, conditions, libwriter, runs, search, spice, verilog
from hevel.characterise.waves import MeasureError, Trace, Wave, clean, ramp, transition

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/characterise"
SCHEMATIC = ROOT / "cells/hevel_cfg3.spice"
STANDIN = CASES / "standin_cfg3.spice"
TT = conditions.CORNERS["tt"]
CFG3 = cells.cell("hevel_cfg3")


# SEARCHES
def threshold_search(threshold, bracket=(-0.2, 0.6), steps=6):
    bisection = search.Bisection("test", *bracket, steps)
    calls = []

    def simulate(values, reference):
        calls.append(dict(values))
        return {key: value >= threshold for key, value in values.items()}

    found = search.run({"only": bisection}, simulate)["only"]
    return found, calls


def test_search_lands_within_one_step_above_the_threshold():
    found, calls = threshold_search(0.1234)
    step = 0.8 / 2 ** 6
    assert 0.1234 <= found < 0.1234 + step
    assert len(calls) == 2 + 6


def test_search_checks_the_passing_end_first_then_the_failing_end():
    _, calls = threshold_search(0.1)
    assert calls[0] == {"only": 0.6}
    assert calls[1] == {"only": -0.2}


def test_threshold_just_inside_the_passing_end_is_found():
    found, _ = threshold_search(0.6 - 1e-6)
    assert found == pytest.approx(0.6)


def test_threshold_just_past_the_passing_end_fails_both_ends():
    with pytest.raises(search.BracketError, match="both ends of the bracket fail"):
        threshold_search(0.6 + 1e-6)


def test_threshold_just_past_the_failing_end_passes_both_ends():
    with pytest.raises(search.BracketError, match="both ends of the bracket pass"):
        threshold_search(-0.2 - 1e-6)


def test_bracket_the_wrong_way_round_fails():
    bisection = search.Bisection("test", -0.2, 0.6, 6)
    with pytest.raises(search.BracketError, match="wrong way round"):
        search.run({"only": bisection}, lambda values, reference: {key: value < 0 for key, value in values.items()})


@pytest.mark.parametrize("limits", [{"a": 0.3, "b": 0.7}, {"a": 0.7, "b": 0.3}])
def test_searches_that_share_runs_keep_their_own_results(limits):
    searches = {"a": search.Bisection("a", 0, 1, 8), "b": search.Bisection("b", 0, 1, 8)}
    found = search.run(searches, lambda values, reference: {key: values[key] >= limits[key] for key in values})
    for key, limit in limits.items():
        assert limit <= found[key] < limit + 1 / 256


def test_a_result_before_the_last_step_is_refused():
    with pytest.raises(RuntimeError, match="after 0 of 6 steps"):
        search.Bisection("test", 0, 1, 6).result


# WORST OF SEVERAL
@pytest.mark.parametrize("values", [{"low": 1.0, "high": 2.0}, {"high": 2.0, "low": 1.0}])
def test_worst_is_the_largest_in_either_order(values):
    assert runs.worst(values) == ("high", 2.0)


def test_worst_of_nothing_is_an_error():
    with pytest.raises(MeasureError):
        runs.worst({})


# RUN BUDGET
def test_planned_runs_are_counted_from_the_template():
    steps = 2 + conditions.SEARCH_STEPS
    expected = (len(conditions.TRANSITIONS) * len(conditions.LOADS)
                + 2 * len(conditions.CONSTRAINT_TRANSITIONS) ** 2 * steps
                + len(conditions.PULSE_TRANSITIONS) * steps + 1)
    assert runs.planned_total() == expected
    assert runs.planned_total() <= conditions.RUN_BUDGET


def test_planned_runs_at_the_budget_pass(monkeypatch):
    monkeypatch.setattr(conditions, "RUN_BUDGET", runs.planned_total())
    assert runs.check_budget([CFG3, CFG3]) == 2 * runs.planned_total()


def test_planned_runs_one_past_the_budget_fail(monkeypatch):
    monkeypatch.setattr(conditions, "RUN_BUDGET", runs.planned_total() - 1)
    with pytest.raises(runs.BudgetError, match="exceed the budget"):
        runs.check_budget([CFG3])


# NETLIST
def test_missing_netlist_fails_clearly(capsys):
    assert command.main(["hevel_cfg3", "--netlist", str(CASES / "missing/{cell}.spice"), "--lef", "none"]) == 1
    assert "no netlist for hevel_cfg3" in capsys.readouterr().err


def test_netlist_without_the_subcircuit_fails_clearly():
    with pytest.raises(spice.SimulationError, match="no .subckt hevel_cfg3"):
        spice.check_netlist(CASES / "nosubckt.spice", CFG3)


def test_netlist_with_ports_in_another_order_fails_clearly():
    with pytest.raises(spice.SimulationError, match="the cell table gives"):
        spice.check_netlist(CASES / "swapped_ports_cfg3.spice", CFG3)


def test_garbled_netlist_stops_at_ngspice_with_its_message(tmp_path):
    job = runs.Job("leakage", "hevel_cfg3", "tt", str(CASES / "garbled_cfg3.spice"), str(tmp_path / "run"))
    with pytest.raises(spice.SimulationError, match="ngspice said: .*unknown subckt"):
        runs.execute(job)


def test_unknown_cell_fails_clearly():
    with pytest.raises(cells.CellError, match="no description of hevel_nothing"):
        cells.cell("hevel_nothing")


def test_missing_lef_fails_clearly(tmp_path):
    with pytest.raises(command.CharacteriseError, match="no LEF view of hevel_cfg3.*area comes from it"):
        command.lef_area(tmp_path / "hevel_cfg3.lef", "hevel_cfg3")


# NGSPICE OUTPUT
NAMES = ["v(cclk)", "v(q0)"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not a number"),
    ("wrdata_short.txt", "has 2 fields, not 3"),
    ("wrdata_columns.txt", "not the vectors asked for"),
    ("wrdata_backwards.txt", "time runs backwards"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_missing.txt", "wrote no data"),
])
def test_bad_data_files_fail_clearly(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_table(CASES / name, NAMES)


def test_truncated_rawfile_fails_clearly():
    with pytest.raises(spice.SimulationError, match="whole points"):
        spice.read_raw(CASES / "raw_truncated.raw")


def test_an_error_in_the_log_fails():
    with pytest.raises(spice.SimulationError, match="no such vector"):
        ngspice.check_output((CASES / "log_error.txt").read_text(), "leakage")


def test_ngspice_that_stops_early_fails_clearly(tmp_path):
    deck = spice.deck(CFG3, TT, STANDIN, "early stop")
    with spice.Session(tmp_path / "run", deck, spice.vectors(CFG3)) as session:
        with pytest.raises(spice.SimulationError, match="ended before it finished"):
            session.command("quit", "stopping")


# WAVES AND TRACES
def ramp_trace(start, full, vdd=1.2, rising=True):
    times = [0.0, start, start + full, start + full + 1.0]
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return Trace(times, {"v(q)": [low, low, high, high]})


def test_delay_and_slew_of_a_straight_ramp():
    trace = ramp_trace(1.0, 0.5)
    moved = transition(trace, "v(q)", 1.2, 0.9, 0.5, 2.5, 1)
    assert moved.delay == pytest.approx(1.25 - 0.9)
    assert moved.slew == pytest.approx(0.5 * 0.6)


def test_a_fall_is_not_taken_for_a_rise():
    trace = ramp_trace(1.0, 0.5, rising=False)
    with pytest.raises(MeasureError, match="should rise once"):
        transition(trace, "v(q)", 1.2, 0.9, 0.5, 2.5, 1)


@pytest.mark.parametrize("push_out, passed", [(0.0199, True), (0.0201, False)])
def test_push_out_just_inside_and_just_past_the_limit(push_out, passed):
    reference, clock = 0.25, 0.9
    trace = ramp_trace(clock + reference * (1 + push_out) - 0.05, 0.1)
    verdict, delay = clean(trace, "v(q)", 1.2, clock, 0.5, 3.0, 1, reference * (1 + conditions.PUSH_OUT))
    assert delay == pytest.approx(reference * (1 + push_out))
    assert verdict is passed


def test_an_output_that_bounces_back_is_not_clean():
    trace = Trace([0.0, 1.0, 1.1, 1.5, 1.6, 2.0, 2.1, 3.0], {"v(q)": [0, 0, 1.2, 1.2, 0.9, 0.9, 1.2, 1.2]})
    verdict, _ = clean(trace, "v(q)", 1.2, 1.0, 0.5, 3.0, 1)
    assert verdict is False


def test_a_runt_pulse_peaks_at_its_width_share_of_the_ramp():
    wave = Wave(0)
    wave.pulse(1.0, 0.1, 0.4)
    peak = max(level for _, level in wave.points)
    assert peak == pytest.approx(0.5 + 0.1 / 0.8)


def test_a_ramp_that_overlaps_the_last_one_is_refused():
    wave = Wave(0)
    wave.move(1.0, 1, 0.4)
    with pytest.raises(MeasureError, match="starts before the last point"):
        wave.move(1.1, 0, 0.4)


# FIGURES AGAINST A HAND CALCULATION
@pytest.fixture(scope="module")
def standin_point(tmp_path_factory):
    job = runs.Job("table", "hevel_cfg3", "tt", str(STANDIN), str(tmp_path_factory.mktemp("standin") / "run"))
    with runs.session(job, CFG3, TT, "stand-in") as simulator:
        return runs.table_point(simulator, CFG3, TT, 1, 0)


def test_clock_capacitance_is_the_ideal_capacitor(standin_point):
    for sense in ("rise", "fall"):
        assert standin_point["clock_capacitance"][sense] == pytest.approx(5e-15, rel=0.02)


def test_data_capacitance_is_the_ideal_capacitor(standin_point):
    for clock_level in (0, 1):
        for sense in ("rise", "fall"):
            for value in standin_point["data"][("D1", clock_level, sense)]["capacitance"]:
                assert value == pytest.approx(2e-15, rel=0.02)


def test_standin_outputs_follow_their_data(standin_point):
    for output in ("Q0", "Q1", "Q2"):
        for sense in ("rise", "fall"):
            assert 0 < standin_point["arcs"][(output, sense, 0)]["delay"] < 0.1


def test_leakage_is_supply_squared_over_the_resistor(tmp_path):
    job = runs.Job("leakage", "hevel_cfg3", "tt", str(STANDIN), str(tmp_path / "run"))
    _, found = runs.execute(job)
    assert len(found) == 3
    for state, power in found:
        assert power == pytest.approx(1.2 ** 2 / 1.2e6, rel=0.01)


# CLOCK ENERGY AGAINST A SECOND SIMULATION
SECOND = """* clock energy of hevel_cfg3 over ten cycles, data steady
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd vdd 0 1.2
vcclk cclk 0 pulse(0 1.2 1n 31p 31p 2.5n 5n)
vd0 d0 0 1.2
vd1 d1 0 0
vd2 d2 0 1.2
xdut cclk d0 d1 d2 q0 q1 q2 vdd 0 hevel_cfg3
c0 q0 0 1f
c1 q1 0 1f
c2 q2 0 1f
.option klu method=gear reltol=1e-4
.control
tran 1p 61n 0 20p
meas tran charge integ i(vvdd) from=11n to=61n
let per_bit_fj = -1.2 * charge / 10 / 3 / 1e-15
echo "per_bit_fj = $&per_bit_fj"
quit
.endc
.end
"""


def test_clock_energy_per_bit_matches_a_second_simulation(tmp_path):
    job = runs.Job("table", "hevel_cfg3", "tt", str(SCHEMATIC), str(tmp_path / "run"))
    with runs.session(job, CFG3, TT, "clock energy") as simulator:
        point = runs.table_point(simulator, CFG3, TT, 0, 0)
    per_bit = (point["clock_energy"]["rise"] + point["clock_energy"]["fall"]) / 3 / 1e-15

    models = spice.kit.kit_root() / "libs.tech/ngspice/models"
    deck = SECOND.format(models=models, netlist=SCHEMATIC)
    output = ngspice.batch(tmp_path / "second", deck, "second simulation")
    figures = [line for line in output.splitlines() if line.startswith("per_bit_fj")]
    assert figures, output[-500:]
    second = float(figures[0].split("=")[1])
    # the second run also pays leakage over its 50 ns, far below a femtojoule a bit
    assert 10 < second < 30
    assert per_bit == pytest.approx(second, rel=0.05)


# LIBERTY AND VERILOG
def test_committed_verilog_is_generated_from_the_committed_liberty():
    library = reader.read(ROOT / "lib" / f"{TT.library}.lib")
    assert verilog.model(CFG3, library) == (ROOT / "cells/hevel_cfg3.v").read_text()


def test_committed_liberty_names_its_generator_and_library():
    for corner in conditions.CORNERS.values():
        text = (ROOT / "lib" / f"{corner.library}.lib").read_text()
        assert libwriter.GENERATOR in text.splitlines()[0]
        assert reader.parse(text).name == corner.library


def test_garbled_liberty_fails_clearly():
    with pytest.raises(reader.LibertyError):
        reader.parse("library (x) { cell (y) { area : 1; ")


def test_when_names_every_pin():
    state = CFG3.leakage_states[2]
    assert libwriter.when(state, ["CCLK", "D0", "Q0"]) == "!CCLK&D0&!Q0"


def test_ramp_spans_the_full_swing():
    assert ramp(0.3) == pytest.approx(0.5)
    assert math.isclose(ramp(conditions.TRANSITIONS[0]) * 0.6, conditions.TRANSITIONS[0])


def slow_bit_standin(folder, slow):
    """The stand-in with a slower output, so that a push-out of 2 % stands above the simulator's
    noise, and one bit whose master latch takes four times longer to charge."""
    bit = slow[1:]
    text = STANDIN.read_text().replace("Rq q_int Q 1k", "Rq q_int Q 100k")
    text = text.replace(f"Xb{bit} CCLK D{bit} Q{bit} VDD VSS standin_bit", f"Xb{bit} CCLK D{bit} Q{bit} VDD VSS slow_bit")
    body = text[text.index(".subckt standin_bit"):text.index(".ends standin_bit")]
    body = body.replace(".subckt standin_bit", ".subckt slow_bit").replace("Cm m VSS 10f", "Cm m VSS 40f")
    path = folder / f"standin_slow_{slow}.spice"
    path.write_text(text + "\n" + body + ".ends slow_bit\n")
    return path


def rise_setup(cell, netlist, folder, monkeypatch):
    monkeypatch.setattr(conditions, "CONSTRAINT_TRANSITIONS", (0.0186,))
    _, found = runs.execute(runs.Job("setup", cell.name, "tt", str(netlist), str(folder)))
    return {data: value for (sense, data, i, j), value in found.items() if sense == "rise"}


@pytest.mark.parametrize("slow, fast", [("D0", "D2"), ("D2", "D0")])
def test_a_bit_that_fails_while_its_neighbours_pass_gets_its_own_setup(tmp_path, monkeypatch, slow, fast):
    netlist = slow_bit_standin(tmp_path, slow)
    found = rise_setup(CFG3, netlist, tmp_path / "all", monkeypatch)
    alone = dataclasses.replace(CFG3, registers=tuple(register for register in CFG3.registers
                                                      if register.data == slow),
                                side_states=({register.data: 0 for register in CFG3.registers
                                              if register.data != slow},))
    monkeypatch.setattr(cells, "CELLS", {**cells.CELLS, CFG3.name: alone})
    own = rise_setup(alone, netlist, tmp_path / "alone", monkeypatch)
    step = (conditions.SETUP_BRACKET[1] - conditions.SETUP_BRACKET[0]) / 2 ** conditions.SEARCH_STEPS
    assert found[slow] > found[fast] + step
    assert found["D1"] == found[fast]
    assert abs(found[slow] - own[slow]) <= step + 1e-12


@pytest.mark.parametrize("kind, bracket", [("setup", (-0.3, -0.2)), ("pulse", (0.0, 0.001))])
def test_a_bracket_whose_passing_end_fails_stops_with_the_bracket_error(tmp_path, monkeypatch, kind, bracket):
    monkeypatch.setattr(conditions, "SETUP_BRACKET", bracket if kind == "setup" else conditions.SETUP_BRACKET)
    monkeypatch.setattr(conditions, "PULSE_BRACKET", bracket if kind == "pulse" else conditions.PULSE_BRACKET)
    monkeypatch.setattr(conditions, "CONSTRAINT_TRANSITIONS", (0.0186,))
    monkeypatch.setattr(conditions, "PULSE_TRANSITIONS", (0.0186,))
    job = runs.Job(kind, "hevel_cfg3", "tt", str(STANDIN), str(tmp_path / "run"))
    with pytest.raises(search.BracketError, match="both ends of the bracket fail"):
        runs.execute(job)


# PULSE WIDTH OF EITHER DATA VALUE
# The stand-in of tests/cases/pulsewidth has one latch path through 10 kOhm
# into 10 fF and every other through 1 kOhm. A slow slave loads through a
# high pulse once its node passes 52.75 % of the swing, after 0.75 RC = 75 ps.
LATCHES = ROOT / "tests/cases/pulsewidth/standin_cfg3.spice"
PULSE_STEP = (conditions.PULSE_BRACKET[1] - conditions.PULSE_BRACKET[0]) / 2 ** conditions.SEARCH_STEPS


def pulse_widths(folder, monkeypatch, slow=None):
    monkeypatch.setattr(conditions, "PULSE_TRANSITIONS", (0.0186,))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "latches.spice"
    text = LATCHES.read_text()
    netlist.write_text(text.replace(f"{slow}=1k", f"{slow}=10k") if slow else text)
    _, found = runs.execute(runs.Job("pulse", "hevel_cfg3", "tt", str(netlist), str(folder / "run")))
    return found[("high", 0)], found[("low", 0)]


@pytest.fixture(scope="module")
def fast_pulses(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        return pulse_widths(tmp_path_factory.mktemp("fast"), monkeypatch)


@pytest.mark.parametrize("slow", ["slave_rise", "slave_fall"])
def test_the_high_pulse_is_as_wide_as_its_slower_data_value_needs(tmp_path, monkeypatch, fast_pulses, slow):
    high, low = pulse_widths(tmp_path, monkeypatch, slow)
    fast_high, fast_low = fast_pulses
    assert 0.075 - 0.001 <= high <= 0.075 + PULSE_STEP + 0.001
    assert fast_high <= 0.025
    assert low == fast_low


@pytest.mark.parametrize("slow", ["master_rise", "master_fall"])
def test_the_low_pulse_is_as_wide_as_its_slower_data_value_needs(tmp_path, monkeypatch, fast_pulses, slow):
    high, low = pulse_widths(tmp_path, monkeypatch, slow)
    fast_high, fast_low = fast_pulses
    assert low > 4 * fast_low
    assert high == fast_high
