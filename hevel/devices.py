import functools
import math
from dataclasses import dataclass

from . import kit, row
from .layout import Drawing

# PMOS BAND
# Lowest and highest PMOS active edge, as c4m-flexcell draws them on the same canvas.
PMOS_BOTTOM = 2.97
PMOS_TOP = 4.42


@dataclass
class Mos:
    gate_x: float           # centre of the gates
    length: float
    bottom: float
    top: float
    left_x: float           # contact column centres
    right_x: float
    contacts: list          # contact centre heights
    columns: list = None    # every contact column of a fingered device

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
    return series(drawing, [gate_x], length, width, bottom, gaps, below, poly_down, poly_up)


def series(drawing: Drawing, gates, length, width, bottom, gaps=None, below=None, poly_down=0.0, poly_up=0.0):
    """Transistors in series on one active, gates at the x given, contacted at both ends only.

    The diffusion between two gates is shared and left without contacts.
    """
    gaps = (kit.rule("Cnt_f"), kit.rule("Cnt_f")) if gaps is None else gaps
    contact, enclosure = kit.rule("Cnt_a"), kit.rule("Cnt_c")
    if width < contact + 2 * enclosure - 1e-9:
        raise ValueError(f"{drawing.name}: a {width} um wide transistor cannot hold a contact")
    for first, second in zip(gates, gates[1:]):
        if second - first < length + kit.rule("Gat_b") - 1e-9:
            raise ValueError(f"{drawing.name}: gates at {first} and {second} um are closer than Gat.b")
    top = bottom + width
    left = gates[0] - length / 2 - gaps[0] - contact - enclosure
    right = gates[-1] + length / 2 + gaps[1] + contact + enclosure
    drawing.box("Activ", left, bottom, right, top)
    cap = kit.rule("Gat_c")
    for gate_x in gates:
        drawing.box("GatPoly", gate_x - length / 2, bottom - cap - poly_down,
                    gate_x + length / 2, top + cap + poly_up)

    heights = contact_heights(drawing, gates[0], bottom, top, below)
    left_x = gates[0] - length / 2 - gaps[0] - contact / 2
    right_x = gates[-1] + length / 2 + gaps[1] + contact / 2
    for x in (left_x, right_x):
        for y in heights:
            drawing.centred("Cont", x, y, contact, contact)
    centre = gates[0] if len(gates) == 1 else round((gates[0] + gates[-1]) / 2, 4)
    return Mos(centre, length, bottom, top, round(left_x, 4), round(right_x, 4), heights)


def contact_heights(drawing: Drawing, gate_x, bottom, top, below=None):
    """Centre heights of one contact column across an active, none above below."""
    contact, enclosure, space = kit.rule("Cnt_a"), kit.rule("Cnt_c"), kit.rule("Cnt_b")
    lowest = bottom + enclosure
    highest = top - enclosure if below is None else min(top - enclosure, below)
    pitch = contact + space
    count = int((highest - lowest + space) / pitch + 1e-9)
    if count < 1:
        raise ValueError(f"{drawing.name}: no contact fits the transistor at {gate_x} um")
    first = lowest + (highest - lowest - (count * contact + (count - 1) * space)) / 2 + contact / 2
    return [round(first + index * pitch, 4) for index in range(count)]


def finger_pitch(length):
    """Gate pitch of fingers with a contact column in every diffusion between them."""
    return round(length + 2 * kit.rule("Cnt_f") + kit.rule("Cnt_a"), 4)


def fingers(drawing: Drawing, gates, length, width, bottom, below=None, poly_up=0.0):
    """Parallel fingers on one active, gates at the x given, a contact column in every diffusion.

    The columns alternate between the two terminals, starting from the
    left. Returns a Mos whose columns list every contact column.
    """
    contact, enclosure = kit.rule("Cnt_a"), kit.rule("Cnt_c")
    if width < contact + 2 * enclosure - 1e-9:
        raise ValueError(f"{drawing.name}: a {width} um wide transistor cannot hold a contact")
    pitch = finger_pitch(length)
    for first, second in zip(gates, gates[1:]):
        if abs(second - first - pitch) > 1e-6:
            raise ValueError(f"{drawing.name}: fingers at {first} and {second} um are not {pitch} um apart")
    gap = kit.rule("Cnt_f")
    top = bottom + width
    left = gates[0] - length / 2 - gap - contact - enclosure
    right = gates[-1] + length / 2 + gap + contact + enclosure
    drawing.box("Activ", left, bottom, right, top)
    cap = kit.rule("Gat_c")
    for gate_x in gates:
        drawing.box("GatPoly", gate_x - length / 2, bottom - cap, gate_x + length / 2, top + cap + poly_up)

    heights = contact_heights(drawing, gates[0], bottom, top, below)
    columns = [round(gates[0] - length / 2 - gap - contact / 2 + index * pitch, 4) for index in range(len(gates) + 1)]
    for x in columns:
        for y in heights:
            drawing.centred("Cont", x, y, contact, contact)
    centre = gates[0] if len(gates) == 1 else round((gates[0] + gates[-1]) / 2, 4)
    return Mos(centre, length, bottom, top, columns[0], columns[-1], heights, columns)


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
# The Metal5 plates stay this far inside the row edges and from each other,
# so a mirrored row's plate is 0.24 um away, past Mn.b.
PLATE_MARGIN = 0.12


def round_up(value, step=0.01):
    return round(math.ceil(round(value / step, 6)) * step, 4)


def mim_capacitance(width, length):
    """cap_cmim at tt from the kit's model (fF): area term plus edge term."""
    area, edge = kit.mim_model()
    return area * width * length + 2 * edge * (width + length)


