// cml_replica_bias_*: replica bias of a CML buffer family.  An analog cell: its output
// is the bias track VB, valid (1) while the swing reference VREF is applied (1); the
// model lets a bench gate the biased cells' outputs with it (a cell on an invalid
// bias has no defined output).  What the bias does to the swing is measured by
// `make replica-bias` (fascil/sim/replica.py), not by this model.
`timescale 1ps/1ps
module cml_replica_bias (input VREF, output VB);
  assign VB = (VREF === 1'b1) ? 1'b1 : 1'bx;
endmodule
