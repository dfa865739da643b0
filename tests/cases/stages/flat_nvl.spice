* hevel_nvl as extraction writes it, flat: one capacitor on each net of the path
.subckt hevel_nvl A B C1 C2 C3 SW1 SW2 Y VDD VSS
C0 xpre_p_a VSS 1f
C1 xpre_p_b VSS 1f
C2 xmain_p_a VSS 1f
C3 xmain_p_b VSS 1f
C4 fg_p VSS 1f
C5 out_p VSS 1f
C6 g3 VSS 1f
C7 fg_m VSS 1f
C8 out_m VSS 1f
C9 y_m VSS 1f
C10 A B 1f
C11 C1 C2 1f
C12 C3 SW1 1f
C13 SW2 Y 1f
C14 VDD VSS 1f
.ends hevel_nvl
