* Ideal stand-in for hevel_rbuf_1, read after ideal_cells.spice for its
* high(): a smooth non-inverting step at VDD/2 behind 1 kOhm
.subckt hevel_rbuf_1 A X VDD VSS
Bx d_x VSS V = V(VDD) * high(V(A), V(VDD))
Rx d_x X 1k
.ends hevel_rbuf_1
