import math
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from hevel import devices, kit, layout, row, sweep
from hevel.cells import neuron

ROOT = Path(__file__).resolve().parent.parent
GRID = [f"hevel_nvl_u{unit}_{size}" for unit in (5, 10, 20) for size in ("l13n30", "l13n60", "l20n30", "l30n30")]
WIDE = [f"hevel_nvl_u{unit}_{size}" for unit in (5, 10) for size in ("l13n120", "l13n240")]

# cap_cmim at tt: cap_carea of cornerCAP.lib's cap_typ and CJSW of cmim_core
AREA_FF = 1.5
EDGE_FF = 0.04


def hand_sum(width, length):
    return AREA_FF * width * length + 2 * EDGE_FF * (width + length)


def region(drawing, name):
    index = drawing.layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(drawing.cell.shapes(index)).merged()


def boxes(drawing, name):
    return [(box.left * layout.DBU, box.bottom * layout.DBU, box.right * layout.DBU, box.top * layout.DBU)
            for box in (polygon.bbox() for polygon in region(drawing, name).each())]


# MIM UNIT
def test_kit_model_gives_the_area_and_edge_terms():
    assert kit.mim_model() == pytest.approx((AREA_FF, EDGE_FF))


@pytest.mark.parametrize("unit_ff", [5, 10, 20])
def test_unit_meets_its_capacitance_inside_the_rules(unit_ff):
    width, length = devices.mim_unit(unit_ff)
    assert hand_sum(width, length) == pytest.approx(unit_ff, rel=0.005)
    assert hand_sum(width, length) >= unit_ff
    assert min(width, length) >= kit.rule("Mim_a")
    assert width * length >= kit.rule("Mim_f")
    assert length <= row.HEIGHT - 2 * kit.rule("Mim_c") - 2 * devices.PLATE_MARGIN + 1e-9
    for value in (width, length):
        assert round(value, 2) == pytest.approx(value)


def test_unit_shapes_at_the_grid():
    assert devices.mim_unit(10) == (1.65, 3.87)
    assert devices.mim_unit(20) == pytest.approx((3.35, 3.87))
    width, length = devices.mim_unit(5)
    assert width == kit.rule("Mim_a")
    assert length == pytest.approx(2.75)


def test_width_is_solved_down_to_the_least_and_then_the_length():
    # 1.14 um at the longest length gives 7.02 fF
    assert devices.mim_unit(7.1) == pytest.approx((1.16, 3.87))
    assert devices.mim_unit(6.9) == pytest.approx((1.14, 3.81))


@pytest.mark.parametrize("unit_ff", [2.13, 0, -10, math.nan, math.inf, "10", True, None, 9000])
def test_capacitance_that_cannot_be_drawn_fails(unit_ff):
    with pytest.raises(ValueError, match="MIM unit of"):
        devices.mim_unit(unit_ff)


def test_smallest_legal_unit_is_just_past_the_limit():
    # 1.14 x 1.15 um is the least rectangle of MIM.a and MIM.f
    assert devices.mim_unit(2.14) == pytest.approx((1.14, 1.15))
    with pytest.raises(ValueError, match="under the smallest legal rectangle, 1.14 x 1.15 um"):
        devices.mim_unit(2.13)


# KIT MODEL READER
def model_text(name):
    return (kit.model_folder() / name).read_text()


@pytest.mark.parametrize("old, new, message", [
    (".LIB cap_typ\n", ".LIB cap_typical\n", "no section cap_typ"),
    (".param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n\n.include capacitors_mod.lib\n.ENDL cap_typ",
     ".param cap_cpara  = 1.0\n\n.include capacitors_mod.lib\n.ENDL cap_typ", "0 times"),
    (".param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n\n.include capacitors_mod.lib\n.ENDL cap_typ",
     ".param cap_carea = 1.5E-15\n.param cap_carea = 1.5E-15\n.ENDL cap_typ", "2 times"),
    (".param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n\n.include capacitors_mod.lib\n.ENDL cap_typ",
     ".param cap_carea = 1.5f\n.ENDL cap_typ", "not a plain number"),
    (".param cap_carea = 1.5E-15\n.param cap_cpara  = 1.0\n\n.include capacitors_mod.lib\n.ENDL cap_typ",
     ".param cap_carea = -1.5E-15\n.ENDL cap_typ", "not a positive number"),
])
def test_garbled_area_term_fails(old, new, message):
    text = model_text("cornerCAP.lib")
    assert kit.mim_area_capacitance(text) == pytest.approx(AREA_FF)
    assert old in text
    with pytest.raises(kit.KitError, match=message):
        kit.mim_area_capacitance(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    (" CJSW=40E-18", "", "no CJSW"),
    ("CJSW=40E-18", "CJSW=nan", "not a positive number"),
    (".model cmim_core", ".model cmim_other", "0 times"),
])
def test_garbled_edge_term_fails(old, new, message):
    text = model_text("capacitors_mod.lib")
    assert kit.mim_edge_capacitance(text) == pytest.approx(EDGE_FF)
    with pytest.raises(kit.KitError, match=message):
        kit.mim_edge_capacitance(text.replace(old, new, 1))


