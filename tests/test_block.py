import os
import subprocess
from pathlib import Path

import pytest

from hevel import block, lef, libreader

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/block"


# SITE
def test_site_goes_before_end_library():
    tech = block.add_site((CASES / "tech.lef").read_text(), (CASES / "site.lef").read_text())
    assert tech.index("END Metal1") < tech.index("SITE hevel_site") < tech.index("END hevel_site") < tech.index("END LIBRARY")
    assert "SIZE 0.48 BY 5.31 ;" in tech
    assert tech.count("END LIBRARY") == 1


@pytest.mark.parametrize("tech, site, message", [
    ("LAYER Metal1\nEND Metal1\n", None, "no END LIBRARY"),
    (None, "VERSION 5.8 ;\nEND LIBRARY\n", "no SITE"),
    (None, "SITE hevel_site\n  CLASS CORE ;\n", "does not end SITE"),
    ("SITE hevel_site\nEND hevel_site\nEND LIBRARY\n", None, "already has SITE"),
])
def test_bad_site_or_technology_fails(tech, site, message):
    tech = tech if tech is not None else (CASES / "tech.lef").read_text()
    site = site if site is not None else (CASES / "site.lef").read_text()
    with pytest.raises(block.BlockError, match=message):
        block.add_site(tech, site)


def test_platform_needs_the_kit_under_flow_home(tmp_path):
    with pytest.raises(block.BlockError, match="no ihp-sg13g2 platform"):
        block.platform(tmp_path, ROOT / "flow/platform", CASES / "site.lef", tmp_path / "out")
    assert not (tmp_path / "out").exists()


