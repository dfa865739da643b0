// hevel_nvl: written by python -m hevel.characterise.verilog from hevel.fpd's function table and its Liberty; do not edit
`timescale 1ns / 1ps
module hevel_nvl (A, B, C1, C2, C3, SW1, SW2, Y);
  input A;
  input B;
  input C1;
  input C2;
  input C3;
  input SW1;
  input SW2;
  output Y;

  wire calibrating = (SW1 === 1'b1) || (SW2 === 1'b1);

  assign Y = calibrating ? 1'bx : (((((((((~C1 & ~C2) & ~C3) & (A | B)) | ((~C1 & ~C2) & C3)) | (((~C1 & C2) & ~C3) & ~(A | B))) | (((~C1 & C2) & C3) & ~(A ^ B))) | (((C1 & ~C2) & ~C3) & (A ^ B))) | (((C1 & ~C2) & C3) & ~(A & B))) | ((((C1 & C2) & C3) & A) & B));

  specify
    (A => Y) = (1.04213, 0.997856);
    (B => Y) = (1.0423, 0.994788);
    (C1 -=> Y) = (1.08038, 0.926759);
    (C2 => Y) = (1.10573, 0.98509);
    (C3 +=> Y) = (0.350609, 0.359294);
  endspecify
endmodule