def test_missing_model_file_fails(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="kit model file not found: .*cornerCAP.lib"):
        kit.read_model_file("cornerCAP.lib")


# MIM ARRAY
@pytest.mark.parametrize("unit_ff", [5, 20])
def test_plates_keep_full_height_and_vias_follow_the_mim(unit_ff):
    width, length = devices.mim_unit(unit_ff)
    drawing = layout.Drawing("hevel_array", devices.array_width(3, (width, length)))
    array = devices.mim_array(drawing, ["P_A", "P_B", "P_B"], row.HEIGHT / 2, (width, length))
    margin = devices.PLATE_MARGIN
    for x1, y1, x2, y2 in boxes(drawing, "Metal5"):
        if (x1 + x2) / 2 < array.island_x - 1:
            assert (y1, y2) == pytest.approx((margin, row.HEIGHT - margin))
    plates = sorted(array.plates["P_A"] + array.plates["P_B"])
    for (_, right), (left, _) in zip(plates, plates[1:]):
        assert left - right == pytest.approx(2 * margin)

    mims = boxes(drawing, "MIM")
    assert len(mims) == 3
    vias = region(drawing, "Vmim")
    for x1, y1, x2, y2 in mims:
        assert (x2 - x1, y2 - y1) == pytest.approx((width, length))
        assert (y1 + y2) / 2 == pytest.approx(row.HEIGHT / 2)
        inside = vias & db.Region(db.Box(layout.um(x1), layout.um(y1), layout.um(x2), layout.um(y2)))
        assert not inside.is_empty()
        held = db.Region(db.Box(layout.um(x1), layout.um(y1), layout.um(x2), layout.um(y2))).sized(
            -layout.um(kit.rule("Mim_d")))
        assert (inside - held).is_empty()


# DESIGN POINT
def test_library_point():
    point = neuron.LIBRARY_POINT
    assert (point.unit_ff, point.length, point.nmos_width, point.pmos_width) == (10, 0.13, 1.20, 1.60)
    assert (point.switch_count, point.switch_width, point.switch_length) == (1, 0.30, 0.13)
    assert neuron.INVERTER_SIZES["l13n120"] == (0.13, 1.20, 1.60)


@pytest.mark.parametrize("field, value", [
    ("unit_ff", 0), ("length", -0.13), ("nmos_width", math.nan), ("pmos_width", math.inf),
    ("switch_count", 0), ("switch_count", 1.5), ("switch_count", True), ("switch_width", "0.3"),
    ("drive", 0), ("drive", 3), ("drive", 2.0), ("drive", True),
])
def test_garbled_design_point_fails(field, value):
    with pytest.raises(ValueError, match=f"design point: {field}"):
        replace(neuron.LIBRARY_POINT, **{field: value})


# VARIANT NAMES
def test_sweep_configuration_holds_the_grid():
    config = tomllib.loads((ROOT / "signoff/sweep.toml").read_text())
    assert sweep.configured() == [*GRID, "hevel_nvl_u10_l30n30_s2n45", "hevel_calsw_s2n45", *WIDE,
                                  *(f"{name}_x2" for name in WIDE), "hevel_calsw_x2",
                                  "hevel_nvl_u20_l13n120"]
    assert config["library"]["tap"] == "hevel_tap"


@pytest.mark.parametrize("name", sweep.configured())
def test_every_configured_cell_parses(name):
    generator, point = neuron.variant(name)
    if generator is neuron.core:
        assert neuron.variant_name(point) == name
    else:
        assert neuron.switch_name(point) == name


def test_names_give_their_points():
    generator, point = neuron.variant("hevel_nvl_u5_l13n30")
    assert generator is neuron.core
    assert (point.unit_ff, point.length, point.nmos_width, point.pmos_width) == (5, 0.13, 0.30, 0.43)
    assert (point.switch_count, point.switch_width) == (1, 0.30)
    _, point = neuron.variant("hevel_nvl_u10_l13n120")
    assert point == neuron.LIBRARY_POINT
    _, point = neuron.variant("hevel_nvl_u10_l30n30_s2n45")
    assert (point.switch_count, point.switch_width, point.switch_length) == (2, 0.45, 0.13)
    generator, point = neuron.variant("hevel_calsw_s2n45")
    assert generator is neuron.calsw
    assert point == replace(neuron.LIBRARY_POINT, switch_count=2, switch_width=0.45)


