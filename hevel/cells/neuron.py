import math
import re
from dataclasses import dataclass, fields, replace

from .. import devices, kit, layout, row
from ..devices import PMOS_BOTTOM, PMOS_TOP
from ..layout import Drawing
from .assembly import (PlacedPart, bare_via, landing_stack, metal3_riser,
                       narrow_landing, straight_wire, wire_overhang)
from .buffers import rbuf_1, rbuf_2
from .common import INV, NOR2, edge_wire, gate_width, m2_link, pin_centre, rails, signal_bottom, signal_top, via_reach

# INPUT DRIVERS
# (first gate, its input pin), (second gate, the pin the first one drives)
DRIVER_GATES = {
    "or": ((NOR2, "i0"), (INV, "i")),
    "and": ((INV, "i"), (NOR2, "i0")),
}
DRIVES = (1, 2)             # X1 gates in parallel for each gate of a driver


# DESIGN POINT
@dataclass(frozen=True)
class DesignPoint:
    """Unit capacitance, neuron inverter and SW1 of the core (fF and um)."""
    unit_ff: float
    length: float           # neuron inverter
    nmos_width: float
    pmos_width: float
    switch_count: int       # SW1 NMOS in series
    switch_width: float
    switch_length: float
    drive: int = 1          # 2 doubles the input drivers, the SW2 selectors and the pre-inverter's rbuf

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise ValueError(f"design point: {field.name} is {value!r}, not a positive number")
        if not isinstance(self.switch_count, int):
            raise ValueError(f"design point: switch_count is {self.switch_count!r}, not a whole number")
        if not isinstance(self.drive, int) or self.drive not in DRIVES:
            raise ValueError(f"design point: drive is {self.drive!r}, not one of {DRIVES}")


# VARIANTS
# Named hevel_nvl_u{unit}_{size}, with _{stack} for a stacked SW1, and
# hevel_calsw_{stack}. Each PMOS width gives a trip point within 1 mV of
# VDD/2 in a DC scan of the bare inverter at tt and 1.2 V, drawn with the
# fingers of its layout (ng).
VARIANT_UNITS_FF = (5, 10, 20)
INVERTER_SIZES = {          # tag: length, NMOS width, PMOS width
    "l13n30": (0.13, 0.30, 0.43),
    "l13n60": (0.13, 0.60, 0.80),
    "l13n120": (0.13, 1.20, 1.60),
    "l13n240": (0.13, 2.40, 3.285),
    "l20n30": (0.20, 0.30, 1.00),
    "l30n30": (0.30, 0.30, 1.45),
}

# The library's cells, at the point that the core speed study chose: 10 fF units
# and the l13n120 neuron inverter (note "NVL design study").
LIBRARY_POINT = DesignPoint(unit_ff=10, length=0.13, nmos_width=1.20, pmos_width=1.60,
                            switch_count=1, switch_width=0.30, switch_length=0.13)
SWITCH_STACKS = {           # tag: SW1 NMOS in series, their width
    "s2n45": (2, 0.45),
}
DRIVE_TAG = "x2"            # last tag of a variant at drive 2

# CALIBRATION SWITCHES
TG_L = 0.13
TG_WN = 0.40                # one finger; drive 2 draws two of each
TG_WP = 0.80
TG_GAP = 0.35               # contact to gate
TG_GAP_X2 = 0.45            # wider, so the pads of neighbouring gates keep Mn.b

# SWITCH HEIGHTS
SW1_PAD_Y = 2.20
SW1_GATE_PIN_TOP = 3.00  # Metal1 pin up from the SW1 gate pad
SW1_FG_REACH = 0.25     # SW1's FG strip past its Via1
TG_N_PAD_Y = 1.99       # NMOS gate pads of the SW2 selector
TG_P_PAD_Y = 2.86
TG_P_BOTTOM = 3.17      # PMOS active of the SW2 selector
G_STRIP_OVERLAP = 0.10  # G strip down onto the middle column's strip
D1_JOIN_Y = 1.50        # Metal4 between the D1 columns at drive 2

# SIGNAL HEIGHTS
LOCAL_Y = 1.60          # Metal2 between the two gates of a driver
SW2_Y = 2.90            # Metal2 to every driver's SW2 input
STACK_Y = 3.60          # driver output stacks from Metal1 to Metal4
DROP_Y = 2.25           # a driver output stack that a wire passes over at STACK_Y
HIGH_TRACK = 4.61       # Metal4 plate wires that pass other stacks
LOW_TRACK = 0.70
IN_Y = 2.25             # Metal2 between the two first gates of a driver at drive 2
ISLAND_CLEARANCE = 1.00 # last gate's right edge to the island at drive 2


def plate_target(plates, net, x):
    """x of the Via4 onto a plate of the net for a stack at x, which is x itself over the plate."""
    spans = plates[net]
    margin = layout.via_size(4) / 2 + kit.rule("Vn_c1") + kit.rule("Mn_a")
    if any(span[0] + margin <= x <= span[1] - margin for span in spans):
        return x
    x1, x2 = min(spans, key=lambda span: min(abs(span[0] - x), abs(span[1] - x)))
    return min(max(x, x1 + margin), x2 - margin)


def plate_via(drawing: Drawing, plates, net, x, y, track_y):
    """Metal4 from a stack at (x, y) onto a Metal5 plate of the net, on its own track."""
    target = plate_target(plates, net, x)
    if target == x and track_y == y:
        drawing.via(4, x, y, lower=False, upper=False)
        return
    side, height = layout.pad_size("Metal4", layout.via_size(4))
    if track_y == y:
        # one bar of pad height, so the two pads leave no notch
        drawing.box("Metal4", min(x, target) - side / 2, y - height / 2, max(x, target) + side / 2, y + height / 2)
    elif track_y in (HIGH_TRACK, LOW_TRACK):
        # No pad on the outer tracks, because a pad on the high track would
        # come within Mn.b of the core's C2 wire on Metal4
        drawing.wire("Metal4", [(x, y), (x, track_y), (target, track_y)])
        straight_wire(drawing, "Metal4", target, track_y, target, track_y)
        drawing.via(4, target, track_y, lower=False, upper=False)
        return
    else:
        drawing.wire("Metal4", [(x, y), (x, track_y), (target, track_y)])
    drawing.via(4, target, track_y, lower=track_y != y, upper=False)


