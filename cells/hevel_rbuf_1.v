// hevel_rbuf_1: written by python -m hevel.characterise.verilog from its Liberty; do not edit
`timescale 1ns / 1ps
module hevel_rbuf_1 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A +=> X) = (0.0619254, 0.0693752);
  endspecify
endmodule
