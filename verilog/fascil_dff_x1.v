// fascil_dff_x1: CMOS row D flip-flop, positive edge (functional model).  Q takes D
// at each rising CLK edge (0 -> 1) and holds it otherwise.  Q only (buffered output,
// no QN, no reset).  A possible rising edge through X or Z (0 -> X, X -> 1, ...) with
// D different from the held value gives X; a falling edge never changes Q.
`timescale 1ns/1ps
`celldefine
module fascil_dff_x1 (D, CLK, Q);
  input D, CLK;
  output Q;
  reg q, prev;
  initial #0 prev = CLK;     // the level CLK starts at (no edge at time 0)
  always @(CLK) begin
    if (prev === 1'b0 && CLK === 1'b1) q = D;
    else if (prev !== 1'b1 && CLK !== 1'b0 && q !== D) q = 1'bx;
    prev = CLK;
  end
  buf (Q, q);
  specify
    (posedge CLK => (Q +: D)) = (0, 0);
    $setup(D, posedge CLK, 0);
    $hold(posedge CLK, D, 0);
  endspecify
endmodule
`endcelldefine
