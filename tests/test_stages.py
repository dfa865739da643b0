import io
import math
import re
from pathlib import Path

import pytest

from hevel import nvlbench, stages
from hevel.characterise.waves import Trace

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DRAWN = CASES / "stages/nor_both_fall.pwl"
FLAT = CASES / "stages/flat_nvl.spice"
VDD = 1.2
VECTORS = {net: f"v(xdut.{net})" for net in stages.NETS}
SCHEMATICS = ("hevel_preinv", "hevel_maininv", "hevel_calsw", "hevel_rbuf_1", "hevel_nvl")


# DRAWN TRACES
def level(corners, time):
    if time <= corners[0][0]:
        return corners[0][1]
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return corners[-1][1]


def drawn(changes=None, path=DRAWN) -> Trace:
    """The case's vectors from their corners, with some replaced or left out (None)."""
    corners = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("*"):
            name, *numbers = line.split()
            values = [float(number) for number in numbers]
            corners[name] = list(zip(values[::2], values[1::2]))
    corners.update(changes or {})
    corners = {name: points for name, points in corners.items() if points is not None}
    times = sorted({0.0, 120.0} | {time for points in corners.values() for time, _ in points})
    return Trace(times, {name: [level(points, time) for time in times] for name, points in corners.items()})


def nor_pattern():
    # NOR from 110 ns with A B = 11, both fall at 114 ns
    pattern = nvlbench.Pattern(0.1)
    for a, b in ((1, 1), (0, 0)):
        pattern.add({"C1": 0, "C2": 1, "C3": 0, "A": a, "B": b}, 4.0)
    return pattern


def split_of(trace):
    pattern = nor_pattern()
    found, _ = nvlbench.arcs(trace, pattern, VDD, "drawn")
    assert len(found) == 1
    return stages.split(trace, pattern, found[0], VECTORS, nvlbench.read_calibration(trace), VDD)


# STAGE SPLIT
def test_stages_of_a_drawn_arc():
    result = split_of(drawn())
    assert (result.arc.pin, result.arc.direction) == ("AB", 1)
    assert result.arc.delay == pytest.approx(1.0)
    expected = {"input": 60, "fg_p": 90, "out_p": 120, "g3": 180, "fg_m": 200, "out": 150, "y": 200}
    assert list(result.stages) == list(expected)
    for stage, delay in expected.items():
        assert result.stages[stage] * 1e3 == pytest.approx(delay, abs=1e-6), stage
    assert result.plate_main * 1e3 == pytest.approx(70, abs=1e-6)
    assert result.output_inverter * 1e3 == pytest.approx(100, abs=1e-6)
    assert stages.check_sum(result) == pytest.approx(0, abs=1e-9)
    figures = stages.figures(result, stages.check_sum(result))
    assert figures["out_p_ps"] == pytest.approx(120) and figures["y_m_ps"] == pytest.approx(100)
    out = io.StringIO()
    stages.report(result, nvlbench.read_calibration(drawn()), out)
    assert "AB to 01000 NOR, Y rises" in out.getvalue()


def test_fg_m_crossing_before_g3_stays_negative():
    # the plates alone take FG_M up through 0.62 V at 114.10 ns, 400 ps before G3
    result = split_of(drawn({"v(xdut.fg_m)": [(100, 0.62), (101, 0.57), (114.05, 0.57), (114.35, 0.87)]}))
    assert result.stages["fg_m"] * 1e3 == pytest.approx(-400, abs=1e-6)
    assert result.stages["out"] * 1e3 == pytest.approx(750, abs=1e-6)
    assert stages.check_sum(result) == pytest.approx(0, abs=1e-9)


def test_the_last_crossing_of_a_glitch_counts():
    # OUT_P pokes through VDD/2 at 114.22 and 114.26 ns, then rises through it at 114.35 ns
    glitch = [(100, 0.6), (101, 0), (114.20, 0), (114.24, 0.8), (114.28, 0), (114.30, 0), (114.40, 1.2)]
    result = split_of(drawn({"v(xdut.out_p)": glitch}))
    assert result.stages["out_p"] * 1e3 == pytest.approx(150, abs=1e-6)
    assert result.stages["g3"] * 1e3 == pytest.approx(150, abs=1e-6)


@pytest.mark.parametrize("vector, corners, message", [
    ("v(xdut.out_p)", [(100, 0.6), (101, 0)], "OUT_P does not cross 0.6000 V"),
    ("v(xdut.fg_p)", [(100, 0.58), (101, 0.68), (114.1, 0.68), (114.3, 0.60)], "FG_P does not cross 0.5800 V"),
    ("v(xdut.y_m)", [(100, 0.6), (101, 1.2)], "Y_M does not cross"),
    ("v(xdut.xpre_p_b)", [(0, 1.2)], "plate of B at XPRE does not cross"),
])
def test_a_node_that_does_not_cross_fails(vector, corners, message):
    with pytest.raises(stages.PathError, match=message):
        split_of(drawn({vector: corners}))


def test_a_crossing_the_wrong_way_last_fails():
    # OUT_M has fallen at the sample time, 117.5 ns, and rises again through VDD/2 at 117.8 ns
    corners = [(100, 0.62), (101, 1.2), (114.75, 1.2), (114.95, 0), (117.7, 0), (117.9, 1.2)]
    with pytest.raises(stages.PathError, match="should fall"):
        split_of(drawn({"v(xdut.out_m)": corners}))