def longest_mim():
    """MIM length the row allows inside a plate of full height."""
    return round(row.HEIGHT - 2 * kit.rule("Mim_c") - 2 * plate_margin(), 4)


@functools.cache
def mim_unit(unit_ff):
    """MIM rectangle (width, length in um) of a unit coupling capacitor.

    The longest length the row allows is kept, and the width is solved.
    Where that width is under MIM.a, the width is MIM.a and the length is
    solved instead. Both are rounded up to 0.01 um.
    """
    if isinstance(unit_ff, bool) or not isinstance(unit_ff, (int, float)) or not math.isfinite(unit_ff) \
            or unit_ff <= 0:
        raise ValueError(f"a MIM unit of {unit_ff!r} fF is not a positive capacitance")
    area, edge = kit.mim_model()
    least = kit.rule("Mim_a")
    length = longest_mim()
    width = round_up((unit_ff - 2 * edge * length) / (area * length + 2 * edge))
    if width < least:
        width = least
        length = round_up((unit_ff - 2 * edge * width) / (area * width + 2 * edge))
        shortest = max(least, round_up(kit.rule("Mim_f") / width))
        if length < shortest:
            raise ValueError(f"a MIM unit of {unit_ff} fF is under the smallest legal rectangle, "
                             f"{width:.2f} x {shortest:.2f} um ({mim_capacitance(width, shortest):.2f} fF)")
    if width * length > kit.rule("Mim_g"):
        raise ValueError(f"a MIM unit of {unit_ff} fF is over the largest MIM area of {kit.rule('Mim_g')} um2")
    return width, length


def plate_margin():
    if 2 * PLATE_MARGIN < kit.rule("Mn_b") - 1e-9:
        raise ValueError("the plate margin leaves too little Metal5 space to a mirrored row")
    return PLATE_MARGIN


def unit_pitch(unit):
    width, _ = unit
    return round(width + 2 * kit.rule("Mim_c") + 2 * plate_margin(), 4)


def top_keepout():
    """TopMetal1 stays this far inside every cell edge, so neighbours meet TM1.b."""
    return kit.rule("TM1_b") / 2


def island_width():
    return kit.rule("TV1_a") + 2 * kit.rule("TV1_c")


def island_centre(units: int, unit):
    """x of the floating-gate island right of a MIM array of this many units."""
    island_left = plate_margin() + units * unit_pitch(unit) - 2 * plate_margin() + kit.rule("Mn_b")
    return round(island_left + island_width() / 2, 4)


def array_width(units: int, unit):
    """Cell width that holds a MIM array of this many units and the floating-gate island."""
    island_left = plate_margin() + units * unit_pitch(unit) - 2 * plate_margin() + kit.rule("Mn_b")
    via_right = island_left + island_width() / 2 + kit.rule("TV1_a") / 2
    return row.snap(via_right + kit.rule("TV1_d") + top_keepout())


@dataclass
class Array:
    plates: dict            # net to list of (x1, x2) Metal5 plate spans
    island_x: float         # centre of the floating-gate island
    island_y: float


def mim_array(drawing: Drawing, nets: list, island_y: float, unit, offset=0.0):
    """Units left to right, one net each; neighbours of one net share a Metal5 plate.

    Every top plate joins one TopMetal1 strip across the middle of the row,
    the floating gate, which comes down through TopVia1 onto a Metal5 island
    right of the array. The plates keep their full height whatever the unit,
    and a shorter MIM is centred on its plate. The array starts at offset.
    """
    width, length = unit
    margin, pitch, enclosure = plate_margin(), unit_pitch(unit), kit.rule("Mim_c")
    height = row.HEIGHT
    plates = {}
    runs = []
    for index, net in enumerate(nets):
        left = offset + margin + index * pitch
        if runs and runs[-1][0] == net:
            runs[-1][2] = left + pitch - 2 * margin
        else:
            runs.append([net, left, left + pitch - 2 * margin])
    for net, x1, x2 in runs:
        drawing.box("Metal5", x1, margin, x2, height - margin)
        plates.setdefault(net, []).append((x1, x2))

    # The floating gate's metal is kept to one TopMetal1 strip, because the
    # kit's antenna rule Ant.b holds its area to 200 times the neuron
    # inverter's gate area and no diode may leak into the gate.
    via = kit.rule("TV1_a")
    strip = max(kit.rule("TM1_a"), via + 2 * kit.rule("TV1_d"))
    mim_bottom = margin + enclosure + (longest_mim() - length) / 2
    mim_top = mim_bottom + length
    if island_y - via / 2 < mim_bottom + kit.rule("Mim_d") or island_y + via / 2 > mim_top - kit.rule("Mim_d"):
        raise ValueError(f"{drawing.name}: the TopVia1 row at {island_y} um does not fit a MIM of {width} x {length} um")
    for index in range(len(nets)):
        x1 = offset + margin + index * pitch + enclosure
        drawing.box("MIM", x1, mim_bottom, x1 + width, mim_top)
        drawing.centred("Vmim", x1 + width / 2, island_y, via, via)

    island_left = offset + margin + len(nets) * pitch - 2 * margin + kit.rule("Mn_b")
    island_x = island_left + island_width() / 2
    drawing.centred("Metal5", island_x, island_y, island_width(), island_width())
    drawing.centred("TopVia1", island_x, island_y, via, via)
    drawing.box("TopMetal1", offset + top_keepout(), island_y - strip / 2,
                island_x + via / 2 + kit.rule("TV1_d"), island_y + strip / 2)
    return Array(plates, round(island_x, 4), island_y)
