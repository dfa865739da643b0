import dataclasses
import itertools
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from hevel import fpd, ngspice
from hevel import libreader as reader
from hevel.characterise import __main__ as command
from hevel.characterise import cells, conditions, function, libwriter, nvlfunction, runs, spice, verilog
from hevel.characterise import waves
from hevel.characterise.waves import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/characterise"
STANDIN = CASES / "standin_nvl.spice"
TT = conditions.CORNERS["tt"]
NVL = cells.cell("hevel_nvl")
ORDER = ("C1", "C2", "C3", "A", "B")


# FUNCTION TABLE
def test_the_function_is_the_table_of_hevel_fpd_for_all_32_combinations():
    tree = function.parse(NVL.functions["Y"], NVL.inputs)
    rows = 0
    for name, (code, outputs) in fpd.FUNCTIONS.items():
        for (a, b), expected in zip(fpd.INPUT_PAIRS, outputs):
            levels = dict(zip(ORDER, code + (a, b)))
            assert function.evaluate(tree, levels) == expected, (name, a, b)
            assert fpd.output(*code, a, b) == expected
            rows += 1
    assert rows == 32


def test_y_depends_on_the_five_logic_inputs_only():
    assert NVL.inputs == ("A", "B", "C1", "C2", "C3")
    tree = function.parse(NVL.functions["Y"], NVL.inputs)
    for pin in NVL.inputs:
        assert function.sense(tree, pin, NVL.inputs) is not None
    with pytest.raises(function.FunctionError, match="SW1, which is not an input"):
        function.parse(NVL.functions["Y"] + " | SW1", NVL.inputs)


def garbled(change):
    table = dict(fpd.FUNCTIONS)
    change(table)
    return table


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("XOR"), "config codes missing: 100"),
    (lambda table: table.update(XOR=((0, 0, 0), (0, 1, 1, 0))), "appears twice"),
    (lambda table: table.update(XOR=((1, 0, 0), (0, 1, 1))), "has 3 bits"),
    (lambda table: table.update(XOR=((1, 0, 0), (0, 1, 2, 0))), "other than 0 or 1"),
    (lambda table: table.update(XOR=((1, 0), (0, 1, 1, 0))), "has 2 bits"),
    (lambda table: table.update(XOR=((1, 0, 0), (1, 0, 0, 1))), "equations give 0110"),
    (lambda table: table.update(XOR=(1, 0, 0)), "is not a configuration code and a truth table"),
])
def test_a_garbled_function_table_fails(change, message):
    with pytest.raises(nvlfunction.TableError, match=message):
        nvlfunction.liberty_function(garbled(change))


def test_a_function_that_differs_in_one_combination_fails():
    text = NVL.functions["Y"].replace("(C1&C2&C3&A&B)", "(C1&C2&C3&A)")
    with pytest.raises(nvlfunction.TableError, match="differs from hevel.fpd's function table at 1 of 32 .*11110"):
        nvlfunction.check_function(text)
    nvlfunction.check_function(NVL.functions["Y"])


@pytest.mark.parametrize("outputs, form", [((0, 1, 1, 1), "A|B"), ((1, 0, 0, 1), "!(A^B)"),
                                           ((0, 0, 0, 0), "0"), ((0, 1, 0, 0), "!A&B")])
def test_each_pair_of_a_and_b_gets_its_own_form(outputs, form):
    assert nvlfunction.pair_form(outputs) == form


# CELL TABLE
def test_the_nvl_entry_walks_every_side_state_that_moves_y():
    counts = {pin: len(NVL.side_states[pin]) for pin in NVL.inputs}
    assert counts == {"A": 8, "B": 8, "C1": 4, "C2": 12, "C3": 4}
    assert NVL.bias == ("SW1", "SW2")
    assert "SW1" not in NVL.inputs and "SW2" not in NVL.inputs


