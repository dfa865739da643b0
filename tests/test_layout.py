from pathlib import Path

import klayout.db as db
import pytest

from hevel import build, cells, devices, kit, layout, lef, library, row
from hevel.cells import assembly, ends, neuron, registers

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def drawings():
    return {name: cells.draw(name) for name in library.names()}


def shapes(drawing, name):
    index = drawing.layout.find_layer(*kit.layer(name))
    return [] if index is None else [shape.bbox() for shape in drawing.cell.shapes(index).each()]


# TEMPLATE
def test_snap_keeps_a_grid_width_and_rounds_past_it_up():
    assert row.snap(0.96) == pytest.approx(0.96)
    assert row.snap(0.961) == pytest.approx(1.44)


def test_width_off_the_grid_fails():
    with pytest.raises(ValueError, match="grid"):
        layout.Drawing("hevel_offgrid", 1.00)


def test_every_cell_is_on_the_grid_and_one_row_high(drawings):
    for drawing in drawings.values():
        assert row.snap(drawing.width) == pytest.approx(drawing.width)
        box = shapes(drawing, "prBoundary")[0]
        assert box.height() * layout.DBU == pytest.approx(row.HEIGHT)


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
        assert box.top <= layout.um(row.HEIGHT) - keepout


def test_plate_margin_that_crowds_a_mirrored_row_fails(monkeypatch):
    # 2 x 0.105 um meets Mn.b exactly; 5 nm less leaves too little
    assert devices.longest_mim() == pytest.approx(3.87)
    monkeypatch.setattr(devices, "PLATE_MARGIN", kit.rule("Mn_b") / 2)
    assert 2 * devices.plate_margin() == pytest.approx(kit.rule("Mn_b"))
    monkeypatch.setattr(devices, "PLATE_MARGIN", kit.rule("Mn_b") / 2 - 0.005)
    with pytest.raises(ValueError, match="Metal5 space"):
        devices.plate_margin()


# ENDS
ABOVE_METAL1 = ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


def track_edge():
    """Right edge of the last column track, with half a Metal2 space."""
    tracks = {**row.BIT_LINES, **row.COLUMN_SIGNALS}
    return max(tracks.values()) + row.TRACK_WIDTH / 2 + kit.rule("Mn_b") / 2


def test_end_cells_have_their_widths_on_the_grid(drawings):
    for name in library.names(kind="ends"):
        steps = library.cell(name).arguments[0] if library.cell(name).arguments else ends.TAP_LEAST_STEPS
        width = drawings[name].width
        assert width == pytest.approx(steps * row.GRID)
        assert row.snap(width) == pytest.approx(width)
    assert [drawings[f"hevel_fill_{steps}"].width for steps in (1, 2, 4)] == pytest.approx([0.48, 0.96, 1.92])


def test_tap_least_width_holds_every_column_track():
    assert ends.TAP_LEAST_STEPS * row.GRID >= track_edge()
    assert (ends.TAP_LEAST_STEPS - 1) * row.GRID < track_edge()
    assert ends.tap().width == pytest.approx(ends.TAP_LEAST_STEPS * row.GRID)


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
    rail = layout.um(row.RAIL_WIDTH)
    top = layout.um(row.HEIGHT)
    for name in library.names(kind="ends"):
        contacts = shapes(drawings[name], "Cont")
        assert any(box.top <= rail for box in contacts), name
        assert any(box.bottom >= top - rail for box in contacts), name


def test_fills_draw_rails_and_ties_only(drawings):
    allowed = {"prBoundary.drawing", "Metal1.drawing", "Metal1.pin", "Activ.drawing", "Cont.drawing",
               "pSD.drawing", "NWell.drawing"}
    names = {value: key for key, value in kit.layers().items()}
    rail = layout.um(row.RAIL_WIDTH)
    top = layout.um(row.HEIGHT)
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


def test_library_point_draws_the_committed_lef(drawings):
    for name, drawing in drawings.items():
        assert lef.cell_lef(drawing) == (ROOT / f"lef/{name}.lef").read_text(), name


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


# NVL CORE
CORE_PARTS = ["hevel_preinv", "hevel_calsw", "hevel_rbuf_1", "hevel_calsw", "hevel_maininv", "hevel_rbuf_1"]
CORE_MIRRORED = [False, False, False, True, True, False]
CORE_LABELS = {"FG_P": (1, row.ABUT_FG), "FG_M": (4, row.ABUT_FG),
               "OUT_P": (1, row.ABUT_OUT), "G3": (4, row.ABUT_G)}


def part_origins(drawings):
    origins, x = [], 0.0
    for name in CORE_PARTS:
        origins.append(x)
        x += drawings[name].width
    return origins


def labels(drawing, name):
    index = drawing.layout.find_layer(*kit.layer(name))
    found = {}
    for shape in drawing.cell.shapes(index).each():
        if shape.is_text():
            found[shape.text.string] = (shape.text.trans.disp.x, shape.text.trans.disp.y)
    return found


