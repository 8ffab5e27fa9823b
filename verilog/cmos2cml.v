// cmos2cml_*: CMOS-to-CML converter, CMOS input A, differential CML output
// (OUTP follows A).  VB is the tail bias; the model treats a biased cell (logic only).
`timescale 1ps/1ps
module cmos2cml (input A, output OUTP, output OUTN);
  assign OUTP = (A === 1'b0 || A === 1'b1) ? A : 1'bx;
  assign OUTN = (A === 1'b0 || A === 1'b1) ? ~A : 1'bx;
endmodule
