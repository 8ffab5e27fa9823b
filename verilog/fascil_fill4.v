// fascil_fill4: fill cell, 4 site(s) (no logic)
`timescale 1ns/1ps
`celldefine
module fascil_fill4 ();
endmodule
`endcelldefine
