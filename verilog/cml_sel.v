// cml_sel_*: CML 2:1 selector with switched tails: OUT = S ? A : B.  S/SN are a
// complementary pair of CMOS (DC) levels; a non-complementary data input or select
// pair has no defined output.
`timescale 1ps/1ps
module cml_sel (input A, input AN, input B, input BN, input S, input SN,
                output OUTP, output OUTN);
  wire sel_ok = S ^ SN;
  wire a_ok = A ^ AN, b_ok = B ^ BN;
  assign OUTP = !sel_ok ? 1'bx : S ? (a_ok ? A : 1'bx) : (b_ok ? B : 1'bx);
  assign OUTN = !sel_ok ? 1'bx : S ? (a_ok ? AN : 1'bx) : (b_ok ? BN : 1'bx);
endmodule
