* Ideal stand-ins for hevel_preinv, hevel_maininv and hevel_calsw
* Units of 10 fF, a lumped parasitic cpar on each floating gate, inverters
* whose input equals their output at VDD/2 + shift behind rout, an SW1 of ron (100 kOhm) on and roff off
* and a coupling cinj from SW1 onto the floating gate, and rsupply from VDD to VSS
* in each switch. Logic levels are
* smooth and every plate driver has 1 kOhm, so ngspice keeps its step.
.param shift=0 cpar=10f cinj=0 gain=30 ron=100k roff=1e16 rout=10k rsupply=1e16
.func high(x, v) {0.5 * (1 + tanh(40 * (x / v - 0.5)))}

.subckt hevel_preinv A B C1 C2 SW2 G5 FG OUT VDD VSS
Bc1 d_c1 VSS V = V(VDD) * max(high(V(C1), V(VDD)), high(V(SW2), V(VDD)))
Bc2 d_c2 VSS V = V(VDD) * max(high(V(C2), V(VDD)), high(V(SW2), V(VDD)))
Ba d_a VSS V = V(VDD) * high(V(A), V(VDD)) * (1 - high(V(SW2), V(VDD)))
Bb d_b VSS V = V(VDD) * high(V(B), V(VDD)) * (1 - high(V(SW2), V(VDD)))
Rc1 d_c1 p_c1 1k
Rc2 d_c2 p_c2 1k
Ra d_a p_a 1k
Rb d_b p_b 1k
Cc1 FG p_c1 10f
Cc2 FG p_c2 20f
Ca FG p_a 10f
Cb FG p_b 10f
Cg5 FG G5 10f
Cpar FG VSS {cpar}
Bout d_out VSS V = max(0, min(V(VDD), 0.5*V(VDD) + shift - gain*(V(FG) - 0.5*V(VDD) - shift)))
Rout d_out OUT {rout}
.ends hevel_preinv

.subckt hevel_maininv A B C2 C3 SW2 G3 FG OUT Y VDD VSS
Bc2 d_c2 VSS V = V(VDD) * max(high(V(C2), V(VDD)), high(V(SW2), V(VDD)))
Bc3 d_c3 VSS V = V(VDD) * max(high(V(C3), V(VDD)), high(V(SW2), V(VDD)))
Ba d_a VSS V = V(VDD) * high(V(A), V(VDD)) * (1 - high(V(SW2), V(VDD)))
Bb d_b VSS V = V(VDD) * high(V(B), V(VDD)) * (1 - high(V(SW2), V(VDD)))
Rc2 d_c2 p_c2 1k
Rc3 d_c3 p_c3 1k
Ra d_a p_a 1k
Rb d_b p_b 1k
Cc2 FG p_c2 10f
Cc3 FG p_c3 10f
Cg3 FG G3 30f
Ca FG p_a 10f
Cb FG p_b 10f
Cpar FG VSS {cpar}
Bout OUT VSS V = max(0, min(V(VDD), 0.5*V(VDD) + shift - gain*(V(FG) - 0.5*V(VDD) - shift)))
By Y VSS V = V(VDD) * (1 - high(V(OUT), V(VDD)))
.ends hevel_maininv

.subckt hevel_calsw SW1 SW2 D1 D0 FG OUT G VDD VSS
S1 FG OUT SW1 VSS sw1
.model sw1 sw vt=0.5 vh=0 ron={ron} roff={roff}
Cinj SW1 FG {cinj}
Bg d_g VSS V = high(V(SW2), V(VDD)) * V(D1) + (1 - high(V(SW2), V(VDD))) * V(D0)
Rg d_g G 1k
Rsupply VDD VSS {rsupply}
.ends hevel_calsw