def stack_heights(name, order, stacks, plates, feed_x):
    """Height of each driver's plate stack: STACK_Y, or DROP_Y where a wire would pass over it there.

    The wires that can pass over a stack are the Metal4 bars of other plates
    on the stack row and the feedback gate's Metal2 to the right edge. A
    bar on the lower row that passes another stack there fails.
    """
    clear = layout.pad_size("Metal4", layout.via_size(4))[0] + kit.rule("Mn_b")
    bars = {}
    for (plate, stack_x), (*_, track) in zip(stacks, order):
        if track == STACK_Y:
            target = plate_target(plates, plate, stack_x)
            bars[plate] = (min(stack_x, target), max(stack_x, target))

    def passed(plate, stack_x, runs):
        return [other for other, (x1, x2) in runs.items() if other != plate and x1 - clear < stack_x < x2 + clear]

    feedback = {None: (feed_x - layout.via_size(1) / 2 - kit.rule("Vn_c1"), math.inf)}
    heights = [DROP_Y if passed(plate, stack_x, {**bars, **feedback}) else STACK_Y for plate, stack_x in stacks]
    lower = {plate: bars[plate] for (plate, _), y in zip(stacks, heights) if y == DROP_Y and plate in bars}
    for (plate, stack_x), y in zip(stacks, heights):
        crossing = passed(plate, stack_x, lower) if y == DROP_Y else []
        if crossing:
            raise ValueError(f"{name}: the Metal4 to {crossing[0]} passes the {plate} stack on the lower row too")
    return heights


def drivers(drawing: Drawing, order, start=0.0, copies=1):
    """Input drivers gated by SW2, left to right.

    An "or" driver is NOR2(IN, SW2) then INV, so SW2 forces its plate high.
    An "and" driver is INV(IN) then NOR2(IN_N, SW2), so SW2 forces it low.
    With two copies each gate is placed twice side by side, inputs tied on
    Metal2 at IN_Y and outputs tied by the caller at the stack's height.
    Returns the plate stacks (net, x), the SW2 via points, the right end
    and, for each stack, the other output to tie to it (None for one copy).
    """
    x = start
    stacks, sw2_points, partners = [], [], []
    for kind, net, plate, _ in order:
        if kind not in DRIVER_GATES:
            raise ValueError(f"unknown driver kind {kind!r}")
        (first, input_pin), (second, link_pin) = DRIVER_GATES[kind]
        firsts = [x + index * gate_width(first) for index in range(copies)]
        seconds = [firsts[-1] + gate_width(first) + index * gate_width(second) for index in range(copies)]
        for first_x in firsts:
            drawing.place(layout.flexcell(first), first_x)
        for second_x in seconds:
            drawing.place(layout.flexcell(second), second_x)
        input_x = x + pin_centre(first, input_pin)[0]
        links = [first_x + pin_centre(first, "nq")[0] for first_x in firsts]
        m2_link(drawing, links + [second_x + pin_centre(second, link_pin)[0] for second_x in seconds], LOCAL_Y)
        nors = firsts if first == NOR2 else seconds

        _, low, high = pin_centre(first, input_pin)
        half = devices.strip_width() / 2
        drawing.pin(net, "Metal1", input_x - half, low, input_x + half, high)
        if copies > 1:
            m2_link(drawing, [first_x + pin_centre(first, input_pin)[0] for first_x in firsts], IN_Y)
        sw2_points.extend(nor_x + pin_centre(NOR2, "i1")[0] for nor_x in nors)
        outputs = [second_x + pin_centre(second, "nq")[0] for second_x in seconds]
        stacks.append((plate, outputs[-1]))
        partners.append(outputs[0] if copies > 1 else None)
        x = seconds[-1] + gate_width(second)
    return stacks, sw2_points, x, partners


def driver_width(order, copies=1) -> float:
    """Row taken by the drivers of an order."""
    return round(sum(copies * (gate_width(DRIVER_GATES[kind][0][0]) + gate_width(DRIVER_GATES[kind][1][0]))
                     for kind, *_ in order), 4)


def plate_tracks(name, stacks, plates):
    """Row of each stack's Metal4 to its plate: the stack row, or the high or low track where that would pass another stack.

    A wire on the high or low track may not pass the rise of another wire
    onto the same track.
    """
    clear = layout.pad_size("Metal4", layout.via_size(4))[0] + kit.rule("Mn_b")
    runs = {STACK_Y: [], HIGH_TRACK: [], LOW_TRACK: []}
    tracks = []
    for plate, stack_x in stacks:
        target = plate_target(plates, plate, stack_x)
        x1, x2 = min(stack_x, target), max(stack_x, target)
        others = [x for other, x in stacks if x != stack_x]
        if not any(x1 - clear < x < x2 + clear for x in others):
            tracks.append(STACK_Y)
            continue
        for track in (HIGH_TRACK, LOW_TRACK):
            if all(x2 + clear <= a or b + clear <= x1 for a, b in runs[track]):
                runs[track].append((x1, x2))
                tracks.append(track)
                break
        else:
            raise ValueError(f"{name}: no Metal4 track is free from the {plate} stack to its plate")
    return tracks


def finger_limits(pad_y=row.HEIGHT / 2):
    """Widest NMOS and PMOS finger of a neuron inverter whose gate pad is at pad_y.

    The NMOS keeps Gat.d below the poly of the pad, and the PMOS stays
    inside the band that c4m-flexcell draws.
    """
    poly = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d")
    nmos = pad_y - poly / 2 - kit.rule("Gat_d") - signal_bottom()
    step = kit.rule("grid")
    return math.floor(round(nmos / step, 6)) * step, round(PMOS_TOP - PMOS_BOTTOM, 4)


