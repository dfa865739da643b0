* hevel_fill_2: fill, substrate and NWell ties only
.subckt hevel_fill_2 VDD VSS
.ends hevel_fill_2
