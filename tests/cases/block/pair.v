// A weighted inverter and its switch, joined at the abutment edge.
module demo_pair (a, d, out);
  input a, d;
  output out;
  wire fg;
  demo_weighted u_inv (.A(a), .FG(fg), .OUT(out));
  demo_switch u_sw (.FG(fg), .OUT(out), .D(d));
endmodule
