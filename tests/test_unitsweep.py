import csv
import io
from dataclasses import replace
from pathlib import Path

import pytest

from hevel import nvlbench, sweep, unitsweep
from hevel.cells import neuron

from test_nvlbench import UNIT, StandIn, fresh_run, setup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


# NAMES AND LABELS
def test_the_chosen_study_is_three_units_at_the_library_size():
    names = unitsweep.study_names("chosen")
    points = [unitsweep.point_of(name) for name in names]
    assert [point.unit_ff for point in points] == [5, 10, 20]
    assert all(replace(point, unit_ff=neuron.LIBRARY_POINT.unit_ff) == neuron.LIBRARY_POINT for point in points)
    assert [unitsweep.label(point) for point in points] == ["5ff", "10ff", "20ff"]
    assert neuron.LIBRARY_POINT in points
    assert set(names) <= set(sweep.configured())


def test_the_speed_study_is_three_sizes_at_five_and_ten_ff_and_in_the_sweep():
    names = unitsweep.study_names("speed")
    points = [unitsweep.point_of(name) for name in names]
    assert [(point.unit_ff, point.nmos_width) for point in points] == [
        (5, 0.60), (5, 1.20), (5, 2.40), (10, 0.60), (10, 1.20), (10, 2.40)]
    assert neuron.LIBRARY_POINT in points
    assert set(names) <= set(sweep.configured())


def test_the_drive_study_is_the_library_and_the_drive_two_variants():
    names = unitsweep.study_names("drive")
    assert unitsweep.point_of(names[0]) == neuron.LIBRARY_POINT
    assert [unitsweep.point_of(name).drive for name in names] == [1, 2, 2]
    assert set(names[1:]) <= set(sweep.configured())


def test_labels_carry_the_tags_that_differ_from_the_library():
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u5_l13n30")) == "5ff_l13n30"
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u10_l30n30_s2n45")) == "10ff_l30n30_s2n45"
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u10_l30n30_s2n45_x2")) == "10ff_l30n30_s2n45_x2"
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u10_l13n120_x2")) == "10ff_x2"
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u20_l13n120")) == "20ff"
    assert unitsweep.label(unitsweep.point_of("hevel_nvl_u20_l13n60")) == "20ff_l13n60"


def test_figure_names_put_the_label_before_the_unit():
    assert unitsweep.figure_name("margin_mv", "5ff") == "margin_5ff_mv"
    assert unitsweep.figure_name("margin_pre_mv", "20ff") == "margin_pre_20ff_mv"
    assert unitsweep.figure_name("static_power_uw", "10ff") == "static_power_10ff_uw"


def test_an_unknown_study_or_a_switch_variant_fails():
    with pytest.raises(unitsweep.BenchError, match="no study"):
        unitsweep.study_names("everything")
    with pytest.raises(unitsweep.BenchError, match="no variant of hevel_nvl"):
        unitsweep.point_of("hevel_calsw_s2n45")
    with pytest.raises(unitsweep.BenchError):
        unitsweep.point_of("hevel_nvl_u7_l30n30")


def test_a_variant_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(unitsweep, "EXTRACTED", tmp_path)
    (tmp_path / "hevel_nvl.spice").write_text("* the library's netlist\n")
    with pytest.raises(unitsweep.BenchError, match="no extracted netlist of hevel_nvl_u5"):
        unitsweep.variants("chosen", tmp_path / "hevel_nvl.spice")