# CELL VIEWS
def test_macros_give_class_and_pins():
    inverter, tap = lef.macros(CASES / "two_cells.lef")
    assert (inverter.name, inverter.lef_class) == ("demo_inv", "CORE")
    assert [(pin.name, pin.direction, pin.use) for pin in inverter.pins] == [
        ("A", "INPUT", "SIGNAL"), ("Y", "OUTPUT", "SIGNAL"), ("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    assert tap.lef_class == "CORE WELLTAP"
    assert inverter.text.startswith("MACRO demo_inv") and inverter.text.endswith("END demo_inv")


@pytest.mark.parametrize("name, message", [
    ("no_direction.lef", "pin Y of demo_inv has no DIRECTION"),
    ("tech.lef", "no MACRO"),
    ("missing.lef", "no LEF file"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(lef.LefError, match=message):
        lef.macros(CASES / name)


def test_committed_views_read_with_every_pin():
    calsw = lef.macros(ROOT / "lef/hevel_calsw.lef")[0]
    assert {pin.name: pin.direction for pin in calsw.pins} == {
        "D0": "INPUT", "D1": "INPUT", "FG": "INOUT", "G": "OUTPUT", "OUT": "INOUT",
        "SW1": "INPUT", "SW2": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}


def test_abstract_holds_cells_without_liberty_only():
    macros = lef.macros(CASES / "two_cells.lef")
    text = block.abstract_liberty(macros, set())
    cell = libreader.parse(text).child("cell", "demo_inv")
    assert {pin.name: pin.attributes["direction"] for pin in cell.children("pin")} == {"A": "input", "Y": "output"}
    assert [pin.name for pin in cell.children("pg_pin")] == ["VDD", "VSS"]
    assert not cell.children("timing")
    assert "demo_tap" not in text

    characterised = block.characterised_cells([CASES / "demo.lib"])
    assert characterised == {"demo_inv"}
    assert not libreader.parse(block.abstract_liberty(macros, characterised)).children("cell")


def test_logic_cell_without_signal_pins_fails():
    with pytest.raises(block.BlockError, match="demo_tap .CORE. has no signal pin"):
        block.abstract_liberty(lef.macros(CASES / "supply_only.lef"), set())


def test_macro_given_twice_fails():
    macros = lef.macros(CASES / "two_cells.lef")
    with pytest.raises(block.BlockError, match="MACRO demo_inv is given twice"):
        block.library_lef(macros + macros[:1])


def test_library_lef_keeps_every_macro():
    text = block.library_lef(lef.macros(CASES / "two_cells.lef"))
    assert text.count("MACRO ") == 2 and text.rstrip().endswith("END LIBRARY")
    assert [macro.name for macro in lef.macros_text(text)] == ["demo_inv", "demo_tap"]


def test_command_reports_bad_input_and_writes_nothing(tmp_path, capsys):
    status = block.main(["prepare", "--flow-home", str(tmp_path), "--site", str(CASES / "site.lef"),
                         "--lib", str(CASES / "demo.lib"), "--out", str(tmp_path / "out"),
                         str(CASES / "no_direction.lef")])
    assert status == 1
    assert "has no DIRECTION" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_endcap_class_needs_no_liberty():
    text = (CASES / "two_cells.lef").read_text().replace("CLASS CORE WELLTAP ;", "CLASS ENDCAP PRE ;")
    assert "demo_tap" not in block.abstract_liberty(lef.macros_text(text), set())


# KEPT INSTANCES
FINAL = """module demo_pair (a, d, out);
 input a;
 input d;
 output out;
 wire fg;
 wire net1;
 demo_weighted u_inv (.A(net1),
    .FG(fg),
    .OUT(out));
 demo_switch u_sw (.D(d),
    .FG(fg),
    .OUT(out));
 demo_buffer input1 (.A(a),
    .X(net1));
endmodule
"""


def test_netlist_instances_are_read():
    assert block.instances((CASES / "pair.v").read_text()) == {"u_inv": "demo_weighted", "u_sw": "demo_switch"}
    assert block.instances(FINAL)["input1"] == "demo_buffer"


@pytest.mark.parametrize("final, message", [
    (FINAL.replace(" demo_switch u_sw (.D(d),", " demo_switch u_other (.D(d),"), "u_sw .demo_switch. is missing"),
    (FINAL.replace(" demo_switch u_sw", " demo_weighted u_sw"), "u_sw is demo_weighted, not demo_switch"),
])
def test_lost_or_changed_instance_fails(tmp_path, final, message):
    (tmp_path / "final.v").write_text(final)
    with pytest.raises(block.BlockError, match=message):
        block.kept_instances(CASES / "pair.v", tmp_path / "final.v")


def test_kept_instances_pass_with_the_flow_buffers(tmp_path):
    (tmp_path / "final.v").write_text(FINAL)
    assert block.kept_instances(CASES / "pair.v", tmp_path / "final.v") == (2, 3)


@pytest.mark.parametrize("text, message", [
    ("demo_switch u_sw (.D(d));", "no module"),
    ("module m (a);\n input a;\nendmodule\n", "no instance"),
    ("module m (a);\n cell u1 (.A(a));\n cell u1 (.A(a));\nendmodule\n", "u1 is given twice"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.instances(text)


def test_missing_final_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="no netlist"):
        block.kept_instances(CASES / "pair.v", tmp_path / "final.v")


# ANTENNA
REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>hevel_block</top-cell>
 <categories/>
 <items>
{items} </items>
</report-database>
"""
MARKER = """  <item>
   <category>'Ant.b_Metal3'</category>
   <cell>hevel_block</cell>
   <values>
    <value>polygon: (61.595,33.14;61.595,33.44;61.725,33.44;61.725,33.14)</value>
   </values>
  </item>
"""


def test_one_antenna_marker_is_found(tmp_path):
    report = tmp_path / "block_antenna.lyrdb"
    report.write_text(REPORT.format(items=MARKER))
    assert block.antenna_markers(report) == [
        ("Ant.b_Metal3", "polygon: (61.595,33.14;61.595,33.44;61.725,33.44;61.725,33.14)")]
    report.write_text(REPORT.format(items=""))
    assert block.antenna_markers(report) == []


@pytest.mark.parametrize("text, message", [
    (None, "no antenna report"),
    ("<report-database><items>", "antenna_report.lyrdb"),
    ("<other/>", "not a report database"),
    (REPORT.format(items="  <item><cell>x</cell></item>\n"), "has no category"),
])
def test_bad_antenna_report_fails(tmp_path, text, message):
    report = tmp_path / "antenna_report.lyrdb"
    if text is not None:
        report.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.antenna_markers(report)


def test_antenna_needs_the_deck_and_the_gds(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(block.BlockError, match="no antenna deck"):
        block.antenna(tmp_path / "block.gds", tmp_path / "run", "hevel_block")


# ABUTTED PAIRS
def pair_lef(shift: float) -> str:
    """A weighted inverter and a switch whose FG pins meet when shift is 0."""
    def macro(name, pins):
        lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", "  SIZE 1.92 BY 5.31 ;", "  SITE hevel_site ;"]
        for pin, direction, layer, rect in pins + [("VDD", "INOUT", "Metal1", "0 4.75 1.92 5.87"),
                                                     ("VSS", "INOUT", "Metal1", "0 -0.56 1.92 0.56")]:
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
            lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                      f"      LAYER {layer} ;", f"        RECT {rect} ;", "    END", f"  END {pin}"]
        return "\n".join(lines + [f"END {name}", ""])

    weighted = macro("demo_weighted", [("A", "INPUT", "Metal1", "0.2 1.4 0.4 3.9"),
                                       ("FG", "INOUT", "Metal2", "1.42 1.4 1.92 1.6"),
                                       ("OUT", "OUTPUT", "Metal2", "1.42 3.15 1.92 3.35")])
    switch = macro("demo_switch", [("FG", "INOUT", "Metal2", f"{shift:.2f} 1.4 {shift + 0.5:.2f} 1.6"),
                                   ("OUT", "INOUT", "Metal2", "0 3.15 0.5 3.35"),
                                   ("D", "INPUT", "Metal1", "1.5 1.4 1.7 3.9")])
    return "VERSION 5.8 ;\n\n" + weighted + "\n" + switch + "\nEND LIBRARY\n"


def place_pair(tmp_path, shift, row):
    kit_tech = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / block.KIT_PLATFORM / block.TECH_LEF
    assert kit_tech.is_file(), f"no technology LEF at {kit_tech}; FLOW_HOME must name the flow folder"
    (tmp_path / "tech.lef").write_text(block.add_site(kit_tech.read_text(), (ROOT / "lef/site.lef").read_text()))
    (tmp_path / "pair.lef").write_text(pair_lef(shift))
    (tmp_path / "run.tcl").write_text(f"""
read_lef {tmp_path / "tech.lef"}
read_lef {tmp_path / "pair.lef"}
read_verilog {CASES / "pair.v"}
link_design demo_pair
initialize_floorplan -die_area "0 0 30 30" -core_area "2.4 5.31 27.6 26.55" -site hevel_site
source {ROOT / "flow/pairs.tcl"}
place_pair u_inv u_sw 4.8 {row}
foreach net [[ord::get_db_block] getNets] {{
  puts "net [$net getName] special [$net isSpecial]"
}}
foreach inst [[ord::get_db_block] getInsts] {{
  puts "inst [$inst getName] [[$inst getBBox] xMin] [$inst getOrient]"
}}
""")
    return subprocess.run(["openroad", "-no_splash", "-no_init", "-exit", str(tmp_path / "run.tcl")],
                          capture_output=True, text=True, cwd=tmp_path, timeout=120)


@pytest.mark.parametrize("row, orient", [(0, "R0"), (1, "MX")])
def test_pair_abuts_and_its_floating_gate_is_left_to_the_abutment(tmp_path, row, orient):
    run = place_pair(tmp_path, 0, row)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "abutment net fg" in run.stdout
    assert "net fg special 1" in run.stdout
    assert "net out special 0" in run.stdout
    assert "net d special 0" in run.stdout
    assert f"inst u_inv 4800 {orient}" in run.stdout
    assert f"inst u_sw 6720 {orient}" in run.stdout


def test_pair_whose_pins_miss_stops_the_flow(tmp_path):
    run = place_pair(tmp_path, 0.3, 0)
    assert run.returncode != 0
    assert "fg: pin FG of u_inv does not meet pin FG of u_sw" in run.stdout + run.stderr


def test_platform_with_a_bad_site_keeps_the_old_copy(tmp_path):
    kit = tmp_path / "flow" / "platforms" / block.KIT_PLATFORM
    (kit / "lef").mkdir(parents=True)
    (kit / block.TECH_LEF).write_text((CASES / "tech.lef").read_text())
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "config.mk").write_text("earlier copy\n")
    (tmp_path / "site.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(block.BlockError, match="no SITE"):
        block.platform(tmp_path / "flow", ROOT / "flow/platform", tmp_path / "site.lef", tmp_path / "out")
    assert (tmp_path / "out" / "config.mk").read_text() == "earlier copy\n"

    block.platform(tmp_path / "flow", ROOT / "flow/platform", CASES / "site.lef", tmp_path / "out")
    assert (tmp_path / "out" / "config.mk").read_text() == (ROOT / "flow/platform/config.mk").read_text()
    assert "SITE hevel_site" in (tmp_path / "out" / block.TECH_LEF).read_text()


# DRIFT DERATE
def values_csv(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,layout\n" for row, where, value in rows))
    return path


def test_derates_are_read_at_both_corners(tmp_path):
    path = values_csv(tmp_path, [("nvl_delay_fresh", "tt", "900"), ("nvl_drift_derate", "tt", "1.25"),
                                 ("nvl_drift_derate", "ss", "1.5")])
    assert block.measured_derates(path) == {"tt": 1.25, "ss": 1.5}


@pytest.mark.parametrize("rows, message", [
    ([("nvl_drift_derate", "tt", "1.25")], "no nvl_drift_derate at ss"),
    ([("nvl_drift_derate", "tt", "1.25"), ("nvl_drift_derate", "ss", "n/a")], "not a number"),
    ([("nvl_drift_derate", "tt", "1.25"), ("nvl_drift_derate", "ss", "0")], "is 0.0"),
])
def test_missing_or_garbled_derate_fails(tmp_path, rows, message):
    with pytest.raises(block.BlockError, match=message):
        block.measured_derates(values_csv(tmp_path, rows))


def test_values_without_their_columns_or_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\nnvl_drift_derate;1.2\n")
    with pytest.raises(block.BlockError, match="columns"):
        block.measured_derates(path)
    with pytest.raises(block.BlockError, match="no sign-off values"):
        block.measured_derates(tmp_path / "absent.csv")


def test_written_derates_read_back(tmp_path):
    path = tmp_path / "nvl_derate.tcl"
    path.write_text(block.derate_tcl({"tt": 1.23456, "ss": 1.5}, "a test"))
    assert path.read_text().startswith("# Generated by hevel.block")
    assert block.committed_derates(path) == {"tt": 1.2346, "ss": 1.5}


@pytest.mark.parametrize("text, message", [
    ("set nvl_derate {tt 1.2}\n", "no derate at ss"),
    ("set nvl_derate {tt 1.2 ss}\n", "pairs"),
    ("set nvl_derate {tt 1.2 ss fast}\n", "not a number"),
    ("set derate 1.2\n", "does not set nvl_derate"),
])
def test_garbled_derate_file_fails(tmp_path, text, message):
    path = tmp_path / "nvl_derate.tcl"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message):
        block.committed_derates(path)


@pytest.mark.parametrize("factor, stale", [(1.0099, []), (1.0101, ["ss"]), (0.9901, []), (0.9899, ["ss"])])
def test_derate_just_past_the_tolerance_is_stale(factor, stale):
    measured = {"tt": 1.2, "ss": 1.6}
    committed = {"tt": 1.2, "ss": 1.6 * factor}
    assert block.stale_derates(committed, measured) == stale


def test_stale_derate_fails_the_check(tmp_path):
    values = values_csv(tmp_path, [("nvl_drift_derate", "tt", "1.2"), ("nvl_drift_derate", "ss", "1.6")])
    tcl = tmp_path / "nvl_derate.tcl"
    tcl.write_text(block.derate_tcl({"tt": 1.3, "ss": 1.6}, "a test"))
    assert block.main(["derate", "--values", str(values), "--tcl", str(tcl)]) == 1
    assert block.main(["derate", "--values", str(values), "--tcl", str(tcl), "--write"]) == 0
    assert block.main(["derate", "--values", str(values), "--tcl", str(tcl)]) == 0
