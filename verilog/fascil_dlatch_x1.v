// fascil_dlatch_x1: CMOS row D-latch (functional model).  Transparent while CLK is
// high (Q follows D), holds the last D while CLK is low.  Q only (buffered output,
// no QN).  An unknown CLK with D different from the held value gives X.
`timescale 1ns/1ps
`celldefine
module fascil_dlatch_x1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg q;
  always @(D or CLK)
    if (CLK === 1'b1) q = D;
    else if (CLK !== 1'b0 && q !== D) q = 1'bx;
  buf (Q, q);
  specify
    (D => Q) = (0, 0);
    (posedge CLK => (Q +: D)) = (0, 0);
    $setup(D, negedge CLK, 0);
    $hold(negedge CLK, D, 0);
  endspecify
endmodule
`endcelldefine