def neuron_fingers(point: DesignPoint, pad_y=row.HEIGHT / 2) -> int:
    """Fewest fingers that hold both widths of the neuron inverter, each on the kit's grid."""
    limits = finger_limits(pad_y)
    widths = (point.nmos_width, point.pmos_width)
    count = max(math.ceil(round(width / limit, 6)) for width, limit in zip(widths, limits))
    step = kit.rule("grid")
    for width in widths:
        steps = width / count / step
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"a neuron inverter of {width} um in {count} fingers is off the {step} um grid")
    return count


def neuron_reach(point: DesignPoint, pad_y=row.HEIGHT / 2) -> float:
    """How far right of its gate pad the neuron inverter's active reaches."""
    contact_column = kit.rule("Cnt_f") + kit.rule("Cnt_a") + kit.rule("Cnt_c")
    return round(neuron_gate_offset(point) + point.length / 2 + contact_column
                 + (neuron_fingers(point, pad_y) - 1) * devices.finger_pitch(point.length), 4)


def neuron_gate_offset(point: DesignPoint) -> float:
    """First gate of the neuron inverter right of its pad, so that the pad keeps M1.b to the drain strip."""
    shift = (kit.rule("M1_b") + devices.gate_pad_side() / 2 + devices.strip_width() / 2
             - point.length / 2 - kit.rule("Cnt_f") - kit.rule("Cnt_a") / 2)
    return max(shift, 0.0)


def neuron_inverter(drawing: Drawing, pad_x, pad_y, point: DesignPoint):
    """Inverter on the floating gate, its poly pad under the Metal5 island.

    The pad sits toward the source side, where the source strips are short
    and run into the rails, so it keeps M1.b to the drain strip. Wider
    inverters take more fingers to the right, their gates joined by poly
    alone between the NMOS and the PMOS. Returns the drain columns.
    """
    count = neuron_fingers(point, pad_y)
    gate_x = round(pad_x + neuron_gate_offset(point) + 0.005, 2)
    gates = [round(gate_x + index * devices.finger_pitch(point.length), 4) for index in range(count)]
    nmos_width, pmos_width = (round(width / count, 4) for width in (point.nmos_width, point.pmos_width))
    pad = devices.gate_pad_side()
    below_pad = pad_y - pad / 2 - kit.rule("M1_b") - kit.rule("M1_c1") - kit.rule("Cnt_a") / 2
    nmos = devices.fingers(drawing, gates, point.length, nmos_width, signal_bottom(), below=below_pad,
                           poly_up=PMOS_BOTTOM - signal_bottom() - nmos_width)
    pmos = devices.fingers(drawing, gates, point.length, pmos_width, PMOS_BOTTOM, below=signal_top())
    devices.gate_pad(drawing, pad_x, pad_y)
    if count > 1:
        poly = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d")
        drawing.box("GatPoly", gates[0] - point.length / 2, pad_y - poly / 2,
                    gates[-1] + point.length / 2, pad_y + poly / 2)

    # sources to the rails, drains joined on Metal2 by the caller
    for x in nmos.columns[::2]:
        devices.strip(drawing, x, row.RAIL_WIDTH / 2, nmos.strip_top)
        devices.strip(drawing, x, pmos.strip_bottom, row.HEIGHT - row.RAIL_WIDTH / 2)
    drains = nmos.columns[1::2]
    for x in drains:
        devices.strip(drawing, x, nmos.strip_bottom, max(pmos.strip_top, row.ABUT_OUT + via_reach()))
    return drains


def stage_width(units, unit, point: DesignPoint, shift=0.0):
    """Width of a weighted inverter: its array's, or more where the neuron inverter's fingers reach past it.

    The active keeps half of Act.b to the right edge, so the switch placed
    against it needs no more. The array starts at shift.
    """
    width = devices.array_width(units, unit)
    if shift:
        width = round(width + shift, 3)
    right = devices.island_centre(units, unit) + shift + neuron_reach(point) + kit.rule("Act_b") / 2
    return max(width, row.snap(round(right, 4)))


def array_shift(order, units, unit, point: DesignPoint, output_inverter=False):
    """How far right the array moves so that its island clears the gates; none at drive 1.

    At drive 2 the drivers are wider than the array, and the neuron
    inverter under the island must stay right of them.
    """
    if point.drive == 1:
        return 0.0
    gates = driver_width(order, point.drive) + (gate_width(INV) if output_inverter else 0.0)
    return max(0.0, row.snap(round(gates + ISLAND_CLEARANCE - devices.island_centre(units, unit), 4)))