def without(states, index):
    return states[:index] + states[index + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda side: {**side, "A": without(side["A"], 0)}, "the side states of A leave out"),
    (lambda side: {**side, "A": side["A"] + ({"B": 1, "C1": 0, "C2": 0, "C3": 1},)}, "moves no output"),
    (lambda side: {**side, "A": side["A"] + side["A"][:1]}, "listed twice"),
    (lambda side: {**side, "C3": ({"A": 0, "B": 0, "C1": 0},)}, "exactly the pins"),
    (lambda side: {**side, "B": ({"A": 2, "C1": 0, "C2": 0, "C3": 0},) + side["B"][1:]}, "0 or 1"),
])
def test_a_wrong_side_state_fails(change, message):
    with pytest.raises(cells.CellError, match=message):
        cells.check(dataclasses.replace(NVL, side_states=change(dict(NVL.side_states))))


@pytest.mark.parametrize("change, message", [
    ({"fixture": ()}, "come together"),
    ({"bias": ()}, "come together"),
    ({"bias": ("SW1", "A")}, "bias pin A must be a port that is no input"),
    ({"bias": ("SW1", "SW3")}, "bias pin SW3 must be a port"),
    ({"fixture": NVL.fixture[:1]}, "no source vsw2 on SW2"),
    ({"start": 0.0}, "needs a start"),
    ({"calibration": {"A": 0, "B": 0, "C1": 1, "C2": 1}}, "calibration levels must give 0 or 1 on every input"),
    ({"calibration": {"A": 0, "B": 0, "C1": 1, "C2": 1, "C3": 2}}, "calibration levels must give 0 or 1"),
])
def test_a_wrong_bias_or_fixture_fails(change, message):
    with pytest.raises(cells.CellError, match=message):
        cells.check(dataclasses.replace(NVL, **change))


def signoff_entry():
    config = tomllib.loads((ROOT / "signoff/hevel.toml").read_text())
    entries = [entry for entry in config["cell"] if entry["name"] == "hevel_nvl"]
    assert len(entries) == 1
    return entries[0]


def test_signoff_leaves_the_bias_pins_to_the_fixture():
    entry = signoff_entry()
    assert entry["ports"].split() == list(NVL.ports)
    assert entry["bias"] == {pin: "open" for pin in NVL.bias}


def test_inputs_hold_the_calibration_pattern_until_the_first_event():
    timeline, steps = runs.logic_schedule(NVL, [conditions.TRANSITIONS[0]], conditions.LOADS[0])
    for pin, wave in timeline.waves.items():
        assert wave.points[0] == (0.0, fpd.CALIBRATION_PATTERN[pin])
        assert len(wave.points) == 1 or wave.points[1][0] >= NVL.start
    assert steps[0][4].start >= NVL.start


# RUN BUDGET
def test_the_nvl_plans_surveys_sweeps_and_leakage_within_the_budget():
    assert runs.job_kinds(NVL) == ("survey", "sweep", "leakage")
    planned = len(conditions.SURVEY_POINTS) + len(conditions.LOADS) + 1
    assert runs.planned_total(runs.job_kinds(NVL)) == planned
    assert runs.check_budget([NVL]) == planned <= conditions.RUN_BUDGET


@pytest.mark.parametrize("margin, fails", [(0, False), (1, True)])
def test_nvl_runs_at_and_one_past_the_budget(monkeypatch, margin, fails):
    monkeypatch.setattr(conditions, "RUN_BUDGET", runs.planned_total(runs.job_kinds(NVL)) - margin)
    if fails:
        with pytest.raises(runs.BudgetError, match="hevel_nvl: .* exceed the budget"):
            runs.check_budget([NVL])
    else:
        assert runs.check_budget([NVL]) == conditions.RUN_BUDGET


