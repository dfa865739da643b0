* Stand-in for hevel_rbuf_1 that inverts: X is VDD less A, against the cell table's X = A.
.subckt hevel_rbuf_1 A X VDD VSS
Ca A VSS 2f
Ex x_int VSS VDD A 1
Rx x_int X 1
.ends hevel_rbuf_1
