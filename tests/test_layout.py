import klayout.db as db
import pytest

from hevel import build, cells, devices, kit, layout, lef, template
from hevel.cells import registers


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


# LEF
def test_lef_names_every_pin_and_covers_the_top_metal(drawings):
    for drawing in drawings.values():
        text = lef.cell_lef(drawing)
        assert f"SIZE {lef.number(drawing.width)} BY 5.31 ;" in text
        for net, _, _ in drawing.pins:
            assert f"PIN {net}\n" in text
    assert "LAYER TopMetal1 ;" in lef.cell_lef(drawings["hevel_preinv"])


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