def weighted_inverter(name, order, nets, feedback, point: DesignPoint, output_inverter=False):
    unit = devices.mim_unit(point.unit_ff)
    shift = array_shift(order, len(nets), unit, point, output_inverter)
    width = stage_width(len(nets), unit, point, shift)
    drawing = Drawing(name, width)
    layout.tie_background(drawing, 0.0, width)

    stacks, sw2_points, x, partners = drivers(drawing, order, copies=point.drive)
    array = devices.mim_array(drawing, nets, island_y=row.HEIGHT / 2, unit=unit, offset=shift)

    # SW2 forcing
    m2_link(drawing, sw2_points, SW2_Y)
    half = layout.metal_width("Metal2") / 2
    drawing.pin("SW2", "Metal2", sw2_points[0] - 0.1, SW2_Y - half, sw2_points[-1] + 0.1, SW2_Y + half)

    # plate stacks
    spans = array.plates[feedback]
    feed_x = spans[-1][1] - layout.pad_size("Metal2", layout.via_size(2))[0]
    if point.drive > 1:
        tracks = plate_tracks(name, stacks, array.plates)
        order = [(*entry[:-1], track) for entry, track in zip(order, tracks)]
    heights = stack_heights(name, order, stacks, array.plates, feed_x)
    for (plate, stack_x), (*_, track), y in zip(stacks, order, heights):
        drawing.stack(stack_x, y, 1, 4, bottom_pad=False)
        plate_via(drawing, array.plates, plate, stack_x, y, y if track == STACK_Y else track)
    for (_, stack_x), partner, y in zip(stacks, partners, heights):
        if partner is not None:
            m2_link(drawing, [partner, stack_x], y)

    # neuron inverter and floating gate
    drains = neuron_inverter(drawing, array.island_x, array.island_y, point)
    drain_x = drains[0]
    drawing.stack(array.island_x, array.island_y, 1, 5, bottom_pad=False, top_pad=False)
    drawing.wire("Metal2", [(array.island_x, array.island_y), (array.island_x, row.ABUT_FG)])
    edge_wire(drawing, array.island_x, row.ABUT_FG, width)
    for drain in drains:
        drawing.via(1, drain, row.ABUT_OUT, lower=False, upper=False)
    edge_wire(drawing, drain_x, row.ABUT_OUT, width)

    # output inverter
    if output_inverter:
        drawing.place(layout.flexcell(INV), x)
        input_x = x + pin_centre(INV, "i")[0]
        drawing.via(1, input_x, row.ABUT_OUT, lower=False, upper=False)
        edge_wire(drawing, input_x, row.ABUT_OUT, drain_x)
        output_x, low, high = pin_centre(INV, "nq")
        strip = devices.strip_width() / 2
        drawing.pin("Y", "Metal1", x + output_x - strip, low, x + output_x + strip, high)

    # feedback gate plate from the right edge
    edge_wire(drawing, feed_x, row.ABUT_G, width)
    drawing.stack(feed_x, row.ABUT_G, 2, 4, bottom_pad=False)
    drawing.via(4, feed_x, row.ABUT_G, lower=False, upper=False)

    # abutment pins and rails
    drawing.directions.update(FG="INOUT", OUT="OUTPUT", Y="OUTPUT")
    stub = layout.pad_size("Metal2", layout.via_size(1))[1]
    for net, y in (("FG", row.ABUT_FG), ("OUT", row.ABUT_OUT), (feedback, row.ABUT_G)):
        drawing.pin(net, "Metal2", width - stub, y - half, width, y + half)
    rails(drawing)
    return drawing


def preinv(point: DesignPoint = LIBRARY_POINT, name="hevel_preinv"):
    order = [("or", "C1", "P_C1", STACK_Y), ("or", "C2", "P_C2", STACK_Y),
             ("and", "A", "P_A", STACK_Y), ("and", "B", "P_B", STACK_Y)]
    nets = ["P_C1", "P_C2", "P_C2", "P_A", "P_B", "G5"]
    return weighted_inverter(name, order, nets, "G5", point)


def maininv(point: DesignPoint = LIBRARY_POINT, name="hevel_maininv"):
    order = [("or", "C2", "P_C2", STACK_Y), ("or", "C3", "P_C3", STACK_Y),
             ("and", "A", "P_A", STACK_Y), ("and", "B", "P_B", STACK_Y)]
    nets = ["P_C2", "P_C3", "P_A", "P_B", "G3", "G3", "G3"]
    return weighted_inverter(name, order, nets, "G3", point, output_inverter=True)


def calsw(point: DesignPoint = LIBRARY_POINT, name="hevel_calsw"):
    """SW1 from FG to OUT, the SW2 selector onto G, and the local SW2 complement.

    SW1 is the point's stack of NMOS in series, sharing the diffusion
    between them, with one gate pad over the middle of the stack. At drive
    2 the selector is drawn twice, mirrored about D0.
    """
    gap_far = 0.30
    tg_gap = TG_GAP if point.drive == 1 else TG_GAP_X2
    contact = kit.rule("Cnt_a")
    strip = devices.strip_width() / 2
    half = layout.metal_width("Metal2") / 2

    # SW1
    first_gate = 0.70
    length = point.switch_length
    gates = [round(first_gate + index * (length + kit.rule("Gat_b")), 4) for index in range(point.switch_count)]
    sw1_x2 = gates[-1] + length / 2 + gap_far + contact / 2
    tg_reach = TG_L / 2 + tg_gap + contact / 2
    x0 = sw1_x2 + contact / 2 + kit.rule("Cnt_c") + kit.rule("Act_b") + kit.rule("Cnt_c") + contact / 2
    x0 = max(x0, sw1_x2 + 2 * strip + kit.rule("M1_b"))
    x0 = round(x0 + 0.005, 2)
    columns = [round(x0 + index * tg_reach, 4) for index in range(4 * point.drive + 1)]
    tg_right = columns[-1] + contact / 2 + kit.rule("Cnt_c")
    inv_x = row.snap(tg_right + kit.rule("Act_b"))
    width = inv_x + gate_width(INV)
    drawing = Drawing(name, width)
    layout.tie_background(drawing, 0.0, width)

    bottom = signal_bottom()
    sw1 = devices.series(drawing, gates, length, point.switch_width, bottom, gaps=(kit.rule("Cnt_f"), gap_far))
    for gate in gates:
        drawing.box("GatPoly", gate - length / 2, sw1.top, gate + length / 2, SW1_PAD_Y)
    if len(gates) > 1:
        poly = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_d")
        drawing.box("GatPoly", gates[0] - length / 2, SW1_PAD_Y - poly / 2,
                    gates[-1] + length / 2, SW1_PAD_Y + poly / 2)
    pad_x = sw1.gate_x
    pad = devices.gate_pad(drawing, pad_x, SW1_PAD_Y)
    drawing.pin("SW1", "Metal1", pad_x - strip, SW1_PAD_Y - pad / 2, pad_x + strip, SW1_GATE_PIN_TOP)
    fg_via = row.ABUT_FG
    fg_top = fg_via + SW1_FG_REACH
    least = devices.round_up(kit.rule("M1_d") / devices.strip_width())
    devices.strip(drawing, sw1.left_x, min(sw1.strip_bottom, fg_via - via_reach(), fg_top - least), fg_top)
    devices.strip(drawing, sw1.right_x, sw1.strip_bottom, row.ABUT_OUT + via_reach())
    drawing.via(1, sw1.left_x, fg_via, lower=False, upper=False)
    drawing.box("Metal2", 0, fg_via - half, 0.75, fg_via + half)
    drawing.via(1, sw1.right_x, row.ABUT_OUT, lower=False, upper=False)
    edge_wire(drawing, sw1.right_x, row.ABUT_OUT, 0.0)

    if point.drive == 1:
        selector(drawing, columns, bottom, tg_gap, inv_x)
    else:
        double_selector(drawing, columns, bottom, tg_gap, inv_x)

    drawing.directions.update(FG="INOUT", OUT="INOUT", G="OUTPUT")
    stub = layout.pad_size("Metal2", layout.via_size(1))[1]
    for net, y in (("FG", row.ABUT_FG), ("OUT", row.ABUT_OUT), ("G", row.ABUT_G)):
        drawing.pin(net, "Metal2", 0, y - half, stub, y + half)
    rails(drawing)
    return drawing


