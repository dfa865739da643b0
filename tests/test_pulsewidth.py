import io
from pathlib import Path

import pytest

from hevel import pulsewidth
from hevel.nvlbench import BenchError, Setup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
HEADER = CASES / "ideal_header.spice"
STANDIN = CASES / "pulsewidth/standin_cfg3.spice"
LIBERTY = CASES / "pulsewidth/cfg3.lib"
VDD = 1.2

# STAND-IN
# A slow latch charges through 10 kOhm into 10 fF, so it loads after
# 0.75 RC = 75 ps at mid-swing; every other path takes 7.5 ps.
SLOW = 10e3
LEAST = 0.75 * SLOW * 10e-15 * 1e9  # ns
MARGIN = 0.010  # ns
FAST_WIDTH = 0.05  # ns, well past the fast paths
PATHS = {("high", 1): "slave_rise", ("high", 0): "slave_fall", ("low", 1): "master_rise", ("low", 0): "master_fall"}


def standin(folder, slow=None):
    text = STANDIN.read_text()
    if slow:
        text = text.replace(f"{slow}=1k", f"{slow}={SLOW:g}")
    path = folder / "standin.spice"
    path.write_text(text)
    return path


def liberty(folder, high, low):
    path = folder / "cfg3.lib"
    path.write_text(LIBERTY.read_text().replace("HIGH", f"{high:g}").replace("LOW", f"{low:g}"))
    return path


def setup(folder, netlist):
    return Setup(HEADER, netlist, folder / "run", VDD, "tt", "hevel_cfg3")


def outcomes(folder, slow, high, low):
    out = io.StringIO()
    found = pulsewidth.run(setup(folder, standin(folder, slow)), "hevel_cfg3", liberty(folder, high, low), out)
    return {(outcome.case.level, outcome.case.value): outcome.missed for outcome in found}, out.getvalue()


# LOADING
def test_fast_latches_load_every_value_through_both_pulses(tmp_path):
    found, printed = outcomes(tmp_path, None, FAST_WIDTH, FAST_WIDTH)
    assert found == {key: () for key in PATHS}
    assert "missed_loads = 0" in printed


@pytest.mark.parametrize("level, value", sorted(PATHS))
@pytest.mark.parametrize("offset, misses", [(MARGIN, 0), (-MARGIN, 3)])
def test_a_slow_latch_misses_only_below_its_hand_calculated_width(tmp_path, level, value, offset, misses):
    widths = {"high": FAST_WIDTH, "low": FAST_WIDTH, level: LEAST + offset}
    found, printed = outcomes(tmp_path, PATHS[(level, value)], widths["high"], widths["low"])
    expected = {key: () for key in PATHS}
    if misses:
        expected[(level, value)] = ("Q0", "Q1", "Q2")
    assert found == expected
    assert f"missed_loads = {misses}" in printed


# BAD INPUT
def test_placeholder_widths_fail_clearly(tmp_path):
    with pytest.raises(BenchError, match="bad number in a table"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", LIBERTY, io.StringIO())


def test_missing_liberty_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="no Liberty file"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", tmp_path / "none.lib", io.StringIO())


def test_liberty_without_the_cell_fails_clearly(tmp_path):
    path = tmp_path / "other.lib"
    path.write_text(liberty(tmp_path, 0.1, 0.1).read_text().replace("cell (hevel_cfg3)", "cell (nokit_dff)"))
    with pytest.raises(BenchError, match="no cell hevel_cfg3"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", path, io.StringIO())


def test_liberty_without_a_low_pulse_fails_clearly(tmp_path):
    text = liberty(tmp_path, 0.1, 0.1).read_text()
    start = text.index("        fall_constraint")
    path = tmp_path / "high_only.lib"
    path.write_text(text[:start] + text[text.index("}", start) + 2:])
    with pytest.raises(BenchError, match="no single fall_constraint"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", path, io.StringIO())


def test_a_table_longer_than_its_index_fails_clearly(tmp_path):
    path = liberty(tmp_path, 0.1, 0.1)
    path.write_text(path.read_text().replace('values ("0.1");', 'values ("0.1, 0.2");', 1))
    with pytest.raises(BenchError, match="not one row over one clock transition index"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", path, io.StringIO())


def test_a_width_of_zero_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="not positive"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", liberty(tmp_path, 0.1, 0), io.StringIO())


def test_an_unknown_time_unit_fails_clearly(tmp_path):
    path = liberty(tmp_path, 0.1, 0.1)
    path.write_text(path.read_text().replace('time_unit : "1ns";', 'time_unit : "1fs";'))
    with pytest.raises(BenchError, match="time_unit '1fs' is not one of"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_cfg3", path, io.StringIO())


def test_the_time_unit_scales_every_width(tmp_path):
    path = tmp_path / "ps.lib"
    path.write_text(liberty(tmp_path, 50, 50).read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')
                    .replace('index_1 ("0.0186");', 'index_1 ("18.6");'))
    assert pulsewidth.pulse_tables(path, pulsewidth.cells.cell("hevel_cfg3")) == {
        "high": [(pytest.approx(0.0186), pytest.approx(0.05))], "low": [(pytest.approx(0.0186), pytest.approx(0.05))]}


def test_an_unknown_cell_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="no description of nokit_dff"):
        pulsewidth.run(setup(tmp_path, STANDIN), "nokit_dff", liberty(tmp_path, 0.1, 0.1), io.StringIO())


def test_a_cell_without_a_clock_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="has no clock"):
        pulsewidth.run(setup(tmp_path, STANDIN), "hevel_rbuf_1", liberty(tmp_path, 0.1, 0.1), io.StringIO())


def test_a_netlist_without_the_cell_fails_clearly(tmp_path):
    with pytest.raises(BenchError, match="no .subckt hevel_cfg3"):
        pulsewidth.run(setup(tmp_path, CASES / "characterise/nosubckt.spice"), "hevel_cfg3",
                       liberty(tmp_path, 0.1, 0.1), io.StringIO())


def test_a_netlist_short_of_a_port_fails_clearly(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(STANDIN.read_text().replace("CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS", "CCLK D0 D1 D2 Q0 Q1 VDD VSS", 1))
    with pytest.raises(BenchError, match="expected CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS"):
        pulsewidth.run(setup(tmp_path, path), "hevel_cfg3", liberty(tmp_path, 0.1, 0.1), io.StringIO())


def test_an_unknown_corner_has_no_liberty():
    with pytest.raises(BenchError, match="no Liberty for corner 'nokit'"):
        pulsewidth.liberty_path("nokit")


def test_the_command_exits_non_zero_on_a_bad_liberty(tmp_path, capsys):
    code = pulsewidth.main(["hevel_cfg3", "--liberty", str(LIBERTY), "--header", str(HEADER),
                            "--netlist", str(STANDIN), "--dir", str(tmp_path), "--vdd", "1.2", "--corner", "tt"])
    assert code == 1
    assert "bad number in a table" in capsys.readouterr().err
