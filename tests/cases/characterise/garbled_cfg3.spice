* hevel_cfg3 with a broken device line
.subckt hevel_cfg3 CCLK D0 D1 D2 Q0 Q1 Q2 VDD VSS
XKN0 CKN CCLK VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XKP0 CKN CCLK VDD VDD sg13_lv_nmos_typo w=1.45u l=0.13u
R1 Q0 Q1 = = 
.ends hevel_cfg3
