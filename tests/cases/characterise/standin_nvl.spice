* Ideal stand-in for hevel_nvl: plain capacitors on the inputs and bias pins, 1.2 MOhm
* from VDD to VSS, and Y the multilinear extension of the function table through 1 Ohm,
* so that Y follows a single moving input as an exact copy or an exact inverse.
.func nvl(a, b, c1, c2, c3) {(1-c1)*(1-c2)*(1-c3)*(a+b-a*b) + (1-c1)*(1-c2)*c3
+ + (1-c1)*c2*(1-c3)*(1-a)*(1-b) + (1-c1)*c2*c3*(1-a-b+2*a*b) + c1*(1-c2)*(1-c3)*(a+b-2*a*b)
+ + c1*(1-c2)*c3*(1-a*b) + c1*c2*c3*a*b}
.subckt hevel_nvl A B C1 C2 C3 SW1 SW2 Y VDD VSS
Ca A VSS 2f
Cb B VSS 2f
Cc1 C1 VSS 1f
Cc2 C2 VSS 3f
Cc3 C3 VSS 1f
Csw1 SW1 VSS 1f
Csw2 SW2 VSS 4f
Rleak VDD VSS 1.2meg
By y_int VSS v = v(VDD) * nvl(v(A)/v(VDD), v(B)/v(VDD), v(C1)/v(VDD), v(C2)/v(VDD), v(C3)/v(VDD))
Ry y_int Y 1
.ends hevel_nvl
