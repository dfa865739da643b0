from .. import devices, kit, layout, row
from ..layout import Drawing

INV = "inv_x1"
NOR2 = "nor2_x1"


def pin_centre(gate: str, name: str):
    """x centre of a flexcell gate's Metal1 pin column, and its height span."""
    boxes = layout.flexcell_pins(gate)[name]
    x1, y1, x2, y2 = max(boxes, key=lambda box: box[3] - box[1])
    if name == "nq" and gate == NOR2:
        x1 = x2 - devices.strip_width()
    return (x1 + x2) / 2, y1, y2


def pin_strip(drawing: Drawing, net, gate, pin, x):
    """A flexcell gate's pin column, labelled as a port of the cell, with the gate at x."""
    centre, low, high = pin_centre(gate, pin)
    half = devices.strip_width() / 2
    drawing.pin(net, "Metal1", x + centre - half, low, x + centre + half, high)


def gate_width(gate: str) -> float:
    """Width of a flexcell gate, from its VSS rail, which spans the cell."""
    x1, _, x2, _ = layout.flexcell_pins(gate)["vss"][0]
    return round(x2 - x1, 3)


def signal_bottom():
    """Lowest active edge whose contact strip clears the VSS rail."""
    return row.RAIL_WIDTH + kit.rule("M1_b") + kit.rule("M1_c1") - kit.rule("Cnt_c")


def signal_top():
    """Highest contact centre whose strip clears the VDD rail."""
    return (row.HEIGHT - row.RAIL_WIDTH - kit.rule("M1_b") - kit.rule("M1_c1")
            - kit.rule("Cnt_a") / 2)


def via_reach():
    """How far a Metal1 strip must run past a Via1 centre."""
    return layout.via_size(1) / 2 + kit.rule("V1_c1")


def m2_link(drawing: Drawing, points, y):
    """Via1 onto each Metal1 strip at height y, joined by one Metal2 wire."""
    xs = sorted(x for x in points)
    for x in xs:
        drawing.via(1, x, y, lower=False, upper=False)
    endcap = kit.rule("Vn_c1") + layout.via_size(1) / 2 - layout.metal_width("Metal2") / 2
    drawing.wire("Metal2", [(xs[0] - endcap, y), (xs[-1] + endcap, y)])


def edge_wire(drawing: Drawing, x, y, to_x):
    """Metal2 from a via at x to an abutment edge at to_x, with an endcap past the via."""
    endcap = kit.rule("Vn_c1") + layout.via_size(1) / 2
    width = layout.metal_width("Metal2")
    if to_x > x:
        drawing.box("Metal2", x - endcap, y - width / 2, to_x, y + width / 2)
    else:
        drawing.box("Metal2", to_x, y - width / 2, x + endcap, y + width / 2)


def rails(drawing: Drawing):
    drawing.pin("VSS", "Metal1", 0, 0, drawing.width, row.RAIL_WIDTH)
    drawing.pin("VDD", "Metal1", 0, row.HEIGHT - row.RAIL_WIDTH, drawing.width, row.HEIGHT)
