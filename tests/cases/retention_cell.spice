* Stand-in for hevel_nvl in the retention test
* Each floating gate is half coupled to a plate and half to VSS. SW1 holds
* it at a fixed threshold, then SW2 releases the plate to the FPD offset of
* the combination at VDD/2, so the gate settles half that offset away. A
* resistor then pulls FG_P to the level of B and FG_M to the level of A.
.subckt hevel_nvl A B C1 C2 C3 SW1 SW2 Y VDD VSS
.param thp=0.55 thm=0.65 cp=80f cm=100f rp=20g rm=10g

* PRE-INVERTER
Vthp thp_n VSS {thp}
Sp fg_p thp_n SW1 VSS swp
.model swp sw vt=0.6 vh=0 ron=1k roff=1e16
Bplp plate_p VSS V = V(VDD) / 6 * (V(C1) / V(VDD) + 2 * V(C2) / V(VDD) + V(A) / V(VDD) + V(B) / V(VDD) - 2.5)
+ * (1 - V(SW2) / V(VDD))
Ckp fg_p plate_p {cp / 2}
Cgp fg_p VSS {cp / 2}
Rp fg_p B {rp}
Bop out_p VSS V = V(VDD) * 0.5 * (1 - tanh(100 * (V(fg_p) - thp)))
Bg3 g3 VSS V = V(out_p)

* MAIN INVERTER
Vthm thm_n VSS {thm}
Sm fg_m thm_n SW1 VSS swm
.model swm sw vt=0.6 vh=0 ron=1k roff=1e16
Bplm plate_m VSS V = V(VDD) / 7 * (3 * ((V(C1) / V(VDD) + 2 * V(C2) / V(VDD) + V(A) / V(VDD) + V(B) / V(VDD)
+ - 2.5 < 0 ? 1 : 0) - 0.5) + V(C2) / V(VDD) + V(C3) / V(VDD) + V(A) / V(VDD) + V(B) / V(VDD) - 2)
+ * (1 - V(SW2) / V(VDD))
Ckm fg_m plate_m {cm / 2}
Cgm fg_m VSS {cm / 2}
Rm fg_m A {rm}
By Y VSS V = V(VDD) * 0.5 * (1 + tanh(100 * (V(fg_m) - thm)))
.ends hevel_nvl
