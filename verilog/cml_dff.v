// cml_dff_*: master-slave D flip-flop of two SCFL latches (master transparent on CK
// low, slave on CK high): Q takes D at the rising edge of CK.
`timescale 1ps/1ps
module cml_dff (input D, input DN, input CK, input CKN, output Q, output QN);
  wire qm, qmn;
  cml_dlatch master (.D(D), .DN(DN), .CK(CKN), .CKN(CK), .Q(qm), .QN(qmn));
  cml_dlatch slave  (.D(qm), .DN(qmn), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
