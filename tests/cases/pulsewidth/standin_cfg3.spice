* Stand-in for hevel_cfg3 whose latches charge each way through their own resistance
* into 10 fF: the master while CCLK is low, the slave while it is high. Each bit
* loads a value once its latch node passes 52.75 % of the way to it, where Q
* comes within 10 % of the rail, that is after 0.75 RC. The 1e15 Ohm resistors only give
* the latch nodes a DC path.
.param master_rise=1k master_fall=1k slave_rise=1k slave_fall=1k
.func high(x, v) {0.5 * (1 + tanh(40 * (x / v - 0.5)))}

.subckt hevel_cfg3 CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS
Cclk CCLK VSS 5f
Xb0 CCLK D0 Q0 VDD VSS standin_bit
Xb1 CCLK D1 Q1 VDD VSS standin_bit
Xb2 CCLK D2 Q2 VDD VSS standin_bit
.ends hevel_cfg3

.subckt standin_bit CCLK D Q VDD VSS
Cd D VSS 2f
Ed dbuf VSS D VSS 1
Bmaster dbuf m I = (V(dbuf) - V(m)) * (1 - high(V(CCLK), V(VDD)))
+ * (high(V(dbuf) - V(m) + 0.5, 1) / {master_rise} + (1 - high(V(dbuf) - V(m) + 0.5, 1)) / {master_fall})
Cm m VSS 10f
Rm m VSS 1e15
Em mbuf VSS m VSS 1
Bslave mbuf s I = (V(mbuf) - V(s)) * high(V(CCLK), V(VDD))
+ * (high(V(mbuf) - V(s) + 0.5, 1) / {slave_rise} + (1 - high(V(mbuf) - V(s) + 0.5, 1)) / {slave_fall})
Cs s VSS 10f
Rs s VSS 1e15
Bq q_int VSS V = V(VDD) * high(V(s), V(VDD))
Rq q_int Q 1k
.ends standin_bit