def transmission_gates(drawing: Drawing, columns, bottom, tg_gap):
    """Selector devices on every odd column, with a contact strip on every even one; the last NMOS and PMOS."""
    for gate in columns[1::2]:
        n = devices.mos(drawing, gate, TG_L, TG_WN, bottom, gaps=(tg_gap, tg_gap),
                        poly_up=TG_N_PAD_Y - bottom - TG_WN - kit.rule("Gat_c"))
        p = devices.mos(drawing, gate, TG_L, TG_WP, TG_P_BOTTOM, gaps=(tg_gap, tg_gap), below=signal_top(),
                        poly_down=TG_P_BOTTOM - TG_P_PAD_Y - kit.rule("Gat_c"))
        devices.gate_pad(drawing, gate, TG_N_PAD_Y)
        devices.gate_pad(drawing, gate, TG_P_PAD_Y)
    for x in columns[::2]:
        devices.strip(drawing, x, n.strip_bottom, p.strip_top)
    return n, p


def sw2_complement(drawing: Drawing, inv_x):
    """The local SW2 inverter at inv_x, with SW2 its pin; x of its input and output strips."""
    strip = devices.strip_width() / 2
    drawing.place(layout.flexcell(INV), inv_x)
    sw2_x = inv_x + pin_centre(INV, "i")[0]
    sw2n_x = inv_x + pin_centre(INV, "nq")[0]
    _, low, high = pin_centre(INV, "i")
    drawing.pin("SW2", "Metal1", sw2_x - strip, low, sw2_x + strip, high)
    return sw2_x, sw2n_x


def selector(drawing: Drawing, columns, bottom, tg_gap, inv_x):
    """The SW2 selector between columns D1, T1, G, T0 and D0, and the local SW2 complement at inv_x."""
    strip = devices.strip_width() / 2

    # SW2 selector: two transmission gates sharing G in the middle
    n_pad, p_pad = TG_N_PAD_Y, TG_P_PAD_Y
    n, p = transmission_gates(drawing, columns, bottom, tg_gap)
    drawing.pin("D1", "Metal1", columns[0] - strip, n.strip_bottom, columns[0] + strip, p.strip_top)
    drawing.pin("D0", "Metal1", columns[4] - strip, n.strip_bottom, columns[4] + strip, p.strip_top)

    # G out to the left edge
    devices.strip(drawing, columns[2], p.strip_top - G_STRIP_OVERLAP, row.ABUT_G + via_reach())
    drawing.via(1, columns[2], row.ABUT_G, lower=False, upper=False)
    edge_wire(drawing, columns[2], row.ABUT_G, 0.0)

    # SW2 complement
    sw2_x, sw2n_x = sw2_complement(drawing, inv_x)

    # SW2 on Metal2: N gate left, P gate right
    drawing.via(1, columns[1], n_pad, lower=False)
    drawing.via(1, columns[3], p_pad, lower=False)
    endcap = kit.rule("Vn_c1")
    drawing.wire("Metal2", [(columns[1], n_pad), (columns[2], n_pad), (columns[2], p_pad), (sw2_x + endcap, p_pad)])
    drawing.via(1, sw2_x, p_pad, lower=False, upper=False)

    # SW2_N on Metal3: P gate left, N gate right
    drawing.via(1, columns[1], p_pad, lower=False)
    drawing.via(1, columns[3], n_pad, lower=False)
    drawing.via(2, columns[1], p_pad)
    drawing.via(2, columns[3], n_pad)
    drawing.wire("Metal3", [(columns[1], p_pad), (columns[2], p_pad), (columns[2], n_pad), (sw2n_x, n_pad)])
    drawing.via(1, sw2n_x, n_pad, lower=False)
    drawing.via(2, sw2n_x, n_pad)


