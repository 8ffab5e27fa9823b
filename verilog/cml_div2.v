// cml_div2_*: static divide-by-2, the master-slave flip-flop with QN fed back to D:
// Q toggles at each rising edge of CK (f_Q = f_CK / 2).
`timescale 1ps/1ps
module cml_div2 (input CK, input CKN, output Q, output QN);
  cml_dff ff (.D(QN), .DN(Q), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
