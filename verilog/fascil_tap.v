// fascil_tap: well/substrate tap (no logic; supplies only in the layout)
`timescale 1ns/1ps
`celldefine
module fascil_tap ();
endmodule
`endcelldefine
