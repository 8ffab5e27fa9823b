// fascil_tiehi: tie-high (functional model)
`timescale 1ns/1ps
`celldefine
module fascil_tiehi (H);
  output H;
  assign H = 1'b1;
endmodule
`endcelldefine
