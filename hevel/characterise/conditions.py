from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float  # V
    temp: float  # C
    res: str
    cap: str
    library: str


# CORNERS
# Model sections as signoff's own decks load them
CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25, "typ", "typ", "hevel_tt_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125, "wcs", "wcs", "hevel_ss_1p08V_125C"),
}
HBT_SECTION = "hbt_typ"

# INDEX GRIDS
# Inside the kit's own ranges (transition 0.0186 to 2.5074 ns, load 0.001 to 0.3 pF)
TRANSITIONS = (0.0186, 0.1, 0.3, 0.8)  # ns, 20-80 %
LOADS = (0.001, 0.008, 0.025, 0.06)  # pF
CONSTRAINT_TRANSITIONS = (0.0186, 0.3)  # ns, both the data and the clock pin
PULSE_TRANSITIONS = (0.0186, 0.3)  # ns
CONSTRAINT_LOAD = LOADS[0]  # pF on every output during constraint searches
MAX_CAPACITANCE = LOADS[-1]  # pF
MAX_TRANSITION = TRANSITIONS[-1]  # ns

# THRESHOLDS
# As the kit's Liberty: delay at 50 %, slew from 20 to 80 %, slew_derate_from_library 1
INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0

# UNITS
TIME_UNIT = 1e-9  # s per Liberty time unit (1ns)
CAPACITANCE_UNIT = 1e-12  # F per Liberty capacitance unit (1pf)
LEAKAGE_UNIT = 1e-12  # W per Liberty leakage unit (1pW)
ENERGY_UNIT = 1e-12  # J per internal_power entry (pF times V squared)

# SCHEDULE
# Every input is a straight ramp over the full swing, so a 20-80 % transition
# lasts (SLEW_UPPER - SLEW_LOWER) of the ramp.
SETTLE = 1.2  # ns after an edge before the next event, at the smallest load
SETTLE_PER_PF = 25.0  # ns more per pF of load
LEAKAGE_HOLD = 6.0  # ns in each leakage state before it is read
LEAKAGE_WINDOW = 1.0  # ns averaged at the end of the hold
TAIL = 0.01  # ns simulated past the last event, so that its window ends inside the run

# SEARCHES
# Each bracket is (failing end, passing end) in ns, checked at both ends before bisection
SETUP_BRACKET = (-0.2, 0.6)
HOLD_BRACKET = (-0.4, 0.4)
PULSE_BRACKET = (0.0, 0.8)
SEARCH_STEPS = 6
PUSH_OUT = 0.02  # largest clock-to-output push-out over the passing end's delay
GLITCH = 0.1  # share of the swing an output may move the wrong way

# SIMULATOR
SPICE_OPTIONS = "noinit klu method=gear reltol=1e-3 trtol=1 chgtol=1e-16"
STEP_PER_RAMP = 8  # output points per shortest ramp
MAX_STEP = 0.1  # ns

# CALIBRATED CELLS
# A cell with a fixture walks every side state at the survey points, then
# only the slowest side state of each arc at every grid point, one load in a
# transient. The survey points are walked again in those transients, and
# each delay must agree with its survey within the bounds below.
SURVEY_POINTS = ((0, 0), (len(TRANSITIONS) - 1, len(LOADS) - 1))  # (transition, load) indexes
SURVEY_AGREEMENT = 0.01  # relative
SURVEY_AGREEMENT_NS = 0.001

# RUN BUDGET
# Transient analyses per cell and corner, counted before anything is simulated
RUN_BUDGET = 120

# VERILOG
# The table entry that each specify delay and limit takes
VERILOG_POINT = (0, 1)  # (transition index, load index) of delays
VERILOG_CONSTRAINT_POINT = (0, 0)  # (data, clock transition index) of setup and hold
VERILOG_PULSE_POINT = 0
