// cml_xor_*: EXOR bit rotator of the clock controller (thesis Fig. 3.29 right): passes
// the clock D or its inverse: OUTP = D ^ INV.  INV/INVN are a complementary pair of
// CMOS (DC) levels.
`timescale 1ps/1ps
module cml_xor (input D, input DN, input INV, input INVN, output OUTP, output OUTN);
  wire ok = (D ^ DN) & (INV ^ INVN);
  assign OUTP = ok ? D ^ INV : 1'bx;
  assign OUTN = ok ? DN ^ INV : 1'bx;
endmodule
