// Two NVL cores, one from its stages and one as hevel_nvl, their configuration bits shifted in through two registers.
module hevel_block (cclk, d0, d1, d2, a, b, sw1, sw2, high, y, y_nvl);
  input cclk, d0, d1, d2, a, b, sw1, sw2, high;
  output y, y_nvl;
  wire c1, c2, c3;
  wire next1, next2, next3;
  wire fg_p, out_p, g5, out_p_restored;
  wire fg_m, out_m, g3, y_main;

  // configuration
  hevel_cfg3 u_cfg_next (.CCLK(cclk), .D0(d0), .D1(d1), .D2(d2), .Q0(next1), .Q1(next2), .Q2(next3));
  hevel_cfg3 u_cfg (.CCLK(cclk), .D0(next1), .D1(next2), .D2(next3), .Q0(c1), .Q1(c2), .Q2(c3));

  // pre-inverter
  hevel_preinv u_pre (.A(a), .B(b), .C1(c1), .C2(c2), .SW2(sw2), .G5(g5), .FG(fg_p), .OUT(out_p));
  hevel_calsw u_pre_sw (.SW1(sw1), .SW2(sw2), .D1(out_p), .D0(high), .FG(fg_p), .OUT(out_p), .G(g5));
  hevel_rbuf_1 u_pre_buf (.A(out_p), .X(out_p_restored));

  // main inverter
  hevel_maininv u_main (.A(a), .B(b), .C2(c2), .C3(c3), .SW2(sw2), .G3(g3), .FG(fg_m), .OUT(out_m), .Y(y_main));
  hevel_calsw u_main_sw (.SW1(sw1), .SW2(sw2), .D1(out_p), .D0(out_p_restored), .FG(fg_m), .OUT(out_m), .G(g3));
  hevel_rbuf_1 u_main_buf (.A(y_main), .X(y));

  // the same core as one cell
  hevel_nvl u_nvl (.A(a), .B(b), .C1(c1), .C2(c2), .C3(c3), .SW1(sw1), .SW2(sw2), .Y(y_nvl));
endmodule
