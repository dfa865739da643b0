# The weighted inverters and their switches have no timing arcs, so
# dead-logic removal would drop them. Their floating gates, outputs and
# feedback gates must never be buffered either.
set analog [get_cells -filter "ref_name == hevel_preinv || ref_name == hevel_maininv || ref_name == hevel_calsw"]
set_dont_touch $analog
set_dont_touch [get_nets -of_objects [get_pins -of_objects $analog \
  -filter "name == FG || name == OUT || name == G || name == G5 || name == G3"]]
