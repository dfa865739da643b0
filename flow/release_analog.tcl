# Global connections skip an instance marked do-not-touch, so only the nets keep the mark.
set analog_filter [join [lmap name $::env(HEVEL_ANALOG_CELLS) {string cat "ref_name == " $name}] " || "]
unset_dont_touch [get_cells -filter $analog_filter]
