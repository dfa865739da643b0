from .. import layout
from ..layout import Drawing
from .common import gate_width, pin_centre, pin_strip, rails

INPUT_STAGE = "inv_x0"
OUTPUT_STAGE = "inv_x1"

# The first stage is small because its input may sit well away from the
# rails, where both of its transistors conduct.
BRIDGE_Y = 2.50         # Metal1 from the input stage's output to the output stage's gate


def restoring_buffer(name):
    """A small inverter then an X1 inverter, A to X non-inverting."""
    first = gate_width(INPUT_STAGE)
    width = first + gate_width(OUTPUT_STAGE)
    drawing = Drawing(name, width)
    layout.tie_background(drawing, 0.0, width)
    drawing.place(layout.flexcell(INPUT_STAGE), 0.0)
    drawing.place(layout.flexcell(OUTPUT_STAGE), first)

    # internal node
    start = pin_centre(INPUT_STAGE, "nq")[0]
    end = first + pin_centre(OUTPUT_STAGE, "i")[0]
    half = layout.metal_width("Metal1") / 2
    drawing.box("Metal1", start, BRIDGE_Y - half, end, BRIDGE_Y + half)

    pin_strip(drawing, "A", INPUT_STAGE, "i", 0.0)
    pin_strip(drawing, "X", OUTPUT_STAGE, "nq", first)
    drawing.directions["X"] = "OUTPUT"
    rails(drawing)
    return drawing


def rbuf_1():
    return restoring_buffer("hevel_rbuf_1")

