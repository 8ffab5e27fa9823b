// fascil_fill8: fill cell, 8 site(s) (no logic)
`timescale 1ns/1ps
`celldefine
module fascil_fill8 ();
endmodule
`endcelldefine
