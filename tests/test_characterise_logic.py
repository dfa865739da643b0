import dataclasses
from pathlib import Path

import pytest

from hevel import libreader as reader
from hevel import ngspice
from hevel.characterise import __main__ as command
from hevel.characterise import cells, conditions, function, libwriter, runs, spice, verilog
from hevel.characterise import waves
from hevel.characterise.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/characterise"
SCHEMATIC = ROOT / "cells/hevel_rbuf_1.spice"
STANDIN = CASES / "standin_rbuf.spice"
TT = conditions.CORNERS["tt"]
RBUF = cells.cell("hevel_rbuf_1")
CFG3 = cells.cell("hevel_cfg3")
AND2 = cells.Cell(name="and2", ports=("A", "B", "Y", "VDD", "VSS"), inputs=("A", "B"), outputs=("Y",),
                  supplies={"VDD": "vdd", "VSS": "0"}, functions={"Y": "A&B"},
                  side_states={"A": ({"B": 1},), "B": ({"A": 1},)},
                  leakage_states=({"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}))


# FUNCTIONS
@pytest.mark.parametrize("text, levels, value", [
    ("A", {"A": 1}, 1),
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 0}, 1),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("!(A*B)+C", {"A": 1, "B": 1, "C": 0}, 0),
])
def test_functions_evaluate_as_liberty_binds_them(text, levels, value):
    assert function.evaluate(function.parse(text, tuple(levels)), levels) == value


@pytest.mark.parametrize("text", ["A &", "(A", "A $ B", "", "A B", "Y", "&A"])
def test_garbled_function_fails(text):
    with pytest.raises(function.FunctionError):
        function.parse(text, ("A", "B"))


@pytest.mark.parametrize("text, pin, expected", [
    ("A", "A", "positive_unate"),
    ("!A", "A", "negative_unate"),
    ("A^B", "A", "non_unate"),
    ("A", "B", None),
])
def test_timing_sense_follows_the_function(text, pin, expected):
    assert function.sense(function.parse(text, ("A", "B")), pin, ("A", "B")) == expected


def test_function_in_verilog():
    assert function.verilog(function.parse("!A&B", ("A", "B"))) == "(~A & B)"


# CELL TABLE
def test_the_buffer_is_described_whole():
    assert not RBUF.clocked
    assert RBUF.outputs_at({"A": 1}) == {"X": 1}
    cells.check(AND2)


@pytest.mark.parametrize("change, message", [
    ({"functions": {}}, "functions are given for"),
    ({"functions": {"X": "A &"}}, "output X: the function"),
    ({"functions": {"X": "B"}}, "names B, which is not an input"),
    ({"side_states": {}}, "side states must be listed for each input"),
    ({"side_states": {"A": ()}}, "no side state is listed for A"),
    ({"side_states": {"A": ({"A": 0},)}}, "must give 0 or 1 on exactly the pins"),
    ({"leakage_states": ({"A": 0},)}, "2 different leakage states are needed"),
    ({"leakage_states": ({"A": 0}, {"A": 0})}, "2 different leakage states are needed"),
    ({"leakage_states": ({"A": 0, "X": 0}, {"A": 1, "X": 1})}, "must give 0 or 1 on every input"),
    ({"clock": "A"}, "no register"),
])
def test_incomplete_combinational_description_fails(change, message):
    with pytest.raises(cells.CellError, match=message):
        cells.check(dataclasses.replace(RBUF, **change))


def test_side_state_that_holds_the_output_fails():
    with pytest.raises(cells.CellError, match="no side state of A lets it move Y"):
        cells.check(dataclasses.replace(AND2, side_states={"A": ({"B": 0},), "B": ({"A": 1},)}))


def test_clocked_cell_with_a_function_fails():
    with pytest.raises(cells.CellError, match="not a function"):
        cells.check(dataclasses.replace(CFG3, functions={"Q0": "D0"}))


# RUN BUDGET
def test_a_combinational_cell_plans_its_table_and_leakage_only():
    assert runs.job_kinds(RBUF) == ("table", "leakage")
    planned = len(conditions.TRANSITIONS) * len(conditions.LOADS) + 1
    assert runs.planned_total(runs.job_kinds(RBUF)) == planned
    assert runs.check_budget([CFG3, RBUF]) == runs.planned_total() + planned


@pytest.mark.parametrize("margin, fails", [(0, False), (1, True)])
def test_combinational_runs_at_and_one_past_the_budget(monkeypatch, margin, fails):
    monkeypatch.setattr(conditions, "RUN_BUDGET", runs.planned_total(runs.job_kinds(RBUF)) - margin)
    if fails:
        with pytest.raises(runs.BudgetError, match="hevel_rbuf_1: .* exceed the budget"):
            runs.check_budget([RBUF])
    else:
        assert runs.check_budget([RBUF]) == conditions.RUN_BUDGET


# WORST OF SEVERAL
def arcs(delays):
    return {"arcs": {("Y", "A", "rise", side): {"delay": delay, "slew": 0.01, "energy": 1e-15}
                     for side, delay in delays}}


@pytest.mark.parametrize("delays", [[(0, 0.1), (1, 0.3)], [(1, 0.3), (0, 0.1)], [(0, 0.3), (1, 0.1)]])
def test_the_slowest_side_state_is_taken_in_either_order(delays):
    assert libwriter.logic_value(arcs(delays), "Y", "A", "rise", "delay") == 0.3


def test_an_arc_that_was_not_measured_fails():
    with pytest.raises(MeasureError, match="no fall arc from A to Y"):
        libwriter.logic_value(arcs([(0, 0.1)]), "Y", "A", "fall", "delay")


@pytest.mark.parametrize("values", [[2e-15, 3e-15], [3e-15, 2e-15]])
def test_the_largest_capacitance_is_taken_in_either_order(values):
    point = {"capacitance": {("A", "rise"): values}}
    assert libwriter.logic_capacitance(point, "A", "rise") == 3e-15
    with pytest.raises(MeasureError, match="no fall of A"):
        libwriter.logic_capacitance(point, "A", "fall")


# STAND-IN RUNS
@pytest.fixture(scope="module")
def standin_point(tmp_path_factory):
    job = runs.Job("table", "hevel_rbuf_1", "tt", str(STANDIN), str(tmp_path_factory.mktemp("standin") / "run"))
    with runs.session(job, RBUF, TT, "stand-in") as simulator:
        return runs.logic_point(simulator, RBUF, TT, 1, 0)


def test_an_ideal_copy_has_no_delay_and_the_input_slew(standin_point):
    for sense in ("rise", "fall"):
        arc = standin_point["arcs"][("X", "A", sense, 0)]
        assert abs(arc["delay"]) < 0.002
        assert arc["slew"] == pytest.approx(conditions.TRANSITIONS[1], rel=0.02)


def test_buffer_input_capacitance_is_the_ideal_capacitor(standin_point):
    for sense in ("rise", "fall"):
        assert standin_point["capacitance"][("A", sense)] == [pytest.approx(2e-15, rel=0.02)]


def test_buffer_leakage_is_supply_squared_over_the_resistor(tmp_path):
    job = runs.Job("leakage", "hevel_rbuf_1", "tt", str(STANDIN), str(tmp_path / "run"))
    _, found = runs.execute(job)
    assert [state for state, _ in found] == list(RBUF.leakage_states)
    for _, power in found:
        assert power == pytest.approx(1.2 ** 2 / 1.2e6, rel=0.01)


def test_an_inverting_netlist_fails_the_buffer(tmp_path):
    job = runs.Job("table", "hevel_rbuf_1", "tt", str(CASES / "inverting_rbuf.spice"), str(tmp_path / "run"))
    with runs.session(job, RBUF, TT, "inverting") as simulator:
        with pytest.raises(MeasureError, match="should rise once"):
            runs.logic_point(simulator, RBUF, TT, 0, 0)


def test_missing_buffer_netlist_fails_clearly(capsys):
    assert command.main(["hevel_rbuf_1", "--netlist", str(CASES / "missing/{cell}.spice"), "--lef", "none"]) == 1
    assert "no netlist for hevel_rbuf_1" in capsys.readouterr().err


# LIBERTY AND VERILOG
def fake_results(cell, delay):
    arcs_ = {(output, pin, sense, 0): {"delay": delay, "slew": 0.02, "energy": 1e-15}
             for output in cell.outputs for pin in cell.inputs for sense in ("rise", "fall")}
    capacitance = {(pin, sense): [2e-15] for pin in cell.inputs for sense in ("rise", "fall")}
    points = {(i, j): {"arcs": arcs_, "capacitance": capacitance}
              for i in range(len(conditions.TRANSITIONS)) for j in range(len(conditions.LOADS))}
    return {"table": points, "leakage": [(state, 1e-9) for state in cell.leakage_states]}


@pytest.mark.parametrize("text, timing_sense", [("A", "positive_unate"), ("!A", "negative_unate")])
def test_liberty_arc_sense_follows_the_function(text, timing_sense):
    cell = dataclasses.replace(RBUF, functions={"X": text})
    library = reader.parse(libwriter.library(TT, [(cell, fake_results(cell, 0.05))], {cell.name: 15.29}))
    pin = library.child("cell", cell.name).child("pin", "X")
    assert pin.attributes["function"] == text
    timing = pin.children("timing")[0]
    assert timing.attributes["related_pin"] == "A"
    assert timing.attributes["timing_sense"] == timing_sense
    assert verilog.model(cell, library).count(f"assign X = {'~A' if text == '!A' else 'A'};") == 1


def test_committed_buffer_verilog_is_generated_from_the_committed_liberty():
    library = reader.read(ROOT / "lib" / f"{TT.library}.lib")
    assert verilog.model(RBUF, library) == (ROOT / "cells/hevel_rbuf_1.v").read_text()


@pytest.mark.parametrize("replacement, message", [('function : "!A";', "in the cell table"),
                                                  ('function : "A &";', "ends early"),
                                                  ("", "has no function")])
def test_verilog_from_a_liberty_with_another_function_fails(replacement, message):
    text = libwriter.library(TT, [(RBUF, fake_results(RBUF, 0.05))], {})
    assert text.count('function : "A";') == 1
    library = reader.parse(text.replace('function : "A";', replacement))
    with pytest.raises(reader.LibertyError, match=message):
        verilog.model(RBUF, library)


# DELAY AGAINST A SECOND SIMULATION
SECOND = """* A to X delay of hevel_rbuf_1, one rise and one fall of A
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
.include {netlist}
vvdd vdd 0 1.2
va a 0 pulse(0 1.2 1n {ramp}n {ramp}n 4n 10n)
xdut a x vdd 0 hevel_rbuf_1
cload x 0 {load}p
.option klu method=gear reltol=1e-4
.control
tran 1p 10n 0 5p
meas tran rise trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran fall trig v(a) val=0.6 fall=1 targ v(x) val=0.6 fall=1
echo "delays_ps = $&rise $&fall"
quit
.endc
.end
"""
POINT = (3, 0)


def test_buffer_delay_matches_a_second_simulation(tmp_path):
    job = runs.Job("table", "hevel_rbuf_1", "tt", str(SCHEMATIC), str(tmp_path / "run"))
    with runs.session(job, RBUF, TT, "buffer delay") as simulator:
        point = runs.logic_point(simulator, RBUF, TT, *POINT)
    ours = [point["arcs"][("X", "A", sense, 0)]["delay"] for sense in ("rise", "fall")]

    models = spice.kit.kit_root() / "libs.tech/ngspice/models"
    ramp = waves.ramp(conditions.TRANSITIONS[POINT[0]])
    deck = SECOND.format(models=models, netlist=SCHEMATIC, ramp=f"{ramp:.6g}", load=conditions.LOADS[POINT[1]])
    output = ngspice.batch(tmp_path / "second", deck, "second simulation")
    figures = [line for line in output.splitlines() if line.startswith("delays_ps")]
    assert figures, output[-500:]
    second = [float(word) * 1e9 for word in figures[0].split("=")[1].split()]
    # rise and fall differ by far more than the tolerance, so a swap cannot pass
    assert abs(second[0] - second[1]) > 0.1 * max(second)
    assert ours == pytest.approx(second, rel=0.02)
