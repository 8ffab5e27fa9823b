// cml2cmos_da: CML-to-CMOS converter (differential amplifier + inverters): CMOS output
// OUT follows INP.  VB is the amplifier's tail bias (logic only in this model).
`timescale 1ps/1ps
module cml2cmos_da (input INP, input INN, output OUT);
  // a differential input that is not complementary has no defined output
  assign OUT = (INP ^ INN) ? INP : 1'bx;
endmodule
