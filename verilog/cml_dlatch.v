// cml_dlatch_*: SCFL D-latch, transparent while CK is high (CK/CKN differential):
// Q follows D, holds when CK goes low.
`timescale 1ps/1ps
module cml_dlatch (input D, input DN, input CK, input CKN, output reg Q, output QN);
  assign QN = ~Q;
  always_latch if (CK & ~CKN) Q = (D ^ DN) ? D : 1'bx;
endmodule
