from pathlib import Path

import pytest

from hevel import datasheet, libreader

ROOT = Path(__file__).resolve().parent.parent
TINY = ROOT / "tests/cases/tiny.lib"


@pytest.fixture(scope="module")
def library():
    return libreader.read(TINY)


@pytest.fixture(scope="module")
def cell(library):
    return library.child("cell", "tiny_reg2")


def figures(cell):
    return {label: value for label, value, _ in datasheet.cell_figures(cell, libreader.read(TINY))}


# READER
def test_reader_finds_groups_and_attributes(cell):
    assert cell.number("area") == pytest.approx(20.5)
    assert len(cell.children("ff")) == 2
    timing = cell.child("pin", "Q0").children("timing")[0]
    indexes, rows = timing.children("cell_rise")[0].table()
    assert indexes == [[0.1, 0.3], [0.001, 0.011]]
    assert rows == [[0.1, 0.2], [0.14, 0.24]]


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (a) { area : 1; }", "ends inside"),
    ("cell (a) { area : 1; }", "starts with a library"),
    ("library (x) { cell (a) { area : 1; } } }", "cannot read|unexpected"),
    ('library (x) { cell (a) { pin (A) { timing () { cell_rise (t) { values ("1, x"); } } } } }', "bad number"),
])
def test_garbled_liberty_fails(text, message):
    with pytest.raises(libreader.LibertyError, match=message):
        group = libreader.parse(text)
        group.child("cell", "a").child("pin", "A").children("timing")[0].children("cell_rise")[0].values()


def test_missing_liberty_and_attribute_fail(tmp_path, cell):
    with pytest.raises(libreader.LibertyError, match="no Liberty file"):
        libreader.read(tmp_path / "nokit.lib")
    with pytest.raises(libreader.LibertyError, match="no attribute"):
        cell.number("cell_footprint")


# FIGURES
def test_delay_is_interpolated_at_the_datasheet_point(cell):
    # 0.1 ns and 5 fF: 0.100 + (0.200 - 0.100) * 0.4 on the first row
    assert figures(cell)["CK to Q0 delay, Q0 rise"] == pytest.approx(140.0)


def test_table_without_indexes_takes_its_template(cell, library):
    table = cell.child("pin", "Q0").children("timing")[0].children("cell_fall")[0]
    assert table.table(library)[0] == [[0.05, 0.15], [0.002, 0.012]]
    # 0.1 ns and 5 fF on the template's axes: halfway down, 0.3 across
    assert figures(cell)["CK to Q0 delay, Q0 fall"] == pytest.approx(430.0)


def test_table_whose_template_is_missing_fails(cell):
    table = cell.child("pin", "Q0").children("timing")[0].children("cell_fall")[0]
    with pytest.raises(libreader.LibertyError, match="no indexes and no library"):
        table.table()
    with pytest.raises(libreader.LibertyError, match="no template 'delay_template'"):
        table.table(libreader.parse("library (nokit) { }"))


def test_point_outside_a_table_is_clamped(cell, monkeypatch):
    monkeypatch.setattr(datasheet, "SLEW_NS", 0.02)
    monkeypatch.setattr(datasheet, "LOAD_PF", 0.05)
    assert figures(cell)["CK to Q0 delay, Q0 rise"] == pytest.approx(200.0)


def test_constraint_uses_the_transition_on_both_axes(cell, monkeypatch):
    monkeypatch.setattr(datasheet, "SLEW_NS", 0.2)
    # halfway on both axes of 50, 70, 90, 110 ps
    assert figures(cell)["D0 setup rising to CK, D0 rise"] == pytest.approx(80.0)


def test_clock_energy_is_split_over_the_bits(cell):
    # rise 10 fJ and fall 6 fJ a cycle over two bits; the group with a when is left out
    assert figures(cell)["CK energy a cycle, each bit"] == pytest.approx(8.0)


def test_units_are_femto_and_nano(cell):
    values = figures(cell)
    assert values["CK capacitance"] == pytest.approx(2.0)
    assert values["leakage, mean of the Liberty's 2 states"] == pytest.approx(1.5)


def test_leakage_is_the_mean_of_the_states_with_their_count():
    text = ('library (x) { cell (a) { area : 1; cell_leakage_power : 9000; '
            'leakage_power () { value : 1000; } leakage_power () { value : 4000; } '
            'leakage_power () { value : 7000; } } }')
    cell = libreader.parse(text).child("cell", "a")
    rows = {label: value for label, value, _ in datasheet.cell_figures(cell, None)}
    assert rows == {"area": 1.0, "leakage, mean of the Liberty's 3 states": pytest.approx(4.0)}


def test_leakage_without_states_is_the_cell_figure():
    cell = libreader.parse("library (x) { cell (a) { area : 1; cell_leakage_power : 2500; } }").child("cell", "a")
    assert dict((label, value) for label, value, _ in datasheet.cell_figures(cell, None))["leakage"] == 2.5


def test_leakage_state_without_a_value_fails():
    text = 'library (x) { cell (a) { area : 1; leakage_power () { when : "A"; } } }'
    with pytest.raises(libreader.LibertyError, match="no attribute"):
        datasheet.cell_figures(libreader.parse(text).child("cell", "a"), None)


@pytest.mark.parametrize("old, new", [
    ('time_unit : "1ns";', 'time_unit : "1ps";'),
    ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'),
    ('voltage_unit : "1V";', 'voltage_unit : "1mV";'),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);"),
    ('time_unit : "1ns";', ""),
    ("capacitive_load_unit (1, pf);", ""),
])
def test_liberty_in_other_units_fails(old, new):
    text = TINY.read_text()
    assert old in text
    liberty = libreader.parse(text.replace(old, new))
    with pytest.raises(datasheet.DatasheetError, match="datasheets read only"):
        datasheet.datasheet("hevel_cfg3", ROOT / "lef/hevel_cfg3.lef", {"tt": liberty})


def test_liberty_in_the_read_units_is_accepted():
    text = datasheet.datasheet("hevel_cfg3", ROOT / "lef/hevel_cfg3.lef", {"tt": libreader.read(TINY)})
    assert "This cell has no Liberty view." in text


# LEF
def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "hevel_nokit.lef"
    path.write_text("MACRO hevel_nokit\n  PIN A\n    DIRECTION INPUT ;\n  END A\nEND hevel_nokit\n")
    with pytest.raises(datasheet.DatasheetError, match="has no SIZE"):
        datasheet.lef_view(path, "hevel_nokit")
    with pytest.raises(datasheet.DatasheetError, match="no LEF view"):
        datasheet.lef_view(tmp_path / "missing.lef", "hevel_nokit")
    with pytest.raises(datasheet.DatasheetError, match="no MACRO hevel_cfg3"):
        datasheet.lef_view(path, "hevel_cfg3")


def test_datasheet_of_a_cell_without_liberty(tmp_path):
    text = datasheet.datasheet("hevel_cfg3", ROOT / "lef/hevel_cfg3.lef", {})
    assert text.splitlines()[0] == datasheet.HEADER
    assert "| CCLK | input | signal |" in text
    assert "no Liberty view" in text


def test_lef_size_that_is_not_a_number_fails(tmp_path):
    path = tmp_path / "hevel_nokit.lef"
    path.write_text("MACRO hevel_nokit\n  SIZE 1,2 BY 5.31 ;\nEND hevel_nokit\n")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.lef_view(path, "hevel_nokit")
