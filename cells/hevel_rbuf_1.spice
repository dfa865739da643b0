* hevel_rbuf_1: restoring buffer X1, a small inverter then an X1 output inverter
.subckt hevel_rbuf_1 A X VDD VSS
* input stage
XN0 A_N A VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XP0 A_N A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
* output stage
XN1 X A_N VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XP1 X A_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends hevel_rbuf_1