@pytest.mark.parametrize("swap", [False, True])
def test_the_later_plate_in_either_order(swap):
    early, late = [(114.05, 1.2), (114.15, 0)], [(114.06, 1.2), (114.16, 0)]
    if swap:
        early, late = late, early
    result = split_of(drawn({"v(xdut.xpre_p_a)": early, "v(xdut.xpre_p_b)": late,
                             "v(xdut.xmain_p_a)": late, "v(xdut.xmain_p_b)": early}))
    assert result.stages["input"] * 1e3 == pytest.approx(60, abs=1e-6)
    assert result.stages["fg_p"] * 1e3 == pytest.approx(90, abs=1e-6)
    assert result.plate_main * 1e3 == pytest.approx(60, abs=1e-6)


# SUM CHECK
@pytest.mark.parametrize("late, holds", [(0.49e-3, True), (0.51e-3, False)])
def test_sum_check_just_past_its_tolerance(late, holds):
    # inputs that cross VDD/2 later than the pattern's mid-ramp shorten the stages' sum by as much
    ramp = [(114 + late, 1.2), (114.1 + late, 0)]
    result = split_of(drawn({"v(a)": ramp, "v(b)": ramp}))
    assert result.total == pytest.approx(1.0 - late, abs=1e-9)
    if holds:
        assert stages.check_sum(result) == pytest.approx(-late, abs=1e-9)
    else:
        with pytest.raises(nvlbench.BenchError, match="apart, more than 0.50 ps"):
            stages.check_sum(result)


# NET NAMES
def test_names_in_the_flat_and_the_hierarchical_netlist(tmp_path):
    assert stages.probes(FLAT, "hevel_nvl") == VECTORS
    schematic = tmp_path / "cells.spice"
    schematic.write_text("".join((ROOT / f"cells/{cell}.spice").read_text() for cell in SCHEMATICS))
    found = stages.probes(schematic, "hevel_nvl")
    assert found["xpre_p_a"] == "v(xdut.xpre.p_a)"
    assert found["xmain_p_b"] == "v(xdut.xmain.p_b)"
    assert found["out_m"] == "v(xdut.out_m)" and found["y_m"] == "v(xdut.y_m)"


@pytest.mark.parametrize("net", stages.NETS)
def test_a_missing_net_fails(tmp_path, net):
    lines = [line for line in FLAT.read_text().splitlines() if net not in line.split()]
    netlist = tmp_path / "flat.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(nvlbench.BenchError, match=f"has no net {net},"):
        stages.probes(netlist, "hevel_nvl")


def test_a_plate_renamed_in_the_schematic_fails(tmp_path):
    texts = [(ROOT / f"cells/{cell}.spice").read_text() for cell in SCHEMATICS]
    texts[0] = re.sub(r"\bP_A\b", "P_AA", texts[0])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(texts))
    with pytest.raises(nvlbench.BenchError, match="has no net xpre_p_a,"):
        stages.probes(netlist, "hevel_nvl")


def test_a_vector_missing_from_the_trace_fails():
    with pytest.raises(nvlbench.BenchError, match="no vector v\\(xdut.g3\\)"):
        split_of(drawn({"v(xdut.g3)": None}))


def test_the_bench_names_the_missing_net(tmp_path, capsys):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(FLAT.read_text().replace("C9 y_m VSS 1f\n", ""))
    header = CASES / "ideal_header.spice"
    assert stages.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
                        "--vdd", "1.2"]) == 1
    assert "has no net y_m" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


# GARBLED TRACES
def test_a_garbled_trace_fails():
    with pytest.raises(nvlbench.BenchError, match="not a number"):
        stages.read_trace(CASES / "stages/garbled.txt", ["v(a)", "v(b)", "v(y)"])


def test_a_trace_without_a_number_fails():
    trace = drawn()
    trace.columns["v(xdut.fg_m)"][trace.time.index(114.5)] = math.nan
    with pytest.raises(nvlbench.BenchError, match="holds no number"):
        split_of(trace)


def test_a_deck_needs_one_wrdata_line():
    text = "* deck\n.control\nwrdata data.txt v(y)\n.endc\n"
    assert "wrdata data.txt v(y) v(xdut.y_m)\n" in stages.with_vectors(text, ["v(xdut.y_m)"])
    with pytest.raises(nvlbench.BenchError, match="0 wrdata lines"):
        stages.with_vectors(text.replace("wrdata", "write"), ["v(xdut.y_m)"])


def test_a_step_that_the_pattern_lacks_fails():
    arc = nvlbench.Arc("A", (0, 1, 0, 0, 0), 1, 1.0)
    with pytest.raises(nvlbench.BenchError, match="0 steps of A"):
        stages.step_of(nor_pattern(), arc)


# BENCH ON THE STAND-INS
def test_bench_on_ideal_cells_takes_the_drift_benchs_arc(tmp_path):
    cells = (CASES / "ideal_cells.spice").read_text() + (CASES / "ideal_rbuf.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells + (ROOT / "cells/hevel_nvl.spice").read_text())
    header = CASES / "ideal_header.spice"
    out = io.StringIO()
    figures = stages.run(nvlbench.Setup(header, netlist, tmp_path / "stages", VDD, "ideal"), out)
    fresh = nvlbench.run_fresh(nvlbench.Setup(header, netlist, tmp_path / "drift", VDD, "ideal"), io.StringIO())
    assert figures["delay_ps"] == pytest.approx(fresh.figures["delay_fresh_ps"], abs=1e-9)
    assert f"{fresh.worst.pin} to {nvlbench.bits(fresh.worst.combination)}" in out.getvalue()
    total = sum(figures[f"{stage}_ps"] for stage in stages.STAGES)
    assert total == pytest.approx(figures["delay_ps"], abs=stages.SUM_TOLERANCE * 1e3)
