* hevel_calsw: calibration switch pair of a weighted inverter
.subckt hevel_calsw SW1 SW2 D1 D0 FG OUT G VDD VSS
* SW1 shorts the floating gate to its inverter output
XS1 FG SW1 OUT VSS sg13_lv_nmos w=0.30u l=0.13u
* local SW2 complement
XIN SW2_N SW2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XIP SW2_N SW2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
* G follows D1 while SW2 is high, D0 while it is low
XT1N D1 SW2 G VSS sg13_lv_nmos w=0.40u l=0.13u
XT1P D1 SW2_N G VDD sg13_lv_pmos w=0.80u l=0.13u
XT0N G SW2_N D0 VSS sg13_lv_nmos w=0.40u l=0.13u
XT0P G SW2 D0 VDD sg13_lv_pmos w=0.80u l=0.13u
.ends hevel_calsw
