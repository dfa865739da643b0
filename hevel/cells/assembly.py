import klayout.db as db

from .. import kit, layout
from ..layout import Drawing


class PlacedPart:
    """A part of an abutted cell at its x offset, looked up in the cell's coordinates.

    A mirrored part is flipped about its vertical centre line.
    """

    def __init__(self, part: Drawing, x: float, mirrored=False):
        self.part = part
        self.x = x
        self.mirrored = mirrored

    def place(self, x1, x2):
        """x extent of a span in the part's own coordinates, in the cell's."""
        if self.mirrored:
            x1, x2 = self.part.width - x2, self.part.width - x1
        return round(self.x + x1, 4), round(self.x + x2, 4)

    def box(self, net):
        for name, _, (x1, y1, x2, y2) in self.part.pins:
            if name == net:
                x1, x2 = self.place(x1, x2)
                return x1, y1, x2, y2
        raise KeyError(f"{self.part.name} has no pin {net}")

    def centre(self, net):
        x1, _, x2, _ = self.box(net)
        return round((x1 + x2) / 2, 4)

    def island(self):
        """x of the floating-gate island, where TopVia1 comes down from the plate."""
        index = self.part.layout.find_layer(*kit.layer("TopVia1"))
        boxes = [] if index is None else [shape.bbox() for shape in self.part.cell.shapes(index).each()]
        if len(boxes) != 1:
            raise ValueError(f"{self.part.name} has {len(boxes)} TopVia1 shapes, not one island")
        centre = boxes[0].center().x * layout.DBU
        return round(sum(self.place(centre, centre)) / 2, 4)

    def edge(self, side):
        """x of the part's left or right edge in the cell."""
        return round(self.x if side == "left" else self.x + self.part.width, 4)

    def span(self, layer, y):
        """x extent of the part's own shapes on a layer that a wire at y must keep clear of."""
        half = layout.metal_width(layer) / 2 + kit.rule("Mn_b")
        index = self.part.layout.find_layer(*kit.layer(layer))
        if index is None:
            return None
        band = db.Box(layout.um(0), layout.um(y - half), layout.um(self.part.width), layout.um(y + half))
        found = [shape.bbox() for shape in self.part.cell.shapes(index).each_overlapping(band)]
        if not found:
            return None
        return self.place(min(box.left for box in found) * layout.DBU, max(box.right for box in found) * layout.DBU)


def wire_overhang():
    """How far a wire runs past a via centre, so the via keeps its end enclosure."""
    return layout.via_size(2) / 2 + kit.rule("Vn_c1")


def straight_wire(drawing: Drawing, layer, x1, y1, x2, y2):
    """Straight wire between two via centres."""
    half = layout.metal_width(layer) / 2
    if y1 == y2:
        drawing.box(layer, min(x1, x2) - wire_overhang(), y1 - half, max(x1, x2) + wire_overhang(), y1 + half)
    elif x1 == x2:
        drawing.box(layer, x1 - half, min(y1, y2) - wire_overhang(), x1 + half, max(y1, y2) + wire_overhang())
    else:
        raise ValueError(f"{drawing.name}: wire ({x1},{y1})-({x2},{y2}) is not straight")


def bare_via(drawing: Drawing, level, x, y):
    drawing.via(level, x, y, lower=False, upper=False)


def landing_stack(drawing: Drawing, x, y, high=2):
    """Vias from a Metal1 strip up to Metal{high}, with pads between."""
    for level in range(1, high + 1):
        drawing.via(level, x, y, lower=False, upper=level < high)


def narrow_landing(drawing: Drawing, x, y):
    """Via1 and Via2 on a Metal2 pad no wider than a wire, for a landing beside other Metal2."""
    width = layout.via_size(1) + 2 * kit.rule("Vn_c")
    height = round(kit.rule("Mn_d") / width + 0.005, 2)
    drawing.centred("Metal2", x, y, width, height)
    bare_via(drawing, 1, x, y)
    bare_via(drawing, 2, x, y)


def metal3_riser(drawing: Drawing, x, low, track, layer):
    """Metal3 from a landing at low up or down to a track, and the via onto the track."""
    straight_wire(drawing, "Metal3", x, low, x, track)
    bare_via(drawing, 2 if layer == "Metal2" else 3, x, track)
