// cml2cmos_sb: self-biased CML-to-CMOS converter: CMOS output OUT follows INP.
// Its VB pin only passes the bias track through (no device on it).
`timescale 1ps/1ps
module cml2cmos_sb (input INP, input INN, output OUT);
  // a differential input that is not complementary has no defined output
  assign OUT = (INP ^ INN) ? INP : 1'bx;
endmodule
