// fascil_inv_x1: CMOS row inverter (functional model)
`timescale 1ns/1ps
`celldefine
module fascil_inv_x1 (A, Y);
  input A;
  output Y;
  not (Y, A);
  specify
    (A => Y) = (0, 0);
  endspecify
endmodule
`endcelldefine