# AREA
def test_area_from_the_lef_size_against_a_hand_product(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  CLASS CORE ;\n  SIZE 61.44 BY 5.31 ;\nEND cell\n")
    assert unitsweep.area(lef) == pytest.approx(326.2464)


def test_a_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(unitsweep.BenchError, match="no LEF"):
        unitsweep.area(tmp_path / "none.lef")
    lef = tmp_path / "cell.lef"
    lef.write_text("MACRO cell\n  SIZE 61.44 5.31 ;\nEND cell\n")
    with pytest.raises(unitsweep.BenchError, match="0 SIZE lines"):
        unitsweep.area(lef)
    lef.write_text("  SIZE 1 BY 2 ;\n  SIZE 3 BY 4 ;\n")
    with pytest.raises(unitsweep.BenchError, match="2 SIZE lines"):
        unitsweep.area(lef)


# MEASURE
def stand_in(tmp_path, **params):
    lef = tmp_path / "cell.lef"
    lef.write_text("  SIZE 10 BY 5.31 ;\n")
    bench = setup(tmp_path, **params)
    return bench, unitsweep.Variant("hevel_nvl_u5_l13n60", neuron.LIBRARY_POINT, bench.netlist, lef, "hevel_nvl")


def test_a_variant_under_the_margin_gets_no_drifted_delay(tmp_path):
    # 10 fF units with cpar for 29.9 mV at the eighteen combinations at VDD/14;
    # the FPD pattern and the walk both read it
    cpar = 70 * (UNIT * 1e3 / 29.9 - 1)
    bench, variant = stand_in(tmp_path, cpar=f"{cpar:.6f}f")
    out = io.StringIO()
    figures = unitsweep.measure(bench, variant, out)
    assert figures["margin_mv"] == pytest.approx(29.9, abs=0.05)
    assert "delay_margin_ns" not in figures
    assert "miss hevel_nvl_u5_l13n60" in out.getvalue()
    assert figures["area_um2"] == pytest.approx(53.1)


def fake_fresh(margin_mv):
    figures = {"margin_fresh_mv": margin_mv, "margin_fresh_pre_mv": 80.0, "delay_fresh_ps": 2000.0,
               "static_power_uw": 8.0}
    return nvlbench.Fresh(None, None, [], None, 40, figures)


@pytest.mark.parametrize("mixed", [(2.60, 2.55), (2.55, 2.60)])
def test_the_drifted_delay_is_the_slowest_pair_just_past_the_margin(tmp_path, monkeypatch, mixed):
    bench, variant = stand_in(tmp_path)
    bench.folder.mkdir(parents=True)
    monkeypatch.setattr(unitsweep, "settled", lambda setup: {"margin_mv": 30.1})
    monkeypatch.setattr(nvlbench, "run_fresh", lambda setup, out, slot: fresh_run(0.0301))
    StandIn(monkeypatch, {"up": 2.40, "down": 2.45, "up_down": mixed[0], "down_up": mixed[1]}, step=0.0301)
    figures = unitsweep.measure(bench, variant, io.StringIO())
    assert figures["delay_margin_ns"] == pytest.approx(2.6)
    assert figures["delay_ns"] == pytest.approx(2.0)


def test_a_variant_too_slow_for_the_slots_is_a_miss_and_a_failed_run_is_an_error(tmp_path, monkeypatch):
    bench, variant = stand_in(tmp_path)
    bench.folder.mkdir(parents=True)
    monkeypatch.setattr(unitsweep, "settled", lambda setup: {"margin_mv": 45.0})
    monkeypatch.setattr(nvlbench, "run_fresh", lambda setup, out, slot: fake_fresh(45.0))

    def too_slow(setup, fresh, out):
        raise nvlbench.WrongOutput("drift down: Y is wrong at the end of 4 slots")

    monkeypatch.setattr(nvlbench, "run_drifted", too_slow)
    out = io.StringIO()
    figures = unitsweep.measure(bench, variant, out)
    assert "delay_margin_ns" not in figures
    assert "miss hevel_nvl_u5_l13n60: drift down" in out.getvalue()

    def broken(setup, fresh, out):
        raise nvlbench.BenchError("drift up: ngspice failed")

    monkeypatch.setattr(nvlbench, "run_drifted", broken)
    with pytest.raises(nvlbench.BenchError, match="ngspice failed"):
        unitsweep.measure(bench, variant, io.StringIO())


# TABLE
def test_a_missing_or_garbled_run_table_fails(tmp_path):
    with pytest.raises(unitsweep.BenchError, match="no table"):
        unitsweep.collect([tmp_path])
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec/unit_sweep" / corner
        folder.mkdir(parents=True)
        (folder / f"unit_sweep_{corner}.csv").write_text("# generated\nvariant,margin\nx,1\n")
    with pytest.raises(unitsweep.BenchError, match="columns other than"):
        unitsweep.collect([tmp_path])


def test_a_run_table_reads_back(tmp_path):
    rows = [{"corner": "tt", "variant": "hevel_nvl_u5_l30n30", "unit_ff": 5, "size": "l30n30", "switch": "s1n30",
             "margin_mv": 61.234, "area_um2": 293.1}]
    for corner in ("tt", "ss"):
        folder = tmp_path / "spec/unit_sweep" / corner
        folder.mkdir(parents=True)
        unitsweep.write_table(folder / f"unit_sweep_{corner}.csv", [dict(rows[0], corner=corner)])
    found = unitsweep.collect([tmp_path])
    assert [row["corner"] for row in found] == ["ss", "tt"]
    assert found[1]["margin_mv"] == "61.23"
    assert found[1]["delay_margin_ns"] == ""


def test_a_former_table_keeps_the_rows_the_runs_leave(tmp_path, capsys):
    rows = [{"corner": corner, "variant": "hevel_nvl_u5_l13n120", "unit_ff": 5, "size": "l13n120", "switch": "s1n30",
             "delay_ns": 0.985, "area_um2": 293.1} for corner in ("tt", "ss")]
    for row in rows:
        folder = tmp_path / "run/spec/unit_sweep" / row["corner"]
        folder.mkdir(parents=True)
        unitsweep.write_table(folder / f"unit_sweep_{row['corner']}.csv", [row])
    former = tmp_path / "former.csv"
    old = [dict(rows[0], delay_ns=2.0), dict(rows[0], variant="hevel_nvl_u20_l30n30", size="l30n30", note="slow")]
    unitsweep.write_table(former, old)
    out = tmp_path / "table.csv"
    assert unitsweep.main(["table", "--out", str(out), "--keep", str(former), "--kept-note", "old floorplan",
                           str(tmp_path / "run")]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].endswith("with the rows of the former table that the runs left")
    found = {(row["corner"], row["variant"]): row for row in csv.DictReader(lines[1:])}
    assert found[("tt", "hevel_nvl_u5_l13n120")]["delay_ns"] == "0.985"
    assert found[("tt", "hevel_nvl_u20_l30n30")]["note"] == "slow; old floorplan"
    assert len(found) == 3


def test_a_former_table_that_is_missing_garbled_or_unnamed_fails(tmp_path):
    with pytest.raises(unitsweep.BenchError, match="no former table"):
        unitsweep.kept_rows(tmp_path / "none.csv", [], "old")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# generated\nvariant,margin\nx,1\n")
    with pytest.raises(unitsweep.BenchError, match="columns other than"):
        unitsweep.kept_rows(garbled, [], "old")
    former = tmp_path / "former.csv"
    unitsweep.write_table(former, [{"corner": "tt", "variant": "hevel_nvl_u5_l30n30"}])
    with pytest.raises(unitsweep.BenchError, match="need a note"):
        unitsweep.kept_rows(former, [], " ")
