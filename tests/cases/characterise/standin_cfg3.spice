* Ideal stand-in for hevel_cfg3: 5 fF on CCLK, 2 fF on each D, 1.2 MOhm from VDD to VSS,
* and buffered switch latches, so that no other element loads a pin or draws supply current.
.subckt hevel_cfg3 CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS
Cclk CCLK VSS 5f
Rleak VDD VSS 1.2meg
Xb0 CCLK D0 Q0 VDD VSS standin_bit
Xb1 CCLK D1 Q1 VDD VSS standin_bit
Xb2 CCLK D2 Q2 VDD VSS standin_bit
.ends hevel_cfg3

.subckt standin_bit CCLK D Q VDD VSS
Cd D VSS 2f
Ed dbuf VSS D VSS 1
Smaster dbuf m VDD CCLK open_low
Cm m VSS 10f
Em mbuf VSS m VSS 1
Sslave mbuf s CCLK VSS open_high
Cs s VSS 10f
Bq q_int VSS V = V(VDD) * 0.5 * (1 + tanh(40 * (V(s) / V(VDD) - 0.5)))
Rq q_int Q 1k
.model open_low sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model open_high sw vt=0.6 vh=0.05 ron=1k roff=1e15
.ends standin_bit
