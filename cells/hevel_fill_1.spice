* hevel_fill_1: fill, substrate and NWell ties only
.subckt hevel_fill_1 VDD VSS
.ends hevel_fill_1
