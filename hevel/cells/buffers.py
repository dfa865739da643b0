from .. import layout
from ..layout import Drawing
from .common import gate_width, m2_link, pin_centre, pin_strip, rails

INPUT_STAGE = "inv_x0"
OUTPUT_STAGE = "inv_x1"

# The first stage is small because its input may sit well away from the
# rails, where both of its transistors conduct.
BRIDGE_Y = 2.50         # Metal1 from the input stage's output to the output stage's gate
INPUT_TIE_Y = 2.95      # Metal2 between the gates of two output inverters, above the core's SW1 tab
OUTPUT_TIE_Y = 3.60     # Metal2 between their outputs, where the core lands on X


def restoring_buffer(name, outputs=1):
    """A small inverter then X1 output inverters in parallel, A to X non-inverting.

    A second output inverter is placed right of the first, its input and
    output tied to the first one's on Metal2, and X stays the first one's
    strip.
    """
    first = gate_width(INPUT_STAGE)
    width = first + outputs * gate_width(OUTPUT_STAGE)
    drawing = Drawing(name, width)
    layout.tie_background(drawing, 0.0, width)
    drawing.place(layout.flexcell(INPUT_STAGE), 0.0)
    stages = [first + index * gate_width(OUTPUT_STAGE) for index in range(outputs)]
    for stage_x in stages:
        drawing.place(layout.flexcell(OUTPUT_STAGE), stage_x)

    # internal node
    start = pin_centre(INPUT_STAGE, "nq")[0]
    end = first + pin_centre(OUTPUT_STAGE, "i")[0]
    half = layout.metal_width("Metal1") / 2
    drawing.box("Metal1", start, BRIDGE_Y - half, end, BRIDGE_Y + half)
    if outputs > 1:
        m2_link(drawing, [stage_x + pin_centre(OUTPUT_STAGE, "i")[0] for stage_x in stages], INPUT_TIE_Y)
        m2_link(drawing, [stage_x + pin_centre(OUTPUT_STAGE, "nq")[0] for stage_x in stages], OUTPUT_TIE_Y)

    pin_strip(drawing, "A", INPUT_STAGE, "i", 0.0)
    pin_strip(drawing, "X", OUTPUT_STAGE, "nq", first)
    drawing.directions["X"] = "OUTPUT"
    rails(drawing)
    return drawing


def rbuf_1():
    return restoring_buffer("hevel_rbuf_1")


def rbuf_2():
    """The pre-inverter's buffer at drive 2: the same input stage, two output inverters."""
    return restoring_buffer("hevel_rbuf_2", outputs=2)
