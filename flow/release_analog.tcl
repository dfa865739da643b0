# Global connections skip an instance marked do-not-touch, so only the nets keep the mark.
unset_dont_touch [get_cells -filter "ref_name == hevel_preinv || ref_name == hevel_maininv || ref_name == hevel_calsw"]