def test_sweeps_wait_for_both_surveys():
    jobs = command.plan(["hevel_nvl"], ["tt"], "{cell}.spice", "runs")
    assert [job.kind for job in jobs] == ["survey", "survey", "leakage"]
    results = {}
    first = jobs[0]
    results[("tt", "hevel_nvl", "survey", first.part)] = survey_point(first.part, {})
    assert command.follow_up(first, results, "{cell}.spice", "runs") == []
    second = jobs[1]
    results[("tt", "hevel_nvl", "survey", second.part)] = survey_point(second.part, {})
    sweeps = command.follow_up(second, results, "{cell}.spice", "runs")
    assert [job.part for job in sweeps] == list(range(len(conditions.LOADS)))
    assert all(job.kind == "sweep" and job.states for job in sweeps)


# SLOWEST SIDE STATES
def survey_point(grid_point, delays):
    """Arcs of every side state at 1 ns, except those in delays: (pin, sense, side) to ns."""
    arcs = {}
    for pin in NVL.inputs:
        for side in range(len(NVL.side_states[pin])):
            for sense in ("rise", "fall"):
                arcs[("Y", pin, sense, side)] = {"delay": delays.get((pin, sense, side), 1.0), "slew": 0.05,
                                                 "energy": 1e-14}
    return {"arcs": arcs, "capacitance": {}}


@pytest.mark.parametrize("first, second", [(1.5, 1.2), (1.2, 1.5)])
def test_the_slowest_side_state_is_chosen_in_either_order(first, second):
    surveys = {(0, 0): survey_point((0, 0), {("A", "rise", 2): first, ("A", "rise", 5): second}),
               (3, 3): survey_point((3, 3), {("A", "rise", 2): first, ("A", "rise", 5): second})}
    chosen = dict(runs.slowest_states(NVL, surveys))
    # the falls all take 1 ns, so the first side state stands for them
    assert chosen["A"] == ((0, 2) if first > second else (0, 5))


def test_a_side_state_slowest_at_either_survey_point_is_kept():
    surveys = {(0, 0): survey_point((0, 0), {("B", "fall", 3): 2.0}),
               (3, 3): survey_point((3, 3), {("B", "fall", 6): 2.0})}
    assert dict(runs.slowest_states(NVL, surveys))["B"] == (0, 3, 6)


def test_a_survey_without_an_arc_fails():
    point = survey_point((0, 0), {})
    point["arcs"] = {key: value for key, value in point["arcs"].items() if key[1:3] != ("C1", "fall")}
    with pytest.raises(MeasureError, match="measured no fall of Y from C1"):
        runs.slowest_states(NVL, {(0, 0): point})


# SWEEPS AGAINST THEIR SURVEYS
def swept_table(delay):
    points = {}
    for i, j in itertools.product(range(len(conditions.TRANSITIONS)), range(len(conditions.LOADS))):
        points[(i, j)] = {"arcs": {("Y", "A", "rise", 0): {"delay": delay, "slew": 0.05, "energy": 1e-14}},
                          "capacitance": {}}
    return {j: {key: value for key, value in points.items() if key[1] == j} for j in range(len(conditions.LOADS))}


@pytest.mark.parametrize("swept, surveyed, fails", [
    (1.0099, 1.0, False), (1.0101, 1.0, True), (1.0, 1.0103, True), (0.0509, 0.05, False), (0.0511, 0.05, True)])
def test_a_sweep_must_repeat_its_survey(swept, surveyed, fails):
    surveys = {(0, 0): {"arcs": {("Y", "A", "rise", 0): {"delay": surveyed}}}}
    if fails:
        with pytest.raises(MeasureError, match="in the sweep and .* in its own survey"):
            runs.calibrated_table(NVL, surveys, swept_table(swept))
    else:
        assert len(runs.calibrated_table(NVL, surveys, swept_table(swept))) == 16


def test_a_sweep_that_lost_a_load_fails():
    sweeps = swept_table(1.0)
    del sweeps[2]
    with pytest.raises(MeasureError, match="gave 12 of 16 grid points"):
        runs.calibrated_table(NVL, {}, sweeps)


