* three nets with hand sums: out_p 2.5 fF (sw1 1.5, vdd 1.0), sw1 1.7 fF
.subckt three A OUT_P SW1 VDD VSS
X0 OUT_P A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
C0 OUT_P SW1 1.0e-15
C1 out_p VDD 1.0e-15
C2 sw1 out_p 0.5e-15
C3 SW1 VSS 0.2e-15
.ends three