@pytest.mark.parametrize("name, unit_ff, nmos_width, pmos_width", [
    ("hevel_nvl_u5_l13n120", 5, 1.20, 1.60), ("hevel_nvl_u10_l13n120", 10, 1.20, 1.60),
    ("hevel_nvl_u5_l13n240", 5, 2.40, 3.285), ("hevel_nvl_u10_l13n240", 10, 2.40, 3.285),
])
def test_wide_sizes_give_their_points(name, unit_ff, nmos_width, pmos_width):
    generator, point = neuron.variant(name)
    assert generator is neuron.core
    assert (point.unit_ff, point.length, point.nmos_width, point.pmos_width) == (unit_ff, 0.13, nmos_width, pmos_width)
    assert point.switch_count == 1
    assert neuron.variant_name(point) == name
    own = "hevel_maininv" if point == neuron.LIBRARY_POINT else f"hevel_maininv_{name.removeprefix('hevel_nvl_')}"
    assert neuron.inverter_name("hevel_maininv", point) == own


@pytest.mark.parametrize("name, message", [
    ("hevel_nvl_u10", "no variant name"),
    ("hevel_nvl", "no variant name"),
    ("hevel_nvl_u10_l30n30_s2n45_x", "unknown tags 's2n45_x'"),
    ("hevel_nvlu10_l30n30", "no variant name"),
    ("hevel_nokit_u10_l30n30", "no variant name"),
    ("hevel_nvl_u7_l30n30", "unknown unit u7"),
    ("hevel_nvl_u010_l30n30", "unknown unit u010"),
    ("hevel_nvl_u10_l30n31", "unknown size 'l30n31'"),
    ("hevel_nvl_u5_l13n480", "unknown size 'l13n480'"),
    ("hevel_nvl_u5_l13n120_x3", "unknown SW1 stack 'x3'"),
    ("hevel_nvl_u5_l13n120_x2_x2", "unknown SW1 stack 'x2'"),
    ("hevel_nvl_u5_l13n120_x2_s2n45", "unknown tags 'x2_s2n45'"),
    ("hevel_nvl_u5_l13n120_s2n45_x2_x2", "unknown tags 's2n45_x2'"),
    ("hevel_calsw_x3", "unknown SW1 stack 'x3'"),
    ("hevel_calsw_x2_s2n45", "unknown tags 'x2_s2n45'"),
    ("hevel_nvl_u10_l30n30_s3n45", "unknown SW1 stack 's3n45'"),
    ("hevel_calsw_s2n30", "unknown SW1 stack 's2n30'"),
    ("hevel_calsw_", "no variant name"),
])
def test_garbled_or_unknown_name_fails_listing_the_known(name, message):
    with pytest.raises(neuron.VariantError, match=message) as raised:
        neuron.variant(name)
    assert "units 5, 10, 20 fF, sizes l13n30, l13n60, l13n120, l13n240, l20n30, l30n30, SW1 stacks s2n45" \
        in str(raised.value)


def test_stage_names_follow_what_differs():
    _, point = neuron.variant("hevel_nvl_u5_l13n30_s2n45")
    assert neuron.inverter_name("hevel_preinv", point) == "hevel_preinv_u5_l13n30"
    _, point = neuron.variant("hevel_nvl_u10_l13n120_s2n45")
    assert neuron.inverter_name("hevel_preinv", point) == "hevel_preinv"
    assert neuron.switch_name(point) == "hevel_calsw_s2n45"
    _, point = neuron.variant("hevel_nvl_u10_l20n30")
    assert neuron.inverter_name("hevel_maininv", point) == "hevel_maininv_u10_l20n30"
    assert neuron.switch_name(point) == "hevel_calsw"
    assert neuron.inverter_name("hevel_preinv", neuron.LIBRARY_POINT) == "hevel_preinv"
    other = replace(neuron.LIBRARY_POINT, length=0.25, nmos_width=0.30, pmos_width=1.2)
    assert neuron.variant_name(other) == "hevel_nvl_u10_l25n30p120"


