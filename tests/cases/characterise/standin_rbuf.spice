* Ideal stand-in for hevel_rbuf_1: 2 fF on A, 1.2 MOhm from VDD to VSS, and X a copy
* of A through 1 Ohm, so that no other element loads a pin or draws supply current.
.subckt hevel_rbuf_1 A X VDD VSS
Ca A VSS 2f
Rleak VDD VSS 1.2meg
Ex x_int VSS A VSS 1
Rx x_int X 1
.ends hevel_rbuf_1
