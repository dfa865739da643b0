from dataclasses import replace
from pathlib import Path

import pytest

from hevel import fgcap, kit, ngspice

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests/cases/fgcap_mismatch.spice"
LEVELS = {"fg_p": 0.6, "fg_m": 0.6, "out": 0.6, "vdd": 1.2}
MISMATCH = """* tt with mismatch, sample {seed}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.option seed={seed}
.temp 25
"""


# NETLIST READING
def schematic(folder: Path) -> Path:
    path = folder / "schematic.spice"
    path.write_text("".join((ROOT / f"cells/{cell}.spice").read_text() for cell in
                            ("hevel_preinv", "hevel_maininv", "hevel_calsw", "hevel_rbuf_1", "hevel_nvl")))
    return path


def test_floating_gate_elements_of_the_schematic(tmp_path):
    subckts = fgcap.read_subckts(schematic(tmp_path))
    assert fgcap.hierarchical(subckts, "hevel_nvl")
    elements = fgcap.on_gate(fgcap.flatten(subckts, "hevel_nvl"), "fg_m")
    plates = sorted(next(net for net in element.nets if net != "fg_m")
                    for element in elements if element.rest[0] == "cap_cmim")
    assert plates == ["g3", "g3", "g3", "xmain_p_a", "xmain_p_b", "xmain_p_c2", "xmain_p_c3"]
    devices = sorted(element.name for element in elements if element.rest[0] != "cap_cmim")
    assert devices == ["xmain_xnn", "xmain_xnp", "xmsw_xs1"]


@pytest.mark.parametrize("text, message", [
    (".subckt hevel_nvl A B\nC1 A B 1f\n", "not closed"),
    (".ends\n", "without .subckt"),
    ("+ A B\n", "continuation"),
    (".subckt hevel_nvl A B\nXI A inner\n.ends\n.subckt inner P Q\n.ends\n", "1 nodes for the 2 ports"),
    (".subckt other A\n.ends\n", "no .subckt hevel_nvl"),
    (".subckt hevel_nvl A B\nC1 A\n.ends\n", "too few fields"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(fgcap.NetlistError, match=message):
        fgcap.flatten(fgcap.read_subckts(path), "hevel_nvl")


def test_capacitance_parts_must_add_up():
    probes = [(1, "fg_m", "c1", "fg_m", "vk1_0"), (2, "fg_m", "c1", "g3", "vk2_0")]
    assert fgcap.couplings(probes, {1: -10e-15, 2: 10e-15})["fg_m"] == {"g3": 10e-15}
    with pytest.raises(fgcap.NetlistError, match="parts"):
        fgcap.couplings(probes, {1: -10e-15, 2: 9e-15})


@pytest.mark.parametrize("text, message", [("cap1 = 1e-15\n", "1 of 2"), ("cap1 = 1e-15\ncap2 = x\n", "no number")])
def test_missing_or_garbled_capacitance_fails(text, message):
    with pytest.raises(fgcap.NetlistError, match=message):
        fgcap.read_values(text, 2)


@pytest.mark.parametrize("parts, passes", [(9.81e-15, True), (9.79e-15, False)])
def test_parts_just_inside_and_just_past_the_tolerance(parts, passes):
    probes = [(1, "fg_m", "c1", "fg_m", "vk1_0"), (2, "fg_m", "c1", "g3", "vk1_0")]
    if passes:
        assert fgcap.couplings(probes, {1: -10e-15, 2: parts})["fg_m"] == {"g3": parts}
    else:
        with pytest.raises(fgcap.NetlistError, match="10.000 fF in all, but its parts add to 9.790 fF"):
            fgcap.couplings(probes, {1: -10e-15, 2: parts})


# SMALL-SIGNAL DECK
def small_deck(header: Path) -> tuple:
    elements = fgcap.flatten(fgcap.read_subckts(SMALL), "hevel_nvl")
    by_gate = {gate: fgcap.on_gate(elements, gate) for gate in fgcap.FLOATING}
    return fgcap.ac_deck(header, SMALL, by_gate, LEVELS)


def test_each_element_is_placed_once_and_each_net_position_is_one_run(tmp_path):
    text, probes = small_deck(tmp_path / "header.spice")
    placed = [line.split()[0] for line in text.splitlines() if line.startswith("xk")]
    assert placed == [f"xk{number}" for number in range(1, 7)]
    assert text.count("\nac lin") == 3
    assert len(probes) == 17
    gate_to_gate = {source for _, _, element, _, source in probes if element == "xcg"}
    assert gate_to_gate == {"vk2_0", "vk2_1"}


def test_two_elements_of_one_name_fail(tmp_path):
    elements = fgcap.flatten(fgcap.read_subckts(SMALL), "hevel_nvl")
    first = next(element for element in elements if element.name == "xca")
    other = replace(first, nets=["b", "fg_m"])
    with pytest.raises(fgcap.NetlistError, match="two different elements are named xca"):
        fgcap.ac_deck(tmp_path / "header.spice", SMALL, {"fg_p": [first], "fg_m": [other]}, LEVELS)


def test_total_and_parts_come_from_one_mismatch_draw(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(MISMATCH.format(models=kit.kit_root() / "libs.tech/ngspice/models", seed=612200001))
    text, probes = small_deck(header)
    log = ngspice.batch(tmp_path / "run", text, "capacitances")
    values = fgcap.read_values(log, len(probes))
    caps = fgcap.couplings(probes, values)

    totals, parts = {}, {}
    for count, gate, element, excited, _ in probes:
        if excited == gate:
            totals[(gate, element)] = -values[count]
        else:
            parts[(gate, element)] = parts.get((gate, element), 0.0) + values[count]
    assert len(totals) == 7 and parts.keys() == totals.keys()
    for key, total in totals.items():
        assert parts[key] == pytest.approx(total, rel=1e-4), key
    assert caps["fg_p"]["fg_m"] == caps["fg_m"]["fg_p"]
