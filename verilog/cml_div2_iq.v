// cml_div2_iq_*: the static divide-by-2 with both latch outputs: the master (QM,
// transparent on CK low) takes QN and changes after each falling edge of CK; the slave
// (Q, transparent on CK high) takes QM at the next rising edge.  Q lags QM by half an
// input period: QM is the in-phase output, Q the 90 degree one.
`timescale 1ps/1ps
module cml_div2_iq (input CK, input CKN, output Q, output QN, output QM, output QMN);
  cml_dlatch master (.D(QN), .DN(Q), .CK(CKN), .CKN(CK), .Q(QM), .QN(QMN));
  cml_dlatch slave  (.D(QM), .DN(QMN), .CK(CK), .CKN(CKN), .Q(Q), .QN(QN));
endmodule