# VARIANT LAYOUTS
@pytest.mark.parametrize("name, stack, stages", [
    ("hevel_nvl_u5_l13n120_x2", None,
     ("hevel_preinv_u5_l13n120_x2", "hevel_maininv_u5_l13n120_x2", "hevel_calsw_x2")),
    ("hevel_nvl_u10_l30n30_s2n45_x2", (2, 0.45),
     ("hevel_preinv_u10_l30n30_x2", "hevel_maininv_u10_l30n30_x2", "hevel_calsw_s2n45_x2")),
    ("hevel_nvl_u10_l13n120_x2", None, ("hevel_preinv_x2", "hevel_maininv_x2", "hevel_calsw_x2")),
])
def test_x2_names_give_drive_two_with_and_without_a_stack(name, stack, stages):
    generator, point = neuron.variant(name)
    assert generator is neuron.core
    assert point.drive == 2
    assert (point.switch_count, point.switch_width) == (stack or (1, 0.30))
    assert neuron.variant_name(point) == name
    assert (neuron.inverter_name("hevel_preinv", point), neuron.inverter_name("hevel_maininv", point),
            neuron.switch_name(point)) == stages
    assert neuron.buffer_name(point) == "hevel_rbuf_2"
    assert neuron.buffer_name(replace(point, drive=1)) == "hevel_rbuf_1"


@pytest.mark.parametrize("name, point", [
    ("hevel_calsw_x2", replace(neuron.LIBRARY_POINT, drive=2)),
    ("hevel_calsw_s2n45_x2", replace(neuron.LIBRARY_POINT, switch_count=2, switch_width=0.45, drive=2)),
])
def test_x2_switch_names(name, point):
    assert neuron.variant(name) == (neuron.calsw, point)
    assert neuron.switch_name(point) == name


def test_library_point_keeps_drive_one_and_its_names():
    point = neuron.LIBRARY_POINT
    assert point.drive == 1
    assert neuron.variant_name(point) == "hevel_nvl_u10_l13n120"
    assert (neuron.switch_name(point), neuron.buffer_name(point)) == ("hevel_calsw", "hevel_rbuf_1")


def test_library_point_variant_is_the_library_core():
    library, variant = neuron.core(), neuron.draw_variant("hevel_nvl_u10_l13n120")
    assert variant.cell.name == "hevel_nvl_u10_l13n120"
    assert variant.width == library.width
    assert variant.pins == library.pins
    for index in library.layout.layer_indexes():
        info = library.layout.get_info(index)
        other = variant.layout.find_layer(info.layer, info.datatype)
        ours = db.Region(library.cell.shapes(index))
        assert other is not None and (ours ^ db.Region(variant.cell.shapes(other))).is_empty(), info


def gates(drawing):
    """(length, width) of every transistor channel, from GatPoly over Activ."""
    channels = region(drawing, "GatPoly") & region(drawing, "Activ")
    return sorted((round(box.width() * layout.DBU, 3), round(box.height() * layout.DBU, 3))
                  for box in (polygon.bbox() for polygon in channels.each()))


@pytest.mark.parametrize("name, fingers", [
    ("hevel_nvl_u5_l13n60", 1), ("hevel_nvl_u20_l20n30", 1), ("hevel_nvl_u5_l13n120", 2), ("hevel_nvl_u10_l13n240", 3),
])
def test_weighted_inverters_draw_the_point(name, fingers):
    _, point = neuron.variant(name)
    assert neuron.neuron_fingers(point) == fingers
    nmos, pmos = (round(width / fingers, 4) for width in (point.nmos_width, point.pmos_width))
    for generator in (neuron.preinv, neuron.maininv):
        drawing = generator(point, "hevel_stage")
        found = gates(drawing)
        assert found.count((point.length, nmos)) == fingers
        assert found.count((point.length, pmos)) == fingers
        assert len(boxes(drawing, "MIM")) == (6 if generator is neuron.preinv else 7)
        for x1, y1, x2, y2 in boxes(drawing, "MIM"):
            assert (x2 - x1, y2 - y1) == pytest.approx(devices.mim_unit(point.unit_ff))


# NEURON INVERTER FINGERS
def test_finger_limits_from_the_pad_and_the_pmos_band():
    # pad poly from 2.505 um, Gat.d 0.07 um above the NMOS, which starts at 1.28 um
    assert neuron.finger_limits() == pytest.approx((1.155, 1.45))


@pytest.mark.parametrize("nmos_width, pmos_width, fingers", [
    (1.155, 1.45, 1), (1.16, 1.45, 2), (0.30, 1.46, 2), (1.20, 1.60, 2), (2.31, 2.90, 2), (2.325, 2.85, 3),
    (2.40, 3.285, 3), (2.40, 1.50, 3), (0.30, 4.35, 3), (0.60, 4.50, 4),
])
def test_finger_count_follows_the_wider_need(nmos_width, pmos_width, fingers):
    point = replace(neuron.LIBRARY_POINT, nmos_width=nmos_width, pmos_width=pmos_width)
    assert neuron.neuron_fingers(point) == fingers