def piece_at(drawing, layer, x, y):
    """The merged shape of a layer that holds a point (database units)."""
    index = drawing.layout.find_layer(*kit.layer(layer))
    for polygon in db.Region(drawing.cell.shapes(index)).merged().each():
        if polygon.inside(db.Point(x, y)):
            return polygon
    return None


def test_core_is_its_parts_side_by_side(drawings):
    width = sum(drawings[name].width for name in CORE_PARTS)
    assert drawings["hevel_nvl"].width == pytest.approx(width)
    assert width == pytest.approx(61.44)


def test_core_pins_and_their_layers(drawings):
    layers = {net: layer for net, layer, _ in drawings["hevel_nvl"].pins}
    assert layers == {"A": "Metal2", "B": "Metal2", "C1": "Metal1", "C2": "Metal2", "C3": "Metal2",
                      "SW1": "Metal2", "SW2": "Metal2", "Y": "Metal2", "VDD": "Metal1", "VSS": "Metal1"}
    text = lef.cell_lef(drawings["hevel_nvl"])
    assert text.count("  PIN ") == 10
    for net in CORE_LABELS:
        assert f"PIN {net}\n" not in text


def test_core_labels_sit_on_the_metal_where_the_parts_meet(drawings):
    drawing = drawings["hevel_nvl"]
    origins = part_origins(drawings)
    found = labels(drawing, "Metal2")
    assert set(found) == set(CORE_LABELS)
    assert labels(drawing, "Metal2.pin").keys().isdisjoint(CORE_LABELS)
    for net, (part, y) in CORE_LABELS.items():
        piece = piece_at(drawing, "Metal2", *found[net])
        assert piece is not None, net
        edge = layout.um(origins[part])
        for x in (edge - layout.um(0.1), edge + layout.um(0.1)):
            assert piece.inside(db.Point(x, layout.um(y))), net


def test_core_labels_are_on_distinct_nets(drawings):
    drawing = drawings["hevel_nvl"]
    found = labels(drawing, "Metal2")
    pieces = [piece_at(drawing, "Metal2", *found[net]) for net in CORE_LABELS]
    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            assert pieces[first] != pieces[second]


def test_core_draws_nothing_above_metal4_of_its_own(drawings):
    drawing = drawings["hevel_nvl"]
    origins = part_origins(drawings)
    for name in ("Via4", "Metal5", "TopVia1", "TopMetal1"):
        own = db.Region(drawing.cell.shapes(drawing.layout.find_layer(*kit.layer(name)))).merged()
        parts = db.Region()
        for part, x, mirrored in zip(CORE_PARTS, origins, CORE_MIRRORED):
            source = drawings[part]
            index = source.layout.find_layer(*kit.layer(name))
            if index is None:
                continue
            shapes = db.Region(source.cell.shapes(index))
            if mirrored:
                shapes = shapes.transformed(db.Trans(db.Trans.M90, layout.um(x + source.width), 0))
            else:
                shapes = shapes.moved(layout.um(x), 0)
            parts.insert(shapes)
        assert (own ^ parts.merged()).is_empty(), name


def test_core_shields_the_bottom_row_at_both_islands(drawings):
    drawing = drawings["hevel_nvl"]
    half = layout.metal_width("Metal2") / 2
    space = kit.rule("Mn_b")
    assert neuron.FAR_LOW + half + space <= neuron.NEAR_LOW - half + 1e-9
    assert neuron.NEAR_LOW + half + space <= row.ABUT_FG - half + 1e-9
    vias = db.Region(drawing.cell.shapes(drawing.layout.find_layer(*kit.layer("Via1"))))
    origins = part_origins(drawings)
    for part in (0, 4):
        island = assembly.PlacedPart(drawings[CORE_PARTS[part]], origins[part], CORE_MIRRORED[part]).island()
        shield = piece_at(drawing, "Metal2", layout.um(island), layout.um(neuron.NEAR_LOW))
        assert shield is not None
        assert shield.bbox().top < layout.um(row.RAIL_WIDTH)
        assert not (vias & db.Region(shield)).is_empty()


# Via2 as OpenROAD's router draws it (Via2_YX and Via2_XY of the platform's
# technology LEF): Metal2 0.29 by 0.21 um, Metal3 0.29 by 0.20 um, either way round
ROUTER_VIA2 = {"Metal2": (0.29, 0.21), "Metal3": (0.29, 0.20)}


