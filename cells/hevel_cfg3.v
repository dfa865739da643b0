// hevel_cfg3: written by python -m hevel.characterise.verilog from its Liberty; do not edit
`timescale 1ns / 1ps
module hevel_cfg3 (CCLK, D0, D1, D2, Q0, Q1, Q2);
  input CCLK;
  input D0;
  input D1;
  input D2;
  output reg Q0;
  output reg Q1;
  output reg Q2;

  always @(posedge CCLK) begin
    Q0 <= D0;
    Q1 <= D1;
    Q2 <= D2;
  end

  specify
    (posedge CCLK => (Q0 +: D0)) = (0.332295, 0.197757);
    (posedge CCLK => (Q1 +: D1)) = (0.332295, 0.197757);
    (posedge CCLK => (Q2 +: D2)) = (0.32986, 0.196361);
    $setuphold(posedge CCLK, D0, 0.1375, 0.05);
    $setuphold(posedge CCLK, D1, 0.1375, 0.05);
    $setuphold(posedge CCLK, D2, 0.1375, 0.05);
    $width(posedge CCLK, 0.1875);
    $width(negedge CCLK, 0.35);
  endspecify
endmodule