@pytest.mark.parametrize("nmos_width, pmos_width", [(1.165, 1.60), (1.20, 1.615), (2.40, 3.28)])
def test_fingers_off_the_grid_fail(nmos_width, pmos_width):
    point = replace(neuron.LIBRARY_POINT, nmos_width=nmos_width, pmos_width=pmos_width)
    with pytest.raises(ValueError, match="fingers is off the 0.005 um grid"):
        neuron.neuron_fingers(point)


def neuron_poly(drawing):
    """Poly shapes that touch a channel of the neuron inverter, the rightmost transistors of a preinv."""
    right = max(polygon.bbox().right for polygon in (region(drawing, "GatPoly") & region(drawing, "Activ")).each())
    poly = region(drawing, "GatPoly")
    return [polygon for polygon in poly.each() if polygon.bbox().right >= right - layout.um(3.0)]


@pytest.mark.parametrize("name", ["hevel_nvl_u5_l13n60", "hevel_nvl_u5_l13n120", "hevel_nvl_u10_l13n240"])
def test_neuron_fingers_join_on_poly_under_the_island(name):
    _, point = neuron.variant(name)
    drawing = neuron.preinv(point, "hevel_stage")
    poly = neuron_poly(drawing)
    assert len(poly) == 1
    channels = db.Region(poly[0]) & region(drawing, "Activ")
    assert channels.count() == 2 * neuron.neuron_fingers(point)
    island = [box for box in boxes(drawing, "TopVia1")]
    assert len(island) == 1
    x = (island[0][0] + island[0][2]) / 2
    pad = db.Region(db.Box(layout.um(x - 0.15), layout.um(row.HEIGHT / 2 - 0.15),
                           layout.um(x + 0.15), layout.um(row.HEIGHT / 2 + 0.15)))
    assert not (pad & db.Region(poly[0])).is_empty()


@pytest.mark.parametrize("name, preinv, maininv", [
    ("hevel_nvl_u5_l13n60", 17.76, 20.16), ("hevel_nvl_u5_l13n120", 17.76, 20.16),
    ("hevel_nvl_u5_l13n240", 17.76, 20.64), ("hevel_nvl_u10_l13n120", 20.64, 23.52),
    ("hevel_nvl_u10_l13n240", 21.12, 24.00),
])
def test_stage_widens_only_where_the_fingers_reach_past_it(name, preinv, maininv):
    _, point = neuron.variant(name)
    for generator, width in ((neuron.preinv, preinv), (neuron.maininv, maininv)):
        drawing = generator(point, "hevel_stage")
        assert drawing.width == pytest.approx(width)
        right = max(box[2] for box in boxes(drawing, "Activ") if box[1] > row.RAIL_WIDTH)
        assert right <= drawing.width - kit.rule("Act_b") / 2 + 1e-9


def test_uneven_or_too_narrow_fingers_fail():
    drawing = layout.Drawing("hevel_fingers", 4.8)
    pitch = devices.finger_pitch(0.13)
    assert pitch == pytest.approx(0.51)
    found = devices.fingers(drawing, [1.0, 1.0 + pitch, 1.0 + 2 * pitch], 0.13, 0.60, 1.28)
    assert found.columns == pytest.approx([0.745, 1.255, 1.765, 2.275])
    with pytest.raises(ValueError, match="are not 0.51 um apart"):
        devices.fingers(drawing, [3.0, 3.0 + pitch + 0.005], 0.13, 0.60, 1.28)
    with pytest.raises(ValueError, match="cannot hold a contact"):
        devices.fingers(drawing, [3.0, 3.0 + pitch], 0.13, 0.295, 1.28)


def test_stacked_switch_shares_its_middle_diffusion():
    library, stacked = neuron.calsw(), neuron.draw_variant("hevel_calsw_s2n45")
    assert stacked.width == library.width
    assert sorted(net for net, _, _ in stacked.pins) == sorted(net for net, _, _ in library.pins)
    sw1 = [gate for gate in gates(stacked) if gate[1] == 0.45]
    assert sw1 == [(0.13, 0.45), (0.13, 0.45)]
    active = [polygon.bbox() for polygon in region(stacked, "Activ").each()
              if abs(polygon.bbox().height() * layout.DBU - 0.45) < 1e-6]
    assert len(active) == 1
    contacts = region(stacked, "Cont") & db.Region(active[0])
    assert contacts.count() == 2
    assert [gate for gate in gates(library) if gate == (0.13, 0.30)] == [(0.13, 0.30)]