def via2_sites(drawing, pin):
    """Points on a Metal2 pin where the router's Via2 keeps Mn.b to every other shape."""
    keep = layout.um(kit.rule("Mn_b"))
    regions = {}
    for layer in ROUTER_VIA2:
        index = drawing.layout.find_layer(*kit.layer(layer))
        regions[layer] = db.Region() if index is None else db.Region(drawing.cell.shapes(index)).merged()
    x1, y1, x2, y2 = pin
    own = [polygon for polygon in regions["Metal2"].each()
           if polygon.inside(db.Point(layout.um((x1 + x2) / 2), layout.um((y1 + y2) / 2)))]
    others = regions["Metal2"] - db.Region(own)
    found = []
    steps = 8
    for i in range(steps + 1):
        for j in range(steps + 1):
            x, y = x1 + (x2 - x1) * i / steps, y1 + (y2 - y1) * j / steps
            for turn in (False, True):
                clear = True
                for layer, (long, short) in ROUTER_VIA2.items():
                    width, height = (short, long) if turn else (long, short)
                    pad = db.Region(db.Box(layout.um(x - width / 2), layout.um(y - height / 2),
                                           layout.um(x + width / 2), layout.um(y + height / 2)))
                    blocking = others if layer == "Metal2" else regions[layer]
                    clear = clear and (blocking & pad.sized(keep)).is_empty()
                if clear:
                    found.append((x, y))
    return found


def test_core_metal2_pins_take_a_router_via2(drawings):
    drawing = drawings["hevel_nvl"]
    for net, layer, box in drawing.pins:
        if layer == "Metal2":
            assert via2_sites(drawing, box), net


@pytest.mark.parametrize("gap, reachable", [(0.21, False), (0.215, True)])
def test_track_between_neighbours_takes_a_router_via2_only_past_their_space(gap, reachable):
    drawing = layout.Drawing("hevel_track", 4.8)
    half = layout.metal_width("Metal2") / 2
    for y in (2.0 - 2 * half - gap, 2.0, 2.0 + 2 * half + gap):
        drawing.box("Metal2", 0.5, y - half, 4.3, y + half)
    assert bool(via2_sites(drawing, (1.0, 2.0 - half, 3.0, 2.0 + half))) == reachable


def test_router_via2_site_needs_free_metal3_above():
    drawing = layout.Drawing("hevel_covered", 4.8)
    drawing.box("Metal2", 1.0, 1.0, 2.0, 3.0)
    assert via2_sites(drawing, (1.0, 1.0, 2.0, 3.0))
    drawing.box("Metal3", 0.0, 0.0, 4.8, 4.0)
    assert not via2_sites(drawing, (1.0, 1.0, 2.0, 3.0))


def test_mirrored_part_lookups_flip_about_the_part_centre(drawings):
    switch = drawings["hevel_calsw"]
    plain = assembly.PlacedPart(switch, 10.0)
    flipped = assembly.PlacedPart(switch, 10.0, mirrored=True)
    x1, y1, x2, y2 = plain.box("D1")
    assert flipped.box("D1") == pytest.approx((20.0 + switch.width - x2, y1, 20.0 + switch.width - x1, y2))
    assert flipped.edge("right") - flipped.centre("SW1") == pytest.approx(plain.centre("SW1") - plain.edge("left"))
    inverter = drawings["hevel_maininv"]
    placed = assembly.PlacedPart(inverter, 5.0, mirrored=True)
    assert placed.island() - 5.0 == pytest.approx(inverter.width - assembly.PlacedPart(inverter, 0.0).island())


def test_mirrored_embed_matches_the_lookups(drawings):
    switch = drawings["hevel_calsw"]
    host = layout.Drawing("host", 2 * switch.width)
    host.embed(switch, switch.width, mirrored=True)
    placed = assembly.PlacedPart(switch, switch.width, mirrored=True)
    x1, y1, x2, y2 = placed.box("D0")
    strip = piece_at(host, "Metal1", layout.um((x1 + x2) / 2), layout.um((y1 + y2) / 2))
    assert strip is not None
    assert strip.bbox().left == layout.um(x1) and strip.bbox().right == layout.um(x2)


def test_core_refuses_metal4_of_a_stage_on_the_c2_row(drawings):
    crowded = layout.Drawing("crowded", 4.8)
    crowded.box("Metal4", 1.0, neuron.FAR_HIGH - 0.1, 2.0, neuron.FAR_HIGH + 0.1)
    host = layout.Drawing("host", 60.0 - 0.48)
    for pre, main in ((crowded, drawings["hevel_maininv"]), (drawings["hevel_preinv"], crowded)):
        with pytest.raises(ValueError, match="Metal4 on the far high row"):
            neuron.wire_configuration(host, assembly.PlacedPart(pre, 0.0), assembly.PlacedPart(main, 20.0, True))


def test_core_lookups_fail_on_a_missing_pin_or_island(drawings):
    with pytest.raises(KeyError, match="has no pin FG_P"):
        assembly.PlacedPart(drawings["hevel_calsw"], 0.0).box("FG_P")
    with pytest.raises(ValueError, match="0 TopVia1 shapes"):
        assembly.PlacedPart(drawings["hevel_calsw"], 0.0).island()
