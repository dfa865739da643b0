import functools
from dataclasses import dataclass

from .. import kit, layout, library, row
from ..layout import Drawing
from .common import rails

# WIDTHS IN GRID STEPS
# The tap's least width holds every column track of row.py with half
# a Metal2 space to spare, so a slice's left end tap lies under all of them.
TAP_LEAST_STEPS = 9


def checked_steps(name: str, steps, least: int = 1) -> int:
    if steps is None:
        raise ValueError(f"{name}: no width given; give it in {row.GRID} um grid steps")
    if isinstance(steps, bool) or not isinstance(steps, int):
        raise ValueError(f"{name}: width {steps!r} is not a whole number of {row.GRID} um grid steps")
    if steps < least:
        raise ValueError(f"{name}: {steps} grid steps ({steps * row.GRID:.2f} um) is below "
                         f"the least width of {least} steps ({least * row.GRID:.2f} um)")
    return steps


# CANVAS TIE ROWS
@dataclass
class TieRows:
    vss: tuple              # tie active heights under each rail
    vdd: tuple
    inset: float            # tie active from a cell side
    vss_implant: tuple      # pSD heights over the substrate tie
    pmos_implant: tuple     # pSD heights over the PMOS band
    implant_overhang: float # pSD past a cell side
    nwell_top: float
    nwell_overhang: float   # NWell past a cell side


@functools.cache
def tie_rows() -> TieRows:
    """The tie rows as c4m-flexcell draws them in every gate, read from its two-step tie."""
    cell = layout.flexcell("tie_w2")
    source = cell.layout()

    def boxes(name):
        index = source.find_layer(*kit.layer(name))
        found = [] if index is None else [shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()]
        return sorted((box.left * layout.DBU, box.bottom * layout.DBU, box.right * layout.DBU, box.top * layout.DBU)
                      for box in found)

    active, implant, nwell = boxes("Activ"), boxes("pSD"), boxes("NWell")
    if len(active) != 2 or len(implant) != 2 or len(nwell) != 1:
        raise ValueError("c4m-flexcell's tie_w2 no longer has two tie actives, two pSD bands and one NWell")
    by_height = sorted(active, key=lambda box: box[1])
    bands = sorted(implant, key=lambda box: box[1])
    return TieRows(
        vss=(by_height[0][1], by_height[0][3]), vdd=(by_height[1][1], by_height[1][3]),
        inset=round(by_height[0][0], 4),
        vss_implant=(bands[0][1], bands[0][3]), pmos_implant=(bands[1][1], bands[1][3]),
        implant_overhang=round(-bands[0][0], 4),
        nwell_top=nwell[0][3], nwell_overhang=round(-nwell[0][0], 4),
    )


def closed_inset() -> float:
    """Tie active inset from a closed side, where the NWell stops at the cell edge."""
    return max(kit.rule("NW_e"), kit.rule("Act_b") / 2, kit.rule("pSD_c1"))


def tie_contacts(drawing: Drawing, x1, x2, y1, y2, margin):
    """Contacts centred along a tie, as many as fit between x1 and x2 less the margin."""
    contact, space = kit.rule("Cnt_a"), kit.rule("Cnt_b")
    pitch = contact + space
    room = x2 - x1 - 2 * margin
    count = int((room + space) / pitch + 1e-9)
    if count < 1:
        raise ValueError(f"{drawing.name}: a {x2 - x1:.3f} um tie holds no contact")
    first = x1 + margin + (room - (count * contact + (count - 1) * space)) / 2 + contact / 2
    for index in range(count):
        drawing.centred("Cont", first + index * pitch, (y1 + y2) / 2, contact, contact)


def tie_pair(drawing: Drawing, x1, x2, contacts=None):
    """Substrate tie under VSS and NWell tie under VDD, both from x1 to x2.

    Contacts fill the ties, or only the span given, half a contact space
    clear of its ends.
    """
    rows = tie_rows()
    for y1, y2 in (rows.vss, rows.vdd):
        drawing.box("Activ", x1, y1, x2, y2)
        if contacts is None:
            tie_contacts(drawing, x1, x2, y1, y2, kit.rule("Cnt_c"))
        else:
            tie_contacts(drawing, *contacts, y1, y2, kit.rule("Cnt_b") / 2)


# TAP
def tap(steps=TAP_LEAST_STEPS):
    """Row-end tap, closed on both sides so that it stands at either end in any flip.

    NWell and pSD stop at the cell edges and the ties keep back from them,
    so nothing of the tap's own lies past its sides. A row cell's NWell
    and pSD overhangs merge with the tap's from the inner side.
    """
    steps = checked_steps("hevel_tap", steps, TAP_LEAST_STEPS)
    width = round(steps * row.GRID, 3)
    drawing = Drawing("hevel_tap", width)
    rows = tie_rows()
    inset = closed_inset()

    tie_pair(drawing, inset, width - inset)
    drawing.box("pSD", 0, rows.vss_implant[0], width, rows.vss_implant[1])
    drawing.box("NWell", 0, row.WELL_EDGE, width, rows.nwell_top)
    rails(drawing)
    drawing.lef_class = "CORE WELLTAP"
    return drawing


# FILL
def fill(steps):
    """Rails and ties only.

    One step is too narrow for a contacted tie that keeps the canvas's
    active inset from both sides. The one-step fill therefore runs its ties
    past both sides, as far as a closed tap side holds its own back, so they
    merge with the ties of any neighbour, tap or gate.
    """
    steps = checked_steps("hevel_fill", steps)
    name = f"hevel_fill_{steps}"
    sizes = [library.cell(other).arguments[0] for other in library.names(kind="fill")]
    if steps not in sizes:
        raise ValueError(f"no fill cell of {steps} grid steps; the library has {', '.join(map(str, sizes))}")
    width = round(steps * row.GRID, 3)
    drawing = Drawing(name, width)
    if steps > 1:
        layout.tie_background(drawing, 0.0, width)
    else:
        bridge(drawing, width)
    rails(drawing)
    drawing.lef_class = "CORE SPACER"
    return drawing


def bridge(drawing: Drawing, width: float):
    rows = tie_rows()
    reach = closed_inset()
    tie_pair(drawing, -reach, width + reach, contacts=(0.0, width))

    # implant and well keep the canvas's margins around the longer ties
    implant = reach + rows.inset + rows.implant_overhang
    drawing.box("pSD", -implant, rows.vss_implant[0], width + implant, rows.vss_implant[1])
    drawing.box("pSD", -rows.implant_overhang, rows.pmos_implant[0],
                width + rows.implant_overhang, rows.pmos_implant[1])
    well = reach + rows.inset + rows.nwell_overhang
    drawing.box("NWell", -well, row.WELL_EDGE, width + well, rows.nwell_top)

