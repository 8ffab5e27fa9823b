// fascil_buf_x1: CMOS row buffer (functional model)
`timescale 1ns/1ps
`celldefine
module fascil_buf_x1 (A, X);
  input A;
  output X;
  buf (X, A);
  specify
    (A => X) = (0, 0);
  endspecify
endmodule
`endcelldefine
