* hevel_fill_4: fill, substrate and NWell ties only
.subckt hevel_fill_4 VDD VSS
.ends hevel_fill_4
