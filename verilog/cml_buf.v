// cml_buf_*: CML buffer, differential in and out (OUTP follows INP).
// VB is the tail bias; the model treats a correctly biased cell (logic only).
`timescale 1ps/1ps
module cml_buf (input INP, input INN, output OUTP, output OUTN);
  // a differential input that is not complementary has no defined output
  assign OUTP = (INP ^ INN) ? INP : 1'bx;
  assign OUTN = (INP ^ INN) ? INN : 1'bx;
endmodule