def test_series_gates_closer_than_the_poly_space_fail():
    drawing = layout.Drawing("hevel_series", 4.8)
    space = kit.rule("Gat_b")
    devices.series(drawing, [1.0, 1.0 + 0.13 + space], 0.13, 0.45, 1.28)
    with pytest.raises(ValueError, match="closer than Gat.b"):
        devices.series(drawing, [3.0, 3.0 + 0.13 + space - 0.005], 0.13, 0.45, 1.28)


# PLATE STACKS
def dropped_stacks(drawing):
    return [box for box in boxes(drawing, "Via3") if abs((box[1] + box[3]) / 2 - neuron.DROP_Y) < 1e-6]


@pytest.mark.parametrize("generator, unit_ff, dropped", [
    (neuron.preinv, 10, 0), (neuron.maininv, 10, 0), (neuron.preinv, 5, 0), (neuron.maininv, 20, 0),
    (neuron.maininv, 5, 1), (neuron.preinv, 20, 1),
])
def test_stack_drops_only_under_a_passing_wire(generator, unit_ff, dropped):
    assert len(dropped_stacks(generator(replace(neuron.LIBRARY_POINT, unit_ff=unit_ff)))) == dropped


def test_plate_wires_crossing_on_the_lower_row_fail():
    plates = {"P_A": [(10.0, 12.0)], "P_B": [(20.0, 22.0)], "P_C": [(30.0, 32.0)]}
    order = [("and", "A", "P_A", neuron.STACK_Y), ("and", "B", "P_B", neuron.STACK_Y),
             ("and", "C", "P_C", neuron.STACK_Y)]
    # P_A passes P_B, and P_B passes P_C, on the stack row; dropped, P_B still passes P_C
    stacks = [("P_A", 1.0), ("P_B", 5.0), ("P_C", 8.0)]
    with pytest.raises(ValueError, match="the Metal4 to P_B passes the P_C stack on the lower row too"):
        neuron.stack_heights("hevel_stage", order, stacks, plates, 40.0)
    stacks = [("P_A", 1.0), ("P_B", 5.0), ("P_C", 30.5)]
    assert neuron.stack_heights("hevel_stage", order, stacks, plates, 40.0) == \
        [neuron.STACK_Y, neuron.DROP_Y, neuron.STACK_Y]
    assert neuron.stack_heights("hevel_stage", order, stacks, plates, 30.0) == \
        [neuron.STACK_Y, neuron.DROP_Y, neuron.DROP_Y]


# VARIANT SCHEMATICS
def device_lines(text, device):
    return [line for line in text.splitlines() if line.startswith(f"{device} ")]


def test_variant_schematic_holds_its_sizes_and_no_library_size():
    text = sweep.schematic("hevel_nvl_u20_l13n60")
    assert text.splitlines()[0].startswith("* hevel_nvl_u20_l13n60: generated by python -m hevel.sweep from ")
    caps = [line for line in text.splitlines() if "cap_cmim" in line]
    assert len(caps) == 13
    assert all(line.endswith(" cap_cmim w=3.35u l=3.87u") for line in caps)
    assert device_lines(text, "XNN") == ["XNN OUT FG VSS VSS sg13_lv_nmos w=0.60u l=0.13u"] * 2
    assert device_lines(text, "XNP") == ["XNP OUT FG VDD VDD sg13_lv_pmos w=0.80u l=0.13u"] * 2
    assert "w=1.65u" not in text and "l=0.30u" not in text
    assert ".subckt hevel_nvl_u20_l13n60 A B C1 C2 C3 SW1 SW2 Y VDD VSS" in text
    assert "XPRE A B C1 C2 SW2 G5 FG_P OUT_P VDD VSS hevel_preinv_u20_l13n60" in text
    assert ".subckt hevel_maininv_u20_l13n60 " in text
    assert ".subckt hevel_preinv " not in text and " hevel_preinv\n" not in text


@pytest.mark.parametrize("name, nmos, pmos", [
    ("hevel_nvl_u5_l13n120", "w=1.20u l=0.13u ng=2", "w=1.60u l=0.13u ng=2"),
    ("hevel_nvl_u10_l13n240", "w=2.40u l=0.13u ng=3", "w=3.285u l=0.13u ng=3"),
])
def test_fingered_inverter_schematic_gives_total_width_and_fingers(name, nmos, pmos):
    text = sweep.schematic(name)
    assert device_lines(text, "XNN") == [f"XNN OUT FG VSS VSS sg13_lv_nmos {nmos}"] * 2
    assert device_lines(text, "XNP") == [f"XNP OUT FG VDD VDD sg13_lv_pmos {pmos}"] * 2
    assert text.count(" ng=") == 4


