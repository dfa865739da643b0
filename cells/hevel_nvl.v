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
    (A => Y) = (2.13383, 2.12408);
    (B => Y) = (2.13409, 2.12052);
    (C1 -=> Y) = (2.17044, 2.06134);
    (C2 => Y) = (2.22667, 2.15416);
    (C3 +=> Y) = (0.69487, 0.642411);
  endspecify
endmodule
