from dataclasses import dataclass

from . import kit, row
from .layout import Drawing

# PMOS BAND
# Lowest PMOS active edge, as c4m-flexcell draws it on the same canvas.
PMOS_BOTTOM = 2.97


@dataclass
class Mos:
    gate_x: float
    length: float
    bottom: float
    top: float
    left_x: float           # contact column centres
    right_x: float
    contacts: list          # contact centre heights

    @property
    def strip_bottom(self):
        return self.contacts[0] - kit.rule("Cnt_a") / 2 - kit.rule("M1_c1")

    @property
    def strip_top(self):
        return self.contacts[-1] + kit.rule("Cnt_a") / 2 + kit.rule("M1_c1")


def mos(drawing: Drawing, gate_x, length, width, bottom, gaps=None, below=None, poly_down=0.0, poly_up=0.0):
    """One transistor finger with a contact column on each side.

    gaps holds the contact-to-gate space on the left and the right side.
    Contacts keep below the height given, so a signal strip clears the
    rail above. The well and implant come from the tie background. Poly
    runs the end cap past the active, plus poly_down and poly_up where a
    pad is reached.
    """
    gaps = (kit.rule("Cnt_f"), kit.rule("Cnt_f")) if gaps is None else gaps
    contact, enclosure, space = kit.rule("Cnt_a"), kit.rule("Cnt_c"), kit.rule("Cnt_b")
    if width < contact + 2 * enclosure - 1e-9:
        raise ValueError(f"{drawing.name}: a {width} um wide transistor cannot hold a contact")
    top = bottom + width
    left = gate_x - length / 2 - gaps[0] - contact - enclosure
    right = gate_x + length / 2 + gaps[1] + contact + enclosure
    drawing.box("Activ", left, bottom, right, top)
    cap = kit.rule("Gat_c")
    drawing.box("GatPoly", gate_x - length / 2, bottom - cap - poly_down,
                gate_x + length / 2, top + cap + poly_up)

    lowest = bottom + enclosure
    highest = top - enclosure if below is None else min(top - enclosure, below)
    pitch = contact + space
    count = int((highest - lowest + space) / pitch + 1e-9)
    if count < 1:
        raise ValueError(f"{drawing.name}: no contact fits the transistor at {gate_x} um")
    first = lowest + (highest - lowest - (count * contact + (count - 1) * space)) / 2 + contact / 2
    heights = [round(first + index * pitch, 4) for index in range(count)]
    left_x = gate_x - length / 2 - gaps[0] - contact / 2
    right_x = gate_x + length / 2 + gaps[1] + contact / 2
    for x in (left_x, right_x):
        for y in heights:
            drawing.centred("Cont", x, y, contact, contact)
    return Mos(gate_x, length, bottom, top, round(left_x, 4), round(right_x, 4), heights)


def strip_width():
    return kit.rule("V1_a") + 2 * kit.rule("V1_c")


def strip(drawing: Drawing, x, y1, y2):
    """Metal1 column over a contact column, wide enough to take Via1."""
    drawing.box("Metal1", x - strip_width() / 2, y1, x + strip_width() / 2, y2)


def gate_pad_side():
    side = max(kit.rule("M1_d") ** 0.5, kit.rule("V1_a") + 2 * kit.rule("V1_c1"))
    return round(side + 0.005, 2)


def gate_pad(drawing: Drawing, x, y):
    """Poly pad with its contact and a Metal1 pad large enough for a via."""
    contact = kit.rule("Cnt_a")
    poly = contact + 2 * kit.rule("Cnt_d")
    drawing.centred("GatPoly", x, y, poly, poly)
    drawing.centred("Cont", x, y, contact, contact)
    side = gate_pad_side()
    drawing.centred("Metal1", x, y, side, side)
    return side


# MIM ARRAY
def mim_unit():
    """Unit coupling capacitor of 10 fF, as drawn (um)."""
    return 1.65, 3.87


def plate_margin():
    width, length = mim_unit()
    margin = (row.HEIGHT - length - 2 * kit.rule("Mim_c")) / 2
    if 2 * margin < kit.rule("Mn_b") - 1e-9:
        raise ValueError("the MIM unit leaves too little Metal5 space to a mirrored row")
    return round(margin, 4)


def unit_pitch():
    width, _ = mim_unit()
    return round(width + 2 * kit.rule("Mim_c") + 2 * plate_margin(), 4)


def top_keepout():
    """TopMetal1 stays this far inside every cell edge, so neighbours meet TM1.b."""
    return kit.rule("TM1_b") / 2


def island_width():
    return kit.rule("TV1_a") + 2 * kit.rule("TV1_c")


def array_width(units: int):
    """Cell width that holds a MIM array of this many units and the floating-gate island."""
    island_left = plate_margin() + units * unit_pitch() - 2 * plate_margin() + kit.rule("Mn_b")
    via_right = island_left + island_width() / 2 + kit.rule("TV1_a") / 2
    return row.snap(via_right + kit.rule("TV1_d") + top_keepout())


@dataclass
class Array:
    plates: dict            # net to list of (x1, x2) Metal5 plate spans
    island_x: float         # centre of the floating-gate island
    island_y: float


def mim_array(drawing: Drawing, nets: list, island_y: float):
    """Units left to right, one net each; neighbours of one net share a Metal5 plate.

    Every top plate joins one TopMetal1 plate, the floating gate, which comes
    down through TopVia1 onto a Metal5 island right of the array.
    """
    width, length = mim_unit()
    margin, pitch, enclosure = plate_margin(), unit_pitch(), kit.rule("Mim_c")
    height = row.HEIGHT
    plates = {}
    runs = []
    for index, net in enumerate(nets):
        left = margin + index * pitch
        if runs and runs[-1][0] == net:
            runs[-1][2] = left + pitch - 2 * margin
        else:
            runs.append([net, left, left + pitch - 2 * margin])
    for net, x1, x2 in runs:
        drawing.box("Metal5", x1, margin, x2, height - margin)
        plates.setdefault(net, []).append((x1, x2))

    keepout = top_keepout()
    via, via_space = kit.rule("TV1_a"), kit.rule("TV1_b")
    bottom = max(margin + enclosure + kit.rule("Mim_d"), keepout + kit.rule("TV1_d"))
    top = min(height - margin - enclosure - kit.rule("Mim_d"), height - keepout - kit.rule("TV1_d"))
    count = int((top - bottom + via_space) / (via + via_space) + 1e-9)
    start = bottom + (top - bottom - (count * via + (count - 1) * via_space)) / 2
    for index in range(len(nets)):
        x1 = margin + index * pitch + enclosure
        drawing.box("MIM", x1, margin + enclosure, x1 + width, height - margin - enclosure)
        for via_row in range(count):
            y = start + via_row * (via + via_space)
            drawing.box("Vmim", x1 + (width - via) / 2, y, x1 + (width + via) / 2, y + via)

    island_left = margin + len(nets) * pitch - 2 * margin + kit.rule("Mn_b")
    island_x = island_left + island_width() / 2
    drawing.centred("Metal5", island_x, island_y, island_width(), island_width())
    drawing.centred("TopVia1", island_x, island_y, via, via)
    drawing.box("TopMetal1", keepout, keepout,
                island_x + via / 2 + kit.rule("TV1_d"), height - keepout)
    return Array(plates, round(island_x, 4), island_y)