def double_selector(drawing: Drawing, columns, bottom, tg_gap, inv_x):
    """The SW2 selector twice, on columns D1, T1, G, T0, D0, T0, G, T1 and D1, and the SW2 complement.

    The two D1 columns join on Metal4 low in the row and the two G columns
    on Metal4 along the G row. SW2 snakes on Metal2 and SW2_N on Metal3
    between the gate pads, as in the single selector.
    """
    strip = devices.strip_width() / 2
    n_pad, p_pad = TG_N_PAD_Y, TG_P_PAD_Y
    n, p = transmission_gates(drawing, columns, bottom, tg_gap)
    drawing.pin("D1", "Metal1", columns[0] - strip, n.strip_bottom, columns[0] + strip, p.strip_top)
    drawing.pin("D0", "Metal1", columns[4] - strip, n.strip_bottom, columns[4] + strip, p.strip_top)

    # D1 columns
    # Pads on Metal2 and Metal3 lie flat, so they keep Mn.b to the SW2 pads above
    ends = (columns[0], columns[-1])
    side, height = layout.pad_size("Metal2", layout.via_size(1))
    for x in ends:
        for level in (1, 2, 3):
            drawing.via(level, x, D1_JOIN_Y, lower=False, upper=False)
        for metal in ("Metal2", "Metal3"):
            drawing.centred(metal, x, D1_JOIN_Y, height, side)
    straight_wire(drawing, "Metal4", ends[0], D1_JOIN_Y, ends[1], D1_JOIN_Y)

    # G out to the left edge
    middles = (columns[2], columns[6])
    for x in middles:
        devices.strip(drawing, x, p.strip_top - G_STRIP_OVERLAP, row.ABUT_G + via_reach())
    drawing.via(1, columns[2], row.ABUT_G, lower=False, upper=False)
    edge_wire(drawing, columns[2], row.ABUT_G, 0.0)
    # The join stays on the G row with bars no taller than a wire, because
    # the core runs SW2 on Metal2 and SW1 on Metal4 across the switch above it
    drawing.via(1, middles[1], row.ABUT_G, lower=False, upper=False)
    length = devices.round_up(kit.rule("Mn_d") / layout.metal_width("Metal2")) + 0.02
    for x in middles:
        drawing.via(2, x, row.ABUT_G, lower=False, upper=False)
        drawing.via(3, x, row.ABUT_G, lower=False, upper=False)
        drawing.centred("Metal3", x, row.ABUT_G, length, layout.metal_width("Metal3"))
    drawing.centred("Metal2", middles[1], row.ABUT_G, length, layout.metal_width("Metal2"))
    straight_wire(drawing, "Metal4", middles[0], row.ABUT_G, middles[1], row.ABUT_G)

    # SW2 complement
    sw2_x, sw2n_x = sw2_complement(drawing, inv_x)

    # SW2 on Metal2: N gates of T1, P gates of T0
    drawing.via(1, columns[1], n_pad, lower=False)
    for x, y in ((columns[3], p_pad), (columns[5], p_pad), (columns[7], n_pad), (sw2_x, n_pad)):
        drawing.via(1, x, y, lower=False, upper=False)
    endcap = kit.rule("Vn_c1")
    drawing.wire("Metal2", [(columns[1], n_pad), (columns[2], n_pad), (columns[2], p_pad), (columns[6], p_pad),
                            (columns[6], n_pad), (sw2_x + endcap, n_pad)])

    # SW2_N on Metal3: P gates of T1, N gates of T0
    for x, y in ((columns[1], p_pad), (columns[3], n_pad), (columns[5], n_pad), (columns[7], p_pad), (sw2n_x, p_pad)):
        drawing.via(1, x, y, lower=False)
        drawing.via(2, x, y)
    drawing.wire("Metal3", [(columns[1], p_pad), (columns[2], p_pad), (columns[2], n_pad), (columns[6], n_pad),
                            (columns[6], p_pad), (sw2n_x, p_pad)])


# NVL CORE
# The main inverter and its switch are mirrored, so that both switches sit
# either side of the pre-inverter's rbuf and the nets that a neuron inverter
# drives stay short (note "NVL core layout"). The rows keep coupling into
# the floating gates low, as set out in that note (section Rows).
FAR_LOW = 0.26          # Metal2 A; Metal4 B
NEAR_LOW = 0.67         # Metal2 VSS at the islands
SW2_TRACK = 4.21        # Metal2 SW2; Metal4 SW1
OUT_R_TRACK = 4.62      # Metal4
FAR_HIGH = 5.03         # Metal2 OUT_P, then Y_M; Metal4 C2
PIN_Y = 1.55            # Via1 onto an input strip, under its Metal2 pin
PIN_TOP = 2.55
LANDING_Y = STACK_Y     # Via1 onto a strip reached from above
Y_LANDING_Y = 2.30      # below the main inverter's OUT wire
SW1_LANDING_Y = 2.60
D1_LANDING_Y = 2.86
SW1_PIN_Y = (1.60, 2.60)
SHIELD_MARGIN = 0.72    # past the island and the SW1 gate
SHIELD_VIA_PITCH = 0.96


def input_pin(drawing: Drawing, net, x):
    """Metal2 pin over an input strip, on a Via1 at its foot."""
    bare_via(drawing, 1, x, PIN_Y)
    half = layout.pad_size("Metal2", layout.via_size(1))[0] / 2
    drawing.pin(net, "Metal2", x - half, PIN_Y - wire_overhang(), x + half, PIN_TOP)


def riser_wire(drawing: Drawing, layer, taps, track):
    """Metal3 risers from landings at (x, low) onto one track of a layer, and the track."""
    for x, low in taps:
        metal3_riser(drawing, x, low, track, layer)
    xs = [x for x, _ in taps]
    straight_wire(drawing, layer, min(xs), track, max(xs), track)


def wire_inputs(drawing: Drawing, pre, main):
    """A on Metal2 and B on Metal4, both on the far low row."""
    for net, layer in (("A", "Metal2"), ("B", "Metal4")):
        ends = [pre.centre(net), main.centre(net)]
        for end in ends:
            landing_stack(drawing, end, PIN_Y)
        riser_wire(drawing, layer, [(end, PIN_Y) for end in ends], FAR_LOW)
        input_pin(drawing, net, ends[0])


def wire_configuration(drawing: Drawing, pre, main):
    """C2 on Metal4 along the far high row, which no plate wire uses; C1 and C3 are pins only."""
    if main.span("Metal4", FAR_HIGH) or pre.span("Metal4", FAR_HIGH):
        raise ValueError(f"{drawing.name}: a weighted inverter has Metal4 on the far high row, which C2 takes")
    ends = [pre.centre("C2"), main.centre("C2")]
    for end in ends:
        landing_stack(drawing, end, LANDING_Y)
    riser_wire(drawing, "Metal4", [(end, LANDING_Y) for end in ends], FAR_HIGH)
    input_pin(drawing, "C2", ends[0])

    # C1's strip stays the pin, because a Metal2 pin there would crowd a
    # neighbour's abutment stubs on the left edge
    drawing.pin("C1", "Metal1", *pre.box("C1"))
    input_pin(drawing, "C3", main.centre("C3"))


