* hevel_cfg3: three configuration flip-flops on one local clock driver
.subckt hevel_cfg3 CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS
* local clock driver, shared by the three bits
XKN0 CKN CCLK VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XKP0 CKN CCLK VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XKN1 CK CKN VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XKP1 CK CKN VDD VDD sg13_lv_pmos w=1.45u l=0.13u
* bit 0: master open while CCLK is low, slave while it is high
XI0N0 I0_NM D0 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XI0N1 M0 CKN I0_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XI0P0 I0_PM D0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XI0P1 M0 CK I0_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XM0N M0_N M0 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XM0P M0_N M0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF0N0 F0_NM M0_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XF0N1 M0 CK F0_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XF0P0 F0_PM M0_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF0P1 M0 CKN F0_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XS0N0 S0_NM M0_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XS0N1 S0 CK S0_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XS0P0 S0_PM M0_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XS0P1 S0 CKN S0_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XQ0N Q0 S0 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XQ0P Q0 S0 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XH0N0 H0_NM Q0 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XH0N1 S0 CKN H0_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XH0P0 H0_PM Q0 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XH0P1 S0 CK H0_PM VDD sg13_lv_pmos w=0.78u l=0.13u
* bit 1: master open while CCLK is low, slave while it is high
XI1N0 I1_NM D1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XI1N1 M1 CKN I1_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XI1P0 I1_PM D1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XI1P1 M1 CK I1_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XM1N M1_N M1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XM1P M1_N M1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF1N0 F1_NM M1_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XF1N1 M1 CK F1_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XF1P0 F1_PM M1_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF1P1 M1 CKN F1_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XS1N0 S1_NM M1_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XS1N1 S1 CK S1_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XS1P0 S1_PM M1_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XS1P1 S1 CKN S1_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XQ1N Q1 S1 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XQ1P Q1 S1 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XH1N0 H1_NM Q1 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XH1N1 S1 CKN H1_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XH1P0 H1_PM Q1 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XH1P1 S1 CK H1_PM VDD sg13_lv_pmos w=0.78u l=0.13u
* bit 2: master open while CCLK is low, slave while it is high
XI2N0 I2_NM D2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XI2N1 M2 CKN I2_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XI2P0 I2_PM D2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XI2P1 M2 CK I2_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XM2N M2_N M2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XM2P M2_N M2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF2N0 F2_NM M2_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XF2N1 M2 CK F2_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XF2P0 F2_PM M2_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XF2P1 M2 CKN F2_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XS2N0 S2_NM M2_N VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XS2N1 S2 CK S2_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XS2P0 S2_PM M2_N VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XS2P1 S2 CKN S2_PM VDD sg13_lv_pmos w=0.78u l=0.13u
XQ2N Q2 S2 VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XQ2P Q2 S2 VDD VDD sg13_lv_pmos w=1.45u l=0.13u
XH2N0 H2_NM Q2 VSS VSS sg13_lv_nmos w=0.78u l=0.13u
XH2N1 S2 CKN H2_NM VSS sg13_lv_nmos w=0.78u l=0.13u
XH2P0 H2_PM Q2 VDD VDD sg13_lv_pmos w=0.78u l=0.13u
XH2P1 S2 CK H2_PM VDD sg13_lv_pmos w=0.78u l=0.13u
.ends hevel_cfg3
