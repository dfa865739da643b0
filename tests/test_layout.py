import klayout.db as db
import pytest

from hevel import build, cells, devices, kit, layout, lef, template
from hevel.cells import ends, registers


@pytest.fixture(scope="module")
def drawings():
    return {name: builder() for name, builder in cells.BUILDERS.items()}


def shapes(drawing, name):
    index = drawing.layout.find_layer(*kit.layer(name))
    return [] if index is None else [shape.bbox() for shape in drawing.cell.shapes(index).each()]


# TEMPLATE
def test_snap_keeps_a_grid_width_and_rounds_past_it_up():
    assert template.snap(0.96) == pytest.approx(0.96)
    assert template.snap(0.961) == pytest.approx(1.44)


def test_width_off_the_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        layout.Drawing("hevel_offgrid", 1.00)


def test_every_cell_is_on_the_grid_and_one_row_high(drawings):
    for drawing in drawings.values():
        assert template.snap(drawing.width) == pytest.approx(drawing.width)
        box = shapes(drawing, "prBoundary")[0]
        assert box.height() * layout.DBU == pytest.approx(template.HEIGHT)


# ABUTMENT
def edge_pins(drawing, x):
    found = {}
    for net, layer, (x1, y1, x2, y2) in drawing.pins:
        if layer == "Metal2" and (abs(x1 - x) < 1e-6 or abs(x2 - x) < 1e-6):
            found[net] = (round(y1, 4), round(y2, 4))
    return found


@pytest.mark.parametrize("name, feedback", [("hevel_preinv", "G5"), ("hevel_maininv", "G3")])
def test_weighted_inverter_meets_calsw_pin_for_pin(drawings, name, feedback):
    right = edge_pins(drawings[name], drawings[name].width)
    left = edge_pins(drawings["hevel_calsw"], 0.0)
    assert right["FG"] == left["FG"]
    assert right["OUT"] == left["OUT"]
    assert right[feedback] == left["G"]


# MIM ARRAY
@pytest.mark.parametrize("name, units", [("hevel_preinv", 6), ("hevel_maininv", 7)])
def test_units_and_top_metal_keepout(drawings, name, units):
    drawing = drawings[name]
    assert len(shapes(drawing, "MIM")) == units
    keepout = layout.um(kit.rule("TM1_b") / 2)
    for box in shapes(drawing, "TopMetal1"):
        assert box.left >= keepout and box.bottom >= keepout
        assert box.right <= layout.um(drawing.width) - keepout
        assert box.top <= layout.um(template.HEIGHT) - keepout


def test_unit_that_crowds_a_mirrored_row_fails(monkeypatch):
    # 2 x 0.105 um meets Mn.b exactly; 0.01 um taller leaves too little
    taller = template.HEIGHT - 2 * kit.rule("Mim_c") - kit.rule("Mn_b")
    monkeypatch.setattr(devices, "mim_unit", lambda: (1.65, taller))
    assert 2 * devices.plate_margin() == pytest.approx(kit.rule("Mn_b"))
    monkeypatch.setattr(devices, "mim_unit", lambda: (1.65, taller + 0.01))
    with pytest.raises(ValueError, match="Metal5 space"):
        devices.plate_margin()


# ENDS
ABOVE_METAL1 = ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def track_edge():
    """Right edge of the last column track, with half a Metal2 space."""
    tracks = {**template.BIT_LINES, **template.COLUMN_SIGNALS}
    return max(tracks.values()) + template.TRACK_WIDTH / 2 + kit.rule("Mn_b") / 2


def test_end_cells_have_their_widths_on_the_grid(drawings):
    for name, steps in ends.STEPS.items():
        width = drawings[name].width
        assert width == pytest.approx(steps * template.GRID)
        assert template.snap(width) == pytest.approx(width)
    assert [drawings[f"hevel_fill_{steps}"].width for steps in (1, 2, 4)] == pytest.approx([0.48, 0.96, 1.92])


def test_tap_least_width_holds_every_column_track():
    assert ends.TAP_LEAST_STEPS * template.GRID >= track_edge()
    assert (ends.TAP_LEAST_STEPS - 1) * template.GRID < track_edge()
    assert ends.STEPS["hevel_tap"] >= ends.TAP_LEAST_STEPS


def test_tap_draws_nothing_above_metal1(drawings):
    drawing = drawings["hevel_tap"]
    assert track_edge() <= drawing.width
    for name in ABOVE_METAL1:
        assert shapes(drawing, name) == [], name
    assert "Metal2" not in lef.cell_lef(drawing)


def test_tap_at_its_least_width_and_one_step_below():
    assert ends.tap(ends.TAP_LEAST_STEPS).width == pytest.approx(4.32)
    with pytest.raises(ValueError, match="below the least width of 9 steps"):
        ends.tap(ends.TAP_LEAST_STEPS - 1)


@pytest.mark.parametrize("steps, message", [
    (None, "no width given"), (9.0, "not a whole number"), ("9", "not a whole number"),
    (True, "not a whole number"), (0, "below the least width"), (-9, "below the least width"),
])
def test_tap_refuses_a_missing_or_bad_width(steps, message):
    with pytest.raises(ValueError, match=message):
        ends.tap(steps)


@pytest.mark.parametrize("steps, message", [
    (None, "no width given"), (1.5, "not a whole number"), (0, "below the least width"),
    (3, "no fill cell of 3 grid steps; the library has 1, 2, 4"),
])
def test_fill_refuses_a_missing_or_bad_width(steps, message):
    with pytest.raises(ValueError, match=message):
        ends.fill(steps)


