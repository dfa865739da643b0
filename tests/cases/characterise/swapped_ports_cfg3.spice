.subckt hevel_cfg3 CCLK D0 D1 Q0 Q1 Q2 D2 VDD VSS
.ends hevel_cfg3
