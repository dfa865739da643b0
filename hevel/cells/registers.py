from .. import layout
from ..layout import Drawing
from .common import gate_width, m2_link, pin_centre, pin_strip, rails

CLOCK_DRIVER = "inv_x1"
CLOCKED = "tinv_x0"
KEEPER_INVERTER = "inv_x0"
OUTPUT_INVERTER = "inv_x1"

# METAL2 TRACKS
# CK and CKN stay a track apart, and both lie where the shortened clock pins
# of the clocked inverter overlap.
LINK_LOW = 1.60         # master and slave storage nodes
CLOCK_Y = 2.08          # CK, high while CCLK is high
LINK_HIGH = 2.56        # inverted storage nodes
CLOCK_N_Y = 3.04        # CKN

# ONE BIT
# Gate, then what its pins connect to. The clocked inverter's ck pin is its
# NMOS gate and ckn its PMOS gate, so the input stage takes CKN on ck and is
# open while CCLK is low.
BIT = [
    ("input", CLOCKED, {"i": "D", "nq": "M", "ck": "CKN", "ckn": "CK"}),
    ("master", KEEPER_INVERTER, {"i": "M", "nq": "M_N"}),
    ("master_keeper", CLOCKED, {"i": "M_N", "nq": "M", "ck": "CK", "ckn": "CKN"}),
    ("slave", CLOCKED, {"i": "M_N", "nq": "S", "ck": "CK", "ckn": "CKN"}),
    ("output", OUTPUT_INVERTER, {"i": "S", "nq": "Q"}),
    ("slave_keeper", CLOCKED, {"i": "Q", "nq": "S", "ck": "CKN", "ckn": "CK"}),
]
LINK_TRACK = {"M": LINK_LOW, "S": LINK_LOW, "M_N": LINK_HIGH, "Q": LINK_HIGH}
CLOCK_TRACK = {"CK": CLOCK_Y, "CKN": CLOCK_N_Y}


def bit_width():
    return sum(gate_width(gate) for _, gate, _ in BIT)


def config_register(name, bits):
    """Rising-edge flip-flops on one local clock driver, CCLK in, Db to Qb."""
    if bits < 1:
        raise ValueError(f"{name}: a register needs at least one bit, not {bits}")
    driver_width = 2 * gate_width(CLOCK_DRIVER)
    width = driver_width + bits * bit_width()
    drawing = Drawing(name, width)
    layout.tie_background(drawing, 0.0, width)

    # clock driver
    clock_points = {"CK": [], "CKN": []}
    drawing.place(layout.flexcell(CLOCK_DRIVER), 0.0)
    drawing.place(layout.flexcell(CLOCK_DRIVER), gate_width(CLOCK_DRIVER))
    pin_strip(drawing, "CCLK", CLOCK_DRIVER, "i", 0.0)
    clock_points["CKN"] += [pin_centre(CLOCK_DRIVER, "nq")[0],
                            gate_width(CLOCK_DRIVER) + pin_centre(CLOCK_DRIVER, "i")[0]]
    clock_points["CK"].append(gate_width(CLOCK_DRIVER) + pin_centre(CLOCK_DRIVER, "nq")[0])

    # bits
    x = driver_width
    for bit in range(bits):
        links = {}
        for _, gate, pins in BIT:
            drawing.place(layout.flexcell(gate), x)
            for pin, net in pins.items():
                point = x + pin_centre(gate, pin)[0]
                if net in CLOCK_TRACK:
                    clock_points[net].append(point)
                elif net == "D":
                    pin_strip(drawing, f"D{bit}", gate, pin, x)
                else:
                    links.setdefault(net, []).append(point)
                    if net == "Q":
                        pin_strip(drawing, f"Q{bit}", gate, pin, x)
            x += gate_width(gate)
        for net, points in links.items():
            m2_link(drawing, points, LINK_TRACK[net])

    for net, points in clock_points.items():
        m2_link(drawing, points, CLOCK_TRACK[net])
    drawing.directions.update({f"Q{bit}": "OUTPUT" for bit in range(bits)})
    rails(drawing)
    return drawing


def cfg3():
    return config_register("hevel_cfg3", 3)

