from pathlib import Path

import pytest

from hevel import block, lef, liberty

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
    cell = liberty.parse(text).child("cell", "demo_inv")
    assert {pin.name: pin.attributes["direction"] for pin in cell.children("pin")} == {"A": "input", "Y": "output"}
    assert [pin.name for pin in cell.children("pg_pin")] == ["VDD", "VSS"]
    assert not cell.children("timing")
    assert "demo_tap" not in text

    characterised = block.characterised_cells([CASES / "demo.lib"])
    assert characterised == {"demo_inv"}
    assert not liberty.parse(block.abstract_liberty(macros, characterised)).children("cell")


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
    status = block.main(["--flow-home", str(tmp_path), "--site", str(CASES / "site.lef"),
                         "--lib", str(CASES / "demo.lib"), "--out", str(tmp_path / "out"),
                         str(CASES / "no_direction.lef")])
    assert status == 1
    assert "has no DIRECTION" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
