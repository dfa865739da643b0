* A small hevel_nvl for the floating-gate capacitance read under mismatch: MIM capacitors
* and minimum transistors of the kit on FG_P and FG_M, and one capacitor between the gates
.subckt hevel_nvl A B OUT VDD VSS
XCA A FG_P cap_cmim l=3.87u w=1.65u
XCB B FG_M cap_cmim l=3.87u w=1.65u
XCG FG_P FG_M cap_cmim l=2u w=2u
XNP OUT FG_P VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.3u pre_layout=0
XPP OUT FG_P VDD VDD sg13_lv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
XNM OUT FG_M VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
.ends hevel_nvl
