// fascil_fill1: fill cell, 1 site(s) (no logic)
`timescale 1ns/1ps
`celldefine
module fascil_fill1 ();
endmodule
`endcelldefine
