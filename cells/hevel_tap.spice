* hevel_tap: slice-end tap and well closure, substrate and NWell ties only
.subckt hevel_tap VDD VSS
.ends hevel_tap
