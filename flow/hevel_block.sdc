current_design hevel_block

# CONFIGURATION CLOCK
# The configuration clock is slow, and its data come from a shift chain
# that holds them for at least half a nanosecond after the edge.
create_clock -name cclk -period 10.0 [get_ports cclk]
set_input_delay -max 2.0 -clock cclk [get_ports {d0 d1 d2}]
set_input_delay -min 0.5 -clock cclk [get_ports {d0 d1 d2}]

# NVL PORTS
# In the core built from its stages, A, B, the calibration controls and Y
# pass through the weighted inverters, which have no timing arcs, so there
# these budgets only bound the port buffers. hevel_nvl is timed by its Liberty.
set_input_delay 2.0 -clock cclk [get_ports {a b sw1 sw2 high}]
set_output_delay 2.0 -clock cclk [get_ports {y y_nvl}]

# NVL DRIFT
# hevel_nvl's Liberty holds delays just after calibration. Late in a
# refresh interval the floating gates have drifted towards their thresholds,
# so its cell delays are derated by the drift bench's factor.
source $::env(HEVEL_ROOT)/flow/nvl_derate.tcl
set_timing_derate -late -cell_delay [dict get $nvl_derate tt] [get_cells -filter "ref_name == hevel_nvl"]
