import functools

import klayout.db as db

from . import kit, row

DBU = 0.001
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def um(value: float) -> int:
    return int(round(value / DBU))


class Drawing:
    """One flat cell on the row template, drawn in um."""

    def __init__(self, name: str, width: float):
        if abs(row.snap(width) - width) > 1e-9:
            raise ValueError(f"{name}: width {width} um is off the {row.GRID} um grid")
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self.width = width
        self.pins = []          # (net, layer, box in um)
        self.directions = {}    # LEF direction of a signal pin, INPUT where not named
        self.lef_class = "CORE"
        self.box("prBoundary", 0, 0, width, row.HEIGHT)

    def index(self, name: str) -> int:
        number, datatype = kit.layer(name)
        return self.layout.layer(number, datatype)

    def box(self, layer: str, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.index(layer)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def centred(self, layer: str, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def pin(self, net: str, layer: str, x1, y1, x2, y2):
        """A port: metal, pin shape and label, all in the top cell."""
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        text = db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2)))
        self.cell.shapes(self.index(f"{layer}.pin")).insert(text)
        self.pins.append((net, layer, (x1, y1, x2, y2)))

    def label(self, net: str, layer: str, x, y):
        """A net name on metal that is no port."""
        self.cell.shapes(self.index(layer)).insert(db.Text(net, db.Trans(um(x), um(y))))

    # WIRES
    def wire(self, layer: str, points, width=None):
        """Manhattan path of boxes through the points, square ends half a width out."""
        width = width if width is not None else metal_width(layer)
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: wire segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half,
                     max(xa, xb) + half, max(ya, yb) + half)

    def via(self, level: int, x, y, lower=True, upper=True):
        """Via from Metal{level} to Metal{level+1}, with landing pads where asked.

        Leave a pad out where the via lands on a strip that already encloses it.
        """
        name = VIAS[level - 1]
        size = via_size(level)
        self.centred(name, x, y, size, size)
        for metal, wanted in ((METALS[level - 1], lower), (METALS[level], upper)):
            if wanted:
                side, height = pad_size(metal, size)
                self.centred(metal, x, y, side, height)

    def stack(self, x, y, low: int, high: int, bottom_pad=True, top_pad=True):
        """Vias from Metal{low} up to Metal{high}, all at one point."""
        for level in range(low, high):
            self.via(level, x, y, lower=bottom_pad or level > low,
                     upper=top_pad or level + 1 < high)

    # GEOMETRY FROM FLEXCELL
    def place(self, source: "db.Cell", x: float, ties=False):
        """Copy a c4m-flexcell cell's shapes, less its pins and labels.

        A gate placed over the tie background leaves out its own rail-tie
        contacts, which would otherwise merge with the background's into bars.
        """
        src_layout = source.layout()
        shift = db.Trans(um(x), 0)
        contact = kit.layer("Cont")
        for index in src_layout.layer_indexes():
            info = src_layout.get_info(index)
            if info.datatype in (kit.layer("Metal1.pin")[1], kit.layer("Metal1.text")[1]):
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in source.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.polygon
                if not ties and (info.layer, info.datatype) == contact and in_tie_row(polygon.bbox()):
                    continue
                self.cell.shapes(target).insert(polygon.transformed(shift))

    def embed(self, part: "Drawing", x: float, mirrored=False):
        """Copy another drawing's shapes at x, less its boundary, pin shapes and labels.

        A mirrored part is flipped about its vertical centre line, so its
        right edge comes to x.
        """
        shift = db.Trans(db.Trans.M90, um(x + part.width), 0) if mirrored else db.Trans(um(x), 0)
        skipped = {kit.layer("prBoundary")} | {kit.layer(f"{metal}.pin") for metal in METALS}
        for index in part.layout.layer_indexes():
            info = part.layout.get_info(index)
            if (info.layer, info.datatype) in skipped:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in part.cell.shapes(index).each():
                if not shape.is_text():
                    self.cell.shapes(target).insert(shape.polygon.transformed(shift))

    def write(self, path):
        self.cell.write(str(path))


def in_tie_row(box: "db.Box") -> bool:
    """True for a shape wholly inside a rail, beyond the transistors' reach."""
    rail = um(row.RAIL_WIDTH) // 2
    return box.top < rail or box.bottom > um(row.HEIGHT) - rail


def on_grid(value: float) -> float:
    """The nearest point of the kit's drawing grid."""
    step = kit.rule("grid")
    return round(round(value / step) * step, 4)


def metal_width(layer: str) -> float:
    return kit.rule("M1_a") if layer == "Metal1" else kit.rule("Mn_a")


def via_size(level: int) -> float:
    return kit.rule("V1_a") if level == 1 else kit.rule("Vn_a")


def pad_size(metal: str, via: float):
    """Landing pad for a lone via: enclosed on every side as an endcap, and big enough in area."""
    if metal == "Metal1":
        endcap, area = kit.rule("V1_c1"), kit.rule("M1_d")
    else:
        endcap, area = kit.rule("Vn_c1"), kit.rule("Mn_d")
    side = via + 2 * endcap
    height = max(side, area / side)
    return side, round(height + 0.005, 2)


# FLEXCELL GATES
@functools.cache
def flexcells():
    """c4m-flexcell gates on the template's canvas, exported to KLayout once."""
    from pdkmaster.design import library as pdklibrary
    from pdkmaster.io.klayout import export2db, merge
    from c4m.flexcell import factory as flexcell
    from c4m.pdk.ihpsg13g2 import pdkmaster as kitmaster

    from . import gates

    canvas = row.canvas()
    library = pdklibrary.RoutingGaugeLibrary(
        name="hevel_flexcell", tech=kitmaster.tech, routinggauge=canvas.routinggauge)
    factory = flexcell.StdCellFactory(
        lib=library, cktfab=kitmaster.cktfab, layoutfab=kitmaster.layoutfab, canvas=canvas)
    factory.inv(drive=0)
    factory.inv(drive=1)
    factory.nor(drive=1)
    factory.getcreate_cell(name="tinv_x0", cell_class=gates.ClockedInverter)
    for steps in range(1, 61):
        factory.fill(well_tie=True, width=steps)
    for cell in library.cells:
        cell.layout
    merge(library)
    exported = export2db(library, gds_layers=kitmaster.gds_layers, merge=False, add_pin_label=True)
    return exported, {cell.name: cell for cell in exported.each_cell()}


def flexcell(name: str) -> "db.Cell":
    _, cells = flexcells()
    if name not in cells:
        raise KeyError(f"c4m-flexcell made no cell {name!r}")
    return cells[name]


def flexcell_pins(name: str) -> dict:
    """Pin name to its Metal1 pin boxes (um) of a flexcell gate."""
    cell = flexcell(name)
    layout = cell.layout()
    pin_layer = layout.find_layer(*kit.layer("Metal1.pin"))
    boxes = [shape.box for shape in cell.shapes(pin_layer).each() if shape.is_box()]
    result = {}
    for shape in cell.shapes(pin_layer).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        for box in boxes:
            if box.contains(point):
                result.setdefault(shape.text.string, []).append(
                    (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU))
    return result


def tie_background(drawing: Drawing, x: float, width: float):
    """Rail ties, NWell and implants across a stretch of the row."""
    steps = round(width / row.GRID)
    if abs(steps * row.GRID - width) > 1e-9 or steps < 1:
        raise ValueError(f"tie stretch of {width} um is off the grid")
    while steps > 0:
        part = min(steps, 60)
        drawing.place(flexcell(f"tie_w{part}" if part > 1 else "tie"), x, ties=True)
        x += part * row.GRID
        steps -= part
