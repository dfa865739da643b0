# The weighted inverters and their switches have no timing arcs, so
# dead-logic removal would drop them. Their floating gates, outputs and
# feedback gates must never be buffered either. The Makefile names them
# from the cell table, as the cells that a stated bench judges.
if {![info exists ::env(HEVEL_ANALOG_CELLS)] || [llength $::env(HEVEL_ANALOG_CELLS)] == 0} {
  error "HEVEL_ANALOG_CELLS names no cell"
}
set analog_filter [join [lmap name $::env(HEVEL_ANALOG_CELLS) {string cat "ref_name == " $name}] " || "]
set analog [get_cells -filter $analog_filter]
set_dont_touch $analog
set_dont_touch [get_nets -of_objects [get_pins -of_objects $analog \
  -filter "name == FG || name == OUT || name == G || name == G5 || name == G3"]]