def test_stacked_switch_schematic():
    text = sweep.schematic("hevel_calsw_s2n45")
    assert device_lines(text, "XS1") == []
    assert device_lines(text, "XS1A") == ["XS1A FG SW1 SW1_1 VSS sg13_lv_nmos w=0.45u l=0.13u"]
    assert device_lines(text, "XS1B") == ["XS1B SW1_1 SW1 OUT VSS sg13_lv_nmos w=0.45u l=0.13u"]
    assert text.count(".subckt ") == 1
    text = sweep.schematic("hevel_nvl_u10_l30n30_s2n45")
    assert [line.split()[0] for line in text.splitlines() if line.endswith(" hevel_calsw_s2n45")
            and line.startswith("X")] == ["XPSW", "XMSW"]
    assert "w=0.30u l=0.13u" not in text


def subcircuits(text):
    blocks, current = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            current = line.split()[1]
            blocks[current] = []
        if current:
            blocks[current].append(line)
        if line.startswith(".ends"):
            current = None
    return blocks


def test_library_point_schematic_is_the_library_schematics():
    found = subcircuits(sweep.schematic("hevel_nvl_u10_l13n120"))
    assert set(found) == {"hevel_nvl_u10_l13n120", *sweep.STAGES}
    for stage in sweep.STAGES:
        assert found[stage] == subcircuits((ROOT / f"cells/{stage}.spice").read_text())[stage]


def mos_lines(block):
    return {line.split()[0]: line for line in block if line.startswith("X") and "sg13_lv_" in line}


def test_x2_schematic_doubles_the_drivers_selectors_and_pre_buffer_only():
    single = subcircuits(sweep.schematic("hevel_nvl_u5_l13n120"))
    double = subcircuits(sweep.schematic("hevel_nvl_u5_l13n120_x2"))
    assert set(double) == {"hevel_nvl_u5_l13n120_x2", "hevel_preinv_u5_l13n120_x2", "hevel_maininv_u5_l13n120_x2",
                           "hevel_calsw_x2", "hevel_rbuf_1", "hevel_rbuf_2"}
    for stage in ("hevel_preinv", "hevel_maininv"):
        before = mos_lines(single[f"{stage}_u5_l13n120"])
        after = mos_lines(double[f"{stage}_u5_l13n120_x2"])
        twins = {name: line for name, line in after.items() if name not in before}
        assert len(twins) == 24
        for name, line in twins.items():
            original = before[name.removesuffix("B")]
            assert line.split()[5:] == original.split()[5:]
            assert line.split()[1:5] == [f"{net}2" if net.endswith("_S") else net for net in original.split()[1:5]]
        assert {name: after[name] for name in before} == before
        assert not any(name.startswith(("XNN", "XNP", "XY", "XK")) for name in twins)

    before, after = mos_lines(single["hevel_calsw"]), mos_lines(double["hevel_calsw_x2"])
    assert set(after) == set(before)
    for name in before:
        width = "0.80u" if name in ("XT1N", "XT0N") else "1.60u" if name in ("XT1P", "XT0P") else None
        assert after[name] == (before[name].replace("w=0.40u", f"w={width}").replace("w=0.80u", f"w={width}")
                               if width else before[name])
    assert double["hevel_rbuf_1"] == single["hevel_rbuf_1"]
    before, after = mos_lines(single["hevel_rbuf_1"]), mos_lines(double["hevel_rbuf_2"])
    assert set(after) == {*before, "XN1B", "XP1B"}
    assert after["XN1B"].split()[1:] == before["XN1"].split()[1:]
    assert after["XP1B"].split()[1:] == before["XP1"].split()[1:]
    core = double["hevel_nvl_u5_l13n120_x2"]
    assert [line.split()[-1] for line in core if line.startswith(("XPBUF", "XYBUF"))] == ["hevel_rbuf_2", "hevel_rbuf_1"]


def test_x2_switch_schematic_keeps_its_stack():
    found = subcircuits(sweep.schematic("hevel_calsw_s2n45_x2"))
    lines = mos_lines(found["hevel_calsw_s2n45_x2"])
    assert lines["XS1A"].endswith("w=0.45u l=0.13u") and lines["XS1B"].endswith("w=0.45u l=0.13u")
    assert lines["XT1P"].endswith("w=1.60u l=0.13u") and lines["XT0N"].endswith("w=0.80u l=0.13u")


@pytest.fixture
def schematics(tmp_path):
    for name in ("hevel_nvl", *sweep.STAGES):
        shutil.copy(ROOT / f"cells/{name}.spice", tmp_path)
    return tmp_path