# STAND-IN RUNS
@pytest.fixture(scope="module")
def standin_survey(tmp_path_factory):
    job = runs.Job("survey", "hevel_nvl", "tt", str(STANDIN), str(tmp_path_factory.mktemp("survey") / "run"), (1, 0))
    return runs.execute(job)[1]


def test_the_stand_in_follows_every_input_at_once(standin_survey):
    assert len(standin_survey["arcs"]) == 2 * sum(len(states) for states in NVL.side_states.values())
    for (output, pin, sense, side), arc in standin_survey["arcs"].items():
        assert abs(arc["delay"]) < 0.002, (pin, sense, side)
        assert arc["slew"] == pytest.approx(conditions.TRANSITIONS[1], rel=0.02)


def test_stand_in_capacitances_come_from_the_pin_sources(standin_survey):
    ideal = {"A": 2, "B": 2, "C1": 1, "C2": 3, "C3": 1}
    for pin, femtofarads in ideal.items():
        for sense in ("rise", "fall"):
            assert standin_survey["capacitance"][(pin, sense)] == [pytest.approx(femtofarads * 1e-15, rel=0.02)] * \
                len(NVL.side_states[pin])
    assert standin_survey["capacitance"][("SW1", "fall")] == [pytest.approx(1e-15, rel=0.02)]
    assert standin_survey["capacitance"][("SW2", "fall")] == [pytest.approx(4e-15, rel=0.02)]


def test_stand_in_leakage_is_held_after_calibration(tmp_path):
    job = runs.Job("leakage", "hevel_nvl", "tt", str(STANDIN), str(tmp_path / "run"))
    _, found = runs.execute(job)
    assert [state for state, _ in found] == list(NVL.leakage_states)
    for _, power in found:
        assert power == pytest.approx(1.2 ** 2 / 1.2e6, rel=0.01)


def test_the_whole_characterisation_of_the_stand_in(tmp_path, monkeypatch):
    # Y follows the stand-in's inputs within picoseconds, so 1 ns of settling
    # serves in place of the real cell's 6 ns and cuts the simulated time
    monkeypatch.setitem(cells.CELLS, "hevel_nvl", dataclasses.replace(NVL, settle=1.0))
    out = tmp_path / "lib"
    assert command.main(["hevel_nvl", "--netlist", str(STANDIN), "--lef", "none", "--corner", "tt", "--jobs", "2",
                         "--out", str(out)]) == 0
    library = reader.read(out / f"{TT.library}.lib")
    cell = library.child("cell", "hevel_nvl")
    assert cell.child("pin", "SW1").number("capacitance") == pytest.approx(0.001, rel=0.02)
    assert cell.child("pin", "SW2").number("capacitance") == pytest.approx(0.004, rel=0.02)
    output = cell.child("pin", "Y")
    assert output.attributes["function"] == NVL.functions["Y"]
    senses = {timing.attributes["related_pin"]: timing.attributes["timing_sense"]
              for timing in output.children("timing")}
    assert senses == {"A": "non_unate", "B": "non_unate", "C1": "negative_unate", "C2": "non_unate",
                      "C3": "positive_unate"}


# VERILOG
def fake_results(cell, delay):
    arcs_ = {(output, pin, sense, 0): {"delay": delay, "slew": 0.02, "energy": 1e-15}
             for output in cell.outputs for pin in cell.inputs for sense in ("rise", "fall")}
    capacitance = {(pin, sense): [2e-15] for pin in cell.inputs for sense in ("rise", "fall")}
    capacitance.update({(pin, "fall"): [1e-15] for pin in cell.bias})
    points = {(i, j): {"arcs": arcs_, "capacitance": capacitance}
              for i in range(len(conditions.TRANSITIONS)) for j in range(len(conditions.LOADS))}
    return {"table": points, "leakage": [(state, 1e-9) for state in cell.leakage_states]}


def test_committed_nvl_verilog_is_generated_from_the_committed_liberty():
    library = reader.read(ROOT / "lib" / f"{TT.library}.lib")
    text = (ROOT / "cells/hevel_nvl.v").read_text()
    assert text == verilog.model(NVL, library)
    assert text.splitlines()[0] == ("// hevel_nvl: written by python -m hevel.characterise.verilog from "
                                    "hevel.fpd's function table and its Liberty; do not edit")