def test_tap_keeps_its_layers_inside_both_sides(drawings):
    drawing = drawings["hevel_tap"]
    right = layout.um(drawing.width)
    inset = layout.um(ends.closed_inset())
    for name in ("NWell", "pSD", "Activ", "Cont"):
        for box in shapes(drawing, name):
            assert box.left >= 0 and box.right <= right, name
    for box in shapes(drawing, "Activ"):
        assert box.left >= inset and box.right <= right - inset
    assert inset >= layout.um(kit.rule("NW_e"))


def test_ties_under_both_rails(drawings):
    rail = layout.um(template.RAIL_WIDTH)
    top = layout.um(template.HEIGHT)
    for name in ends.STEPS:
        contacts = shapes(drawings[name], "Cont")
        assert any(box.top <= rail for box in contacts), name
        assert any(box.bottom >= top - rail for box in contacts), name


def test_fills_draw_rails_and_ties_only(drawings):
    allowed = {"prBoundary.drawing", "Metal1.drawing", "Metal1.pin", "Activ.drawing", "Cont.drawing",
               "pSD.drawing", "NWell.drawing"}
    names = {value: key for key, value in kit.layers().items()}
    rail = layout.um(template.RAIL_WIDTH)
    top = layout.um(template.HEIGHT)
    for steps in (1, 2, 4):
        drawing = drawings[f"hevel_fill_{steps}"]
        used = set()
        for index in drawing.layout.layer_indexes():
            if not drawing.cell.shapes(index).is_empty():
                info = drawing.layout.get_info(index)
                used.add(names[(info.layer, info.datatype)])
        assert used <= allowed
        for box in shapes(drawing, "Metal1"):
            assert box.top <= rail or box.bottom >= top - rail
        assert {net for net, _, _ in drawing.pins} == {"VDD", "VSS"}


def test_one_step_fill_meets_every_neighbour_tie(drawings):
    drawing = drawings["hevel_fill_1"]
    rows = ends.tie_rows()
    reach = ends.closed_inset()
    assert reach >= rows.inset
    for box in shapes(drawing, "Activ"):
        assert box.left == layout.um(-reach)
        assert box.right == layout.um(drawing.width + reach)
    for box in shapes(drawing, "Cont"):
        assert box.left >= 0 and box.right <= layout.um(drawing.width)


def test_changed_canvas_ties_fail(monkeypatch):
    bare = layout.Drawing("hevel_notie", 0.96)
    ends.tie_rows.cache_clear()
    monkeypatch.setattr(layout, "flexcell", lambda name: bare.cell)
    try:
        with pytest.raises(ValueError, match="no longer has two tie actives"):
            ends.tie_rows()
    finally:
        ends.tie_rows.cache_clear()


# LEF
def test_lef_names_every_pin_and_covers_the_top_metal(drawings):
    for drawing in drawings.values():
        text = lef.cell_lef(drawing)
        assert f"SIZE {lef.number(drawing.width)} BY 5.31 ;" in text
        for net, _, _ in drawing.pins:
            assert f"PIN {net}\n" in text
    assert "LAYER TopMetal1 ;" in lef.cell_lef(drawings["hevel_preinv"])
    assert "CLASS CORE WELLTAP ;" in lef.cell_lef(drawings["hevel_tap"])
    assert "CLASS CORE SPACER ;" in lef.cell_lef(drawings["hevel_fill_2"])


def test_obstructions_refuse_a_slanted_shape():
    region = db.Region(db.Polygon([db.Point(0, 0), db.Point(100, 0), db.Point(0, 100)]))
    with pytest.raises(ValueError, match="non-Manhattan"):
        lef.boxes(region)


# KIT
def test_unknown_rule_and_layer_fail():
    with pytest.raises(kit.KitError, match="no rule"):
        kit.rule("Mim_nokit")
    with pytest.raises(kit.KitError, match="no layer"):
        kit.layer("Metal9")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match="no ihp-sg13g2 kit"):
        kit.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


# BUILD
def test_build_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(SystemExit):
        build.main(["--gds", str(tmp_path), "--lef", str(tmp_path), "hevel_nokit"])
    assert not list(tmp_path.iterdir())


# CONFIGURATION REGISTER
def test_cfg3_has_a_pin_per_bit_and_one_clock(drawings):
    drawing = drawings["hevel_cfg3"]
    nets = {net for net, _, _ in drawing.pins}
    assert nets == {"CCLK", "D0", "D1", "D2", "Q0", "Q1", "Q2", "VDD", "VSS"}
    assert drawing.width == pytest.approx(2 * 1.44 + 3 * registers.bit_width())


def test_clock_tracks_clear_the_storage_links():
    tracks = sorted([*registers.LINK_TRACK.values(), *registers.CLOCK_TRACK.values()])
    distinct = sorted(set(tracks))
    pitch = min(b - a for a, b in zip(distinct, distinct[1:]))
    assert pitch >= kit.rule("Mn_a") + kit.rule("Mn_b")


def test_register_without_bits_fails():
    with pytest.raises(ValueError, match="at least one bit"):
        registers.config_register("hevel_cfg0", 0)


def test_clock_tracks_reach_both_clock_pins_of_the_clocked_inverter():
    reach = layout.via_size(1) / 2 + kit.rule("V1_c1")
    pins = layout.flexcell_pins(registers.CLOCKED)
    low = max(pins[name][0][1] for name in ("ck", "ckn")) + reach
    high = min(pins[name][0][3] for name in ("ck", "ckn")) - reach
    for track in registers.CLOCK_TRACK.values():
        assert low <= track <= high