def edit(folder, name, old, new):
    path = folder / f"{name}.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, message", [
    ("hevel_preinv", "XNN OUT FG VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2\n", "", "0 lines match '\\(XNN"),
    ("hevel_maininv", "XNP OUT FG VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2",
     "XNP OUT FG VDD VDD sg13_lv_pmos l=0.13u w=1.60u ng=2", "0 lines match '\\(XNP"),
    ("hevel_preinv", "XKB FG P_B cap_cmim w=1.65u l=3.87u", "XKB FG P_B cap_cmim\n+ w=1.65u l=3.87u",
     "the line 'XKB FG P_B cap_cmim' is not of a form"),
    ("hevel_calsw", "XS1 FG SW1 OUT VSS sg13_lv_nmos w=0.30u l=0.13u", "XS1 FG SW1 OUT VSS sg13_lv_nmos w=0.30u",
     "0 lines match 'XS1"),
    ("hevel_nvl", "XPSW SW1 SW2 OUT_P VDD FG_P OUT_P G5 VDD VSS hevel_calsw\n", "", "1 lines match .* not 2"),
    ("hevel_rbuf_1", ".ends hevel_rbuf_1", ".ends", "does not hold one .subckt hevel_rbuf_1"),
])
def test_library_schematic_without_the_line_the_rewrite_needs_fails(schematics, name, old, new, message):
    assert sweep.schematic("hevel_nvl_u5_l13n30_s2n45", schematics)
    edit(schematics, name, old, new)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.schematic("hevel_nvl_u5_l13n30_s2n45", schematics)


@pytest.mark.parametrize("name, old, new, message", [
    ("hevel_preinv", "XBP2 P_B SW2 B_S VDD sg13_lv_pmos w=1.45u l=0.13u\n", "", "23 lines match .* not 24"),
    ("hevel_maininv", "XAN0 A_N A VSS VSS sg13_lv_nmos w=1.46u l=0.13u",
     "XAN0 A_N A VSS VSS sg13_lv_nmos w=1.46u l=0.13u\nXAN3 A_N A VSS VSS sg13_lv_nmos w=1.46u l=0.13u",
     "25 lines match .* not 24"),
    ("hevel_calsw", "XT0P G SW2 D0 VDD sg13_lv_pmos w=0.80u l=0.13u", "XT0P G SW2 D0 VDD sg13_lv_pmos l=0.13u",
     "3 lines match .* not 4"),
    ("hevel_rbuf_1", "XP1 X A_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u\n", "", "1 lines match .* not 2"),
    ("hevel_nvl", "XPBUF OUT_P OUT_R VDD VSS hevel_rbuf_1", "XPBUF OUT_P OUT_R VDD VSS hevel_rbuf_2",
     "0 lines match '\\(XPBUF"),
])
def test_library_schematic_the_x2_rewrite_cannot_read_fails(schematics, name, old, new, message):
    assert sweep.schematic("hevel_nvl_u5_l13n120_x2", schematics)
    edit(schematics, name, old, new)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.schematic("hevel_nvl_u5_l13n120_x2", schematics)


def test_missing_library_schematic_fails(schematics):
    (schematics / "hevel_maininv.spice").unlink()
    with pytest.raises(sweep.SweepError, match="no library schematic .*hevel_maininv.spice"):
        sweep.schematic("hevel_nvl_u20_l30n30", schematics)


# COMMAND LINE
def test_build_writes_the_three_views(tmp_path):
    assert sweep.main(["--out", str(tmp_path), "hevel_calsw_s2n45"]) == 0
    for path in ("gds/hevel_calsw_s2n45.gds", "lef/hevel_calsw_s2n45.lef", "cells/hevel_calsw_s2n45.spice"):
        assert (tmp_path / path).stat().st_size > 0, path


def test_unknown_variant_builds_nothing(tmp_path, capsys):
    assert sweep.main(["--out", str(tmp_path), "hevel_calsw_s2n45", "hevel_nvl_u7_l30n30"]) == 1
    assert "unknown unit u7" in capsys.readouterr().err
    assert not list(tmp_path.rglob("*.gds"))


def test_list_needs_only_the_standard_library():
    result = subprocess.run([sys.executable, "-S", "-m", "hevel.sweep", "--list"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == sweep.configured()


@pytest.mark.parametrize("text, message", [
    (None, "no sweep configuration"),
    ("[library\ncells = 1", "gives no \\[library\\] cells"),
    ('kind = "cells"\n', "gives no \\[library\\] cells"),
    ("[library]\ncells = []\n", "empty or not a list"),
    ("[library]\ncells = [1]\n", "empty or not a list"),
])
def test_missing_or_garbled_configuration_fails(tmp_path, text, message):
    path = tmp_path / "sweep.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.configured(path)