def test_a_liberty_with_another_nvl_function_fails():
    text = libwriter.library(TT, [(NVL, fake_results(NVL, 1.0))], {})
    library = reader.parse(text.replace("(C1&C2&C3&A&B)", "(C1&C2&C3&A)"))
    with pytest.raises(reader.LibertyError, match="in the cell table"):
        verilog.model(NVL, library)


BENCH = """`timescale 1ns / 1ps
module bench;
  reg [4:0] inputs;
  reg sw1, sw2;
  wire y_open, y_driven;
  hevel_nvl open_pins (.A(inputs[1]), .B(inputs[0]), .C1(inputs[4]), .C2(inputs[3]), .C3(inputs[2]), .Y(y_open));
  hevel_nvl driven (.A(inputs[1]), .B(inputs[0]), .C1(inputs[4]), .C2(inputs[3]), .C3(inputs[2]), .SW1(sw1),
                    .SW2(sw2), .Y(y_driven));
  integer code;
  initial begin
    sw1 = 0;
    sw2 = 0;
    for (code = 0; code < 32; code = code + 1) begin
      inputs = code;
      #10 $display("open %b %b", inputs, y_open);
      $display("low %b %b", inputs, y_driven);
    end
    sw1 = 1;
    #10 $display("sw1 %b %b", inputs, y_driven);
    sw1 = 0;
    sw2 = 1;
    #10 $display("sw2 %b %b", inputs, y_driven);
    sw2 = 1'bz;
    sw1 = 1'bx;
    #10 $display("swx %b %b", inputs, y_driven);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def model_levels(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iverilog")
    library = libwriter.library(TT, [(NVL, fake_results(NVL, 1.0))], {})
    (folder / "hevel_nvl.v").write_text(verilog.model(NVL, reader.parse(library)))
    (folder / "bench.v").write_text(BENCH)
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    subprocess.run([iverilog, "-o", "bench.vvp", "bench.v", "hevel_nvl.v"], cwd=folder, check=True)
    result = subprocess.run([shutil.which("vvp"), "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True,
                            check=True)
    levels = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3:
            levels.setdefault(words[0], []).append((words[1], words[2]))
    return levels


def expected_y(bits):
    c1, c2, c3, a, b = (int(bit) for bit in bits)
    return str(nvlfunction.truth()[(c1, c2, c3, a, b)])


@pytest.mark.parametrize("kind", ["open", "low"])
def test_the_model_gives_the_function_with_open_or_low_bias_pins(model_levels, kind):
    assert len(model_levels[kind]) == 32
    for bits, y in model_levels[kind]:
        assert y == expected_y(bits), bits


@pytest.mark.parametrize("kind", ["sw1", "sw2"])
def test_the_model_gives_x_while_a_bias_pin_is_one(model_levels, kind):
    assert model_levels[kind] == [("11111", "x")]


def test_an_unknown_bias_pin_is_not_calibration(model_levels):
    assert model_levels["swx"] == [("11111", expected_y("11111"))]


# DELAY AND LEAKAGE AGAINST A SECOND SIMULATION
SECOND = """* hevel_nvl as NOR: A to Y both ways, then C2 low as well and the supply power with every input low
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerCAP.lib cap_typ
.temp 25
.include {netlist}
vvdd vdd 0 1.2
vsw1 sw1 0 pwl(0 1.2 100n 1.2 100.1n 0)
vsw2 sw2 0 pwl(0 1.2 101n 1.2 101.1n 0)
va a 0 pwl(0 0 {rise}n 0 {rise_end}n 1.2 {fall}n 1.2 {fall_end}n 0)
vc2 c2 0 pwl(0 1.2 {c2}n 1.2 {c2_end}n 0)
xdut a 0 0 c2 0 sw1 sw2 y vdd 0 hevel_nvl
cload y 0 {load}p
.option klu method=gear reltol=1e-4
.control
tran 2p {stop}n 0 20p
meas tran fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 td={rise}n
meas tran rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 td={fall}n
meas tran supply avg i(vvdd) from={quiet}n to={stop}n
meas tran before avg i(vvdd) from={before}n to={rise}n
meas tran between avg i(vvdd) from={between}n to={fall}n
meas tran charge integ i(vvdd) from={before}n to={after}n
echo "figures = $&rise $&fall $&supply $&before $&between $&charge"
quit
.endc
.end
"""
NOR = {"B": 0, "C1": 0, "C2": 1, "C3": 0}
POINT = (2, 0)


def flat_schematic(folder):
    parts = ["hevel_nvl", "hevel_preinv", "hevel_maininv", "hevel_calsw", "hevel_rbuf_1"]
    path = folder / "hevel_nvl.spice"
    path.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() for name in parts))
    return path


def test_nor_delay_and_leakage_match_a_second_simulation(tmp_path):
    netlist = flat_schematic(tmp_path)

    # the characteriser's A arcs under the NOR side state, and its leakage with every input low
    side_states = {pin: (NOR,) if pin == "A" else NVL.side_states[pin][:1] for pin in NVL.inputs}
    narrow = dataclasses.replace(NVL, side_states=side_states)
    job = runs.Job("survey", "hevel_nvl", "tt", str(netlist), str(tmp_path / "ours"))
    with runs.session(job, narrow, TT, "NOR") as simulator:
        point = runs.logic_points(simulator, narrow, TT, [POINT[0]], POINT[1], "nor")[POINT]
    ours = [point["arcs"][("Y", "A", sense, 0)]["delay"] for sense in ("rise", "fall")]
    _, leakage = runs.execute(runs.Job("leakage", "hevel_nvl", "tt", str(netlist), str(tmp_path / "leakage")))
    state, power = leakage[0]
    assert state == {"A": 0, "B": 0, "C1": 0, "C2": 0, "C3": 0}

    # the same from a deck of its own
    models = spice.kit.kit_root() / "libs.tech/ngspice/models"
    ramp = waves.ramp(conditions.TRANSITIONS[POINT[0]])
    load = conditions.LOADS[POINT[1]]
    deck = SECOND.format(
        models=models, netlist=netlist, load=load, rise=120, rise_end=120 + ramp, fall=130, fall_end=130 + ramp,
        c2=140, c2_end=140.2, quiet=149, stop=150, before=118, between=128, after=139)
    output = ngspice.batch(tmp_path / "second", deck, "second simulation")
    figures = [line for line in output.splitlines() if line.startswith("figures")]
    assert figures, output[-800:]
    rise, fall, supply, before, between, charge = (float(word) for word in figures[0].split("=")[1].split())
    second = [rise * 1e9, fall * 1e9]

    # rise and fall differ by far more than the tolerance, so a swap cannot pass
    assert abs(second[0] - second[1]) > 0.1 * max(second)
    assert ours == pytest.approx(second, rel=0.02)
    assert power == pytest.approx(-supply * 1.2, rel=0.02)

    # one rise and one fall of A beyond the static power of each state, less the CV2 of Y's rise
    middles = (120 + ramp / 2, 130 + ramp / 2)
    static = before * (middles[0] - 118) + between * (middles[1] - middles[0]) + before * (139 - middles[1])
    cycle = -1.2 * (charge - static * 1e-9) - load * 1e-12 * 1.2 ** 2
    energies = sum(point["arcs"][("Y", "A", sense, 0)]["energy"] for sense in ("rise", "fall"))
    print(f"delays {ours} against {second} ns, leakage {power * 1e6:.3f} against {-supply * 1.2e6:.3f} uW, "
          f"energy {energies * 1e15:.2f} against {cycle * 1e15:.2f} fJ")
    assert energies == pytest.approx(cycle, rel=0.02)
