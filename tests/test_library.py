import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from hevel import cells, library
from hevel.characterise import cells as described
from hevel.characterise import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/hevel.toml"


def lef_pins(name):
    text = (ROOT / f"lef/{name}.lef").read_text()
    return set(re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M))


# THE TABLE AGAINST THE VIEWS
@pytest.mark.parametrize("name", library.names())
def test_schematic_ports_follow_the_table(name):
    ports = spice.subckt_ports(ROOT / f"cells/{name}.spice", name)
    assert [port.upper() for port in ports] == list(library.cell(name).ports)


@pytest.mark.parametrize("name", library.names())
def test_committed_lef_pins_are_the_table_ports(name):
    assert lef_pins(name) == set(library.cell(name).ports)


def test_signoff_configuration_lists_the_table():
    config = tomllib.loads(CONFIG.read_text())
    assert config["library"]["cells"] == library.names()
    entries = {entry["name"]: entry for entry in config["cell"]}
    for name in library.names():
        cell = library.cell(name)
        if cell.liberty or cell.bench:
            assert entries[name]["ports"].split() == list(cell.ports), name
            assert entries[name].get("bench") == cell.bench, name
            assert ("verilog" in entries[name]) == cell.liberty, name
        else:
            assert name not in entries, name


def test_characteriser_describes_the_liberty_cells():
    described.check_table()
    for name in library.names(kind="liberty"):
        assert described.cell(name).ports == library.cell(name).ports


def test_characteriser_missing_a_liberty_cell_fails():
    table = library.TABLE + (library.entry("hevel_new_1", "buffers", "rbuf_1", "A X VDD VSS", "liberty"),)
    with pytest.raises(described.CellError, match="gives hevel_new_1 Liberty, but the characteriser"):
        described.check_table(table=table)


def test_characteriser_describing_a_cell_without_liberty_fails():
    table = tuple(cell for cell in library.TABLE if cell.name != "hevel_rbuf_1")
    with pytest.raises(described.CellError, match="describes hevel_rbuf_1, which the cell table"):
        described.check_table(table=table)


# THE TABLE ITSELF
def test_lists_by_kind():
    assert library.names(kind="liberty") == ["hevel_cfg3", "hevel_rbuf_1", "hevel_nvl"]
    assert library.names(kind="bench") == ["hevel_preinv", "hevel_maininv", "hevel_calsw"]
    assert library.names(kind="fill") == ["hevel_fill_1", "hevel_fill_2", "hevel_fill_4"]
    assert library.cell("hevel_calsw").bench == "calsw"
    assert library.cell("hevel_tap").judged_by is None


def test_cell_named_twice_fails():
    table = library.TABLE + (library.entry("hevel_tap", "ends", "tap", "VDD VSS"),)
    with pytest.raises(library.LibraryError, match="hevel_tap is named twice"):
        library.check(table)


@pytest.mark.parametrize("cell, message", [
    (library.entry("hevel_x", "", "tap", "VDD VSS"), "no family or generator"),
    (library.entry("hevel_x", "ends", "tap", ""), "empty or repeat"),
    (library.entry("hevel_x", "ends", "tap", "VDD VDD"), "empty or repeat"),
    (library.entry("hevel_x", "ends", "tap", "VDD VSS", "timing"), "not liberty or bench:NAME"),
])
def test_garbled_entry_fails(cell, message):
    with pytest.raises(library.LibraryError, match=message):
        library.check(library.TABLE + (cell,))


def test_cell_missing_from_the_table_fails():
    with pytest.raises(library.LibraryError, match="hevel_nokit_1 is not in the cell table"):
        library.cell("hevel_nokit_1")
    with pytest.raises(described.CellError, match="no description of hevel_tap"):
        described.cell("hevel_tap")


def test_unknown_list_fails_on_the_command_line():
    result = subprocess.run([sys.executable, "-m", "hevel.library", "drivers"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no list 'drivers'" in result.stderr


# GENERATORS
def test_generator_is_found_from_the_table():
    assert cells.generator("hevel_fill_2")().width == pytest.approx(0.96)


@pytest.mark.parametrize("cell, message", [
    (library.entry("hevel_x", "drivers", "tap", "VDD VSS"), "no family module hevel.cells.drivers"),
    (library.entry("hevel_x", "ends", "taps", "VDD VSS"), "hevel.cells.ends has no generator taps"),
    (library.entry("hevel_x", "ends", "tap", "VDD VSS"), "its generator drew hevel_tap"),
])
def test_bad_generator_fails(monkeypatch, cell, message):
    monkeypatch.setattr(library, "TABLE", library.TABLE + (cell,))
    with pytest.raises(library.LibraryError, match=message):
        cells.draw("hevel_x")


def test_cells_asked_for_are_checked():
    assert library.known("hevel_tap") == "hevel_tap"
    with pytest.raises(argparse.ArgumentTypeError, match="hevel_nokit_2 is not in the cell table"):
        library.known("hevel_nokit_2")