def wire_switch_controls(drawing: Drawing, pre, pre_switch, pre_buffer, main, main_switch):
    # SW2
    taps = []
    for part, (left, right) in ((pre, ("C2", "A")), (main, ("C3", "A"))):
        tap = round((part.centre(left) + part.centre(right)) / 2, 4)
        bare_via(drawing, 2, tap, SW2_Y)
        taps.append((tap, SW2_Y))
    for switch in (pre_switch, main_switch):
        tap = switch.centre("SW2")
        landing_stack(drawing, tap, LANDING_Y)
        taps.append((tap, LANDING_Y))
    riser_wire(drawing, "Metal2", taps, SW2_TRACK)
    drawing.pin("SW2", "Metal2", *pre.box("SW2"))

    # SW1
    # The pin is a tab between the rbuf's strips, because the router finds
    # no via onto a track that has a neighbour at the least space on both sides
    taps = [(switch.centre("SW1"), SW1_LANDING_Y) for switch in (pre_switch, main_switch)]
    for tap, low in taps:
        landing_stack(drawing, tap, low)
    tab = round((pre_buffer.centre("A") + pre_buffer.centre("X")) / 2, 4)
    low, high = SW1_PIN_Y
    via = high - wire_overhang()
    bare_via(drawing, 2, tab, via)
    riser_wire(drawing, "Metal4", [*taps, (tab, via)], SW2_TRACK)
    pad = layout.pad_size("Metal2", layout.via_size(2))[0] / 2
    drawing.pin("SW1", "Metal2", tab - pad, low, tab + pad, high)


def wire_stage_outputs(drawing: Drawing, pre_switch, pre_buffer, main, main_switch, out_buffer):
    # OUT_P
    # In the pre-inverter's switch, OUT's Metal2 is carried on to D1
    d1 = pre_switch.centre("D1")
    half = layout.metal_width("Metal2") / 2
    enclosure = layout.via_size(1) / 2 + kit.rule("Vn_c")
    drawing.box("Metal2", pre_switch.x, row.ABUT_OUT - half, d1 + enclosure, row.ABUT_OUT + half)
    drawing.centred("Metal2", d1, row.ABUT_OUT, 2 * enclosure, 2 * wire_overhang())
    bare_via(drawing, 1, d1, row.ABUT_OUT)
    bare_via(drawing, 2, d1, row.ABUT_OUT)
    taps = [(d1, row.ABUT_OUT), (pre_buffer.centre("A"), LANDING_Y), (main_switch.centre("D1"), D1_LANDING_Y)]
    landing_stack(drawing, *taps[1])
    narrow_landing(drawing, *taps[2])
    riser_wire(drawing, "Metal2", taps, FAR_HIGH)

    # OUT_R
    taps = [(pre_buffer.centre("X"), LANDING_Y), (main_switch.centre("D0"), LANDING_Y)]
    for tap in taps:
        landing_stack(drawing, *tap)
    riser_wire(drawing, "Metal4", taps, OUT_R_TRACK)

    # Y_M
    taps = [(main.centre("Y"), Y_LANDING_Y), (out_buffer.centre("A"), LANDING_Y)]
    for tap in taps:
        landing_stack(drawing, *tap)
    riser_wire(drawing, "Metal2", taps, FAR_HIGH)
    input_pin(drawing, "Y", out_buffer.centre("X"))
    drawing.directions["Y"] = "OUTPUT"


def shield_floating_gates(drawing: Drawing, pre, pre_switch, main, main_switch):
    """VSS on Metal2 along the near low row, from each island past its switch's SW1 gate."""
    for inverter, switch in ((pre, pre_switch), (main, main_switch)):
        ends = sorted((inverter.island(), switch.centre("SW1")))
        start, end = ends[0] - SHIELD_MARGIN, ends[1] + SHIELD_MARGIN
        straight_wire(drawing, "Metal2", start, NEAR_LOW, end, NEAR_LOW)
        count = int((end - start) / SHIELD_VIA_PITCH) + 1
        for step in range(count):
            bare_via(drawing, 1, layout.on_grid(start + step * (end - start) / (count - 1)), NEAR_LOW)


def tie_to_vdd(drawing: Drawing, switch, net):
    """Metal1 from the top of a switch pin strip up into the VDD rail."""
    x1, _, x2, top = switch.box(net)
    drawing.box("Metal1", x1, top - layout.metal_width("Metal1"), x2, row.HEIGHT - row.RAIL_WIDTH / 2)


def label_internal_nets(drawing: Drawing, pre_switch, main_switch):
    """Labels on the abutment stubs, each just inside its switch."""
    half = layout.metal_width("Metal2") / 2
    pre_x = pre_switch.edge("left") + half
    main_x = main_switch.edge("right") - half
    for net, x, y in (("FG_P", pre_x, row.ABUT_FG), ("FG_M", main_x, row.ABUT_FG),
                      ("OUT_P", pre_x, row.ABUT_OUT), ("G3", main_x, row.ABUT_G)):
        drawing.label(net, "Metal2", x, y)


