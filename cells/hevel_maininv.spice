* hevel_maininv: main inverter of the NVL core, with SW2-gated input drivers and an output inverter
.subckt hevel_maininv A B C2 C3 SW2 G3 FG OUT Y VDD VSS
* C2 driver, high while SW2 is high
XC2N0 C2_N C2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC2N1 C2_N SW2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC2P0 C2_S C2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XC2P1 C2_N SW2 C2_S VDD sg13_lv_pmos w=1.45u l=0.13u
XC2N2 P_C2 C2_N VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC2P2 P_C2 C2_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u
* C3 driver, high while SW2 is high
XC3N0 C3_N C3 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC3N1 C3_N SW2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC3P0 C3_S C3 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XC3P1 C3_N SW2 C3_S VDD sg13_lv_pmos w=1.45u l=0.13u
XC3N2 P_C3 C3_N VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XC3P2 P_C3 C3_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u
* A driver, low while SW2 is high
XAN0 A_N A VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XAP0 A_N A VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XAN1 P_A A_N VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XAN2 P_A SW2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XAP1 A_S A_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XAP2 P_A SW2 A_S VDD sg13_lv_pmos w=1.45u l=0.13u
* B driver, low while SW2 is high
XBN0 B_N B VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XBP0 B_N B VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XBN1 P_B B_N VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XBN2 P_B SW2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XBP1 B_S B_N VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XBP2 P_B SW2 B_S VDD sg13_lv_pmos w=1.45u l=0.13u
* coupling capacitors 1:1:3:1:1, top plates on FG
XKC2 FG P_C2 cap_cmim w=1.65u l=3.87u
XKC3 FG P_C3 cap_cmim w=1.65u l=3.87u
XKG3A FG G3 cap_cmim w=1.65u l=3.87u
XKG3B FG G3 cap_cmim w=1.65u l=3.87u
XKG3C FG G3 cap_cmim w=1.65u l=3.87u
XKA FG P_A cap_cmim w=1.65u l=3.87u
XKB FG P_B cap_cmim w=1.65u l=3.87u
* neuron inverter
XNN OUT FG VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
XNP OUT FG VDD VDD sg13_lv_pmos w=1.60u l=0.13u ng=2
* output inverter
XYN Y OUT VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XYP Y OUT VDD VDD sg13_lv_pmos w=1.45u l=0.13u
.ends hevel_maininv
