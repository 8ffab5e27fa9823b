// fascil_tielo: tie-low (functional model)
`timescale 1ns/1ps
`celldefine
module fascil_tielo (L);
  output L;
  assign L = 1'b0;
endmodule
`endcelldefine