def core(point: DesignPoint = LIBRARY_POINT, name="hevel_nvl"):
    """The six stages abutted and wired; a stage that differs from the library's is drawn under its own name."""
    switch = switch_name(point)
    parts = [(preinv(point, inverter_name("hevel_preinv", point)), False), (calsw(point, switch), False),
             (rbuf_1() if point.drive == 1 else rbuf_2(), False), (calsw(point, switch), True),
             (maininv(point, inverter_name("hevel_maininv", point)), True), (rbuf_1(), False)]
    drawing = Drawing(name, round(sum(part.width for part, _ in parts), 3))
    placed, x = [], 0.0
    for part, mirrored in parts:
        drawing.embed(part, x, mirrored)
        placed.append(PlacedPart(part, x, mirrored))
        x = round(x + part.width, 3)
    pre, pre_switch, pre_buffer, main_switch, main, out_buffer = placed

    wire_inputs(drawing, pre, main)
    wire_configuration(drawing, pre, main)
    wire_switch_controls(drawing, pre, pre_switch, pre_buffer, main, main_switch)
    wire_stage_outputs(drawing, pre_switch, pre_buffer, main, main_switch, out_buffer)
    shield_floating_gates(drawing, pre, pre_switch, main, main_switch)
    tie_to_vdd(drawing, pre_switch, "D0")
    label_internal_nets(drawing, pre_switch, main_switch)
    rails(drawing)
    return drawing


# VARIANT NAMES
NVL_VARIANT = re.compile(r"hevel_nvl_u([^_]+)_([^_]+)((?:_[^_]+)*)")
CALSW_VARIANT = re.compile(r"hevel_calsw((?:_[^_]+)+)")


class VariantError(ValueError):
    pass


def known_tags() -> str:
    return (f"units {', '.join(str(unit) for unit in VARIANT_UNITS_FF)} fF, sizes {', '.join(INVERTER_SIZES)}, "
            f"SW1 stacks {', '.join(SWITCH_STACKS)}, and {DRIVE_TAG} last for drive 2")


def switch_point(point: DesignPoint, tag: str) -> DesignPoint:
    if tag not in SWITCH_STACKS:
        raise VariantError(f"unknown SW1 stack {tag!r}; known are {known_tags()}")
    count, width = SWITCH_STACKS[tag]
    return replace(point, switch_count=count, switch_width=width)


def tagged_point(name: str, point: DesignPoint, tags: list) -> DesignPoint:
    """The point with a name's trailing tags applied: an SW1 stack, then x2, each at most once."""
    if tags and tags[-1] == DRIVE_TAG:
        point = replace(point, drive=2)
        tags = tags[:-1]
    if len(tags) > 1:
        raise VariantError(f"{name}: unknown tags {'_'.join(tags)!r}; known are {known_tags()}")
    if tags:
        try:
            point = switch_point(point, tags[0])
        except VariantError as error:
            raise VariantError(f"{name}: {error}") from None
    return point


def variant(name: str):
    """The generator and design point of a variant name (hevel_nvl_u5_l13n30, hevel_calsw_s2n45, ..._x2)."""
    match = NVL_VARIANT.fullmatch(name)
    if match:
        unit, size, tags = match.groups()
        units = {str(value): value for value in VARIANT_UNITS_FF}
        if unit not in units:
            raise VariantError(f"{name}: unknown unit u{unit}; known are {known_tags()}")
        if size not in INVERTER_SIZES:
            raise VariantError(f"{name}: unknown size {size!r}; known are {known_tags()}")
        length, nmos_width, pmos_width = INVERTER_SIZES[size]
        point = replace(LIBRARY_POINT, unit_ff=units[unit], length=length, nmos_width=nmos_width,
                        pmos_width=pmos_width)
        return core, tagged_point(name, point, tags.split("_")[1:])
    match = CALSW_VARIANT.fullmatch(name)
    if match:
        return calsw, tagged_point(name, LIBRARY_POINT, match.group(1).split("_")[1:])
    raise VariantError(f"{name} is no variant name: hevel_nvl_u{{unit}}_{{size}}, optionally with _{{stack}}, "
                       f"or hevel_calsw_{{stack}}, either optionally with _{DRIVE_TAG}, with {known_tags()}")


def draw_variant(name: str) -> Drawing:
    generator, point = variant(name)
    return generator(point, name)


def hundredths(value: float) -> str:
    return str(round(value * 100))


def size_tag(point: DesignPoint) -> str:
    sizes = (point.length, point.nmos_width, point.pmos_width)
    for tag, known in INVERTER_SIZES.items():
        if known == sizes:
            return tag
    return "l{}n{}p{}".format(*(hundredths(value) for value in sizes))


def switch_tag(point: DesignPoint) -> str:
    return f"s{point.switch_count}n{hundredths(point.switch_width)}"


def drive_suffix(point: DesignPoint) -> str:
    return f"_{DRIVE_TAG}" if point.drive == 2 else ""


def inverter_name(base: str, point: DesignPoint) -> str:
    """A weighted inverter's name: the library's at the library point, else suffixed with its unit, size and drive."""
    own = (point.unit_ff, point.length, point.nmos_width, point.pmos_width)
    if own == (LIBRARY_POINT.unit_ff, LIBRARY_POINT.length, LIBRARY_POINT.nmos_width, LIBRARY_POINT.pmos_width):
        return base + drive_suffix(point)
    return f"{base}_u{point.unit_ff:g}_{size_tag(point)}{drive_suffix(point)}"


def switch_name(point: DesignPoint) -> str:
    own = (point.switch_count, point.switch_width, point.switch_length)
    if own == (LIBRARY_POINT.switch_count, LIBRARY_POINT.switch_width, LIBRARY_POINT.switch_length):
        return "hevel_calsw" + drive_suffix(point)
    return f"hevel_calsw_{switch_tag(point)}{drive_suffix(point)}"


def buffer_name(point: DesignPoint) -> str:
    """The pre-inverter's restoring buffer; the output buffer is always hevel_rbuf_1."""
    return "hevel_rbuf_1" if point.drive == 1 else "hevel_rbuf_2"


def variant_name(point: DesignPoint) -> str:
    name = f"hevel_nvl_u{point.unit_ff:g}_{size_tag(point)}"
    if switch_name(replace(point, drive=1)) != "hevel_calsw":
        name = f"{name}_{switch_tag(point)}"
    return name + drive_suffix(point)
