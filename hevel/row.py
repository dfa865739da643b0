from c4m.flexcell import factory as flexcell
from c4m.pdk.ihpsg13g2 import pdkmaster as kitmaster

HEIGHT = 5.31           # one row, um
GRID = 0.48             # placement grid, the Metal2 pitch
RAIL_WIDTH = 1.12       # Metal1 VSS at the bottom, VDD at the top
WELL_EDGE = 2.66        # NWell and pSD edge above the bottom edge
NMOS_MIN_W = 0.78
PMOS_MIN_W = 0.78

# COLUMN TRACKS
# Vertical Metal2 tracks, x from the slice's left edge. They lie over the
# left end tap, so no logic cell of a slice sits under them.
BIT_LINES = {"BL0": 0.72, "BL1": 1.20, "BL2": 1.68, "BL3": 2.16}
COLUMN_SIGNALS = {"CLK": 2.64, "SW1": 3.12, "SW2": 3.60, "RESET_B": 4.08}
TRACK_WIDTH = 0.20

# ABUTMENT PINS
# Metal2 stubs on the right edge of a weighted inverter and the left edge
# of hevel_calsw, at these heights (centres, um).
ABUT_FG = 1.50
ABUT_OUT = 3.25
ABUT_G = 3.80


def snap(value: float) -> float:
    """Round a width up to the placement grid."""
    steps = round(value / GRID, 6)
    whole = int(steps) if steps == int(steps) else int(steps) + 1
    return round(whole * GRID, 3)


def canvas():
    primitives = kitmaster.tech.primitives
    return flexcell.StdCellCanvas(
        tech=kitmaster.tech,
        nmos=primitives["sg13g2_lv_nmos"], nmos_min_w=NMOS_MIN_W,
        pmos=primitives["sg13g2_lv_pmos"], pmos_min_w=PMOS_MIN_W,
        cell_height=HEIGHT, cell_horplacement_grid=GRID,
        m1_vssrail_width=RAIL_WIDTH, m1_vddrail_width=RAIL_WIDTH,
        well_edge_height=WELL_EDGE,
    )
