// fascil_fill2: fill cell, 2 site(s) (no logic)
`timescale 1ns/1ps
`celldefine
module fascil_fill2 ();
endmodule
`endcelldefine
