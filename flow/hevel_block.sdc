current_design hevel_block

# CONFIGURATION CLOCK
# The configuration clock is slow, and its data come from a shift chain
# that holds them for at least half a nanosecond after the edge.
create_clock -name cclk -period 10.0 [get_ports cclk]
set_input_delay -max 2.0 -clock cclk [get_ports {d0 d1 d2}]
set_input_delay -min 0.5 -clock cclk [get_ports {d0 d1 d2}]

# NVL PORTS
# A, B, the calibration controls and Y pass through the weighted inverters,
# which have no timing arcs, so these budgets only bound the port buffers.
set_input_delay 2.0 -clock cclk [get_ports {a b sw1 sw2 high}]
set_output_delay 2.0 -clock cclk [get_ports y]
