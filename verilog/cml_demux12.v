// cml_demux12_*: SCFL 1:2 DEMUX of five clocked-tail latches (thesis Fig. 3.18).
// Branch 1, master-slave (a1 transparent on CK high, a2 on CK low): Q1 takes D at the
// falling edge of CK.  Branch 0, master-slave-slave (b1 on CK low, b2 on CK high, b3 on
// CK low): Q0 takes D at the rising edge and changes at the next falling edge, with Q1.
`timescale 1ps/1ps
module cml_demux12 (input D, input DN, input CK, input CKN,
                    output Q0, output Q0N, output Q1, output Q1N);
  wire a1, a1n, b1, b1n, b2, b2n;
  cml_dlatch a1l (.D(D),  .DN(DN),  .CK(CK),  .CKN(CKN), .Q(a1), .QN(a1n));
  cml_dlatch a2l (.D(a1), .DN(a1n), .CK(CKN), .CKN(CK),  .Q(Q1), .QN(Q1N));
  cml_dlatch b1l (.D(D),  .DN(DN),  .CK(CKN), .CKN(CK),  .Q(b1), .QN(b1n));
  cml_dlatch b2l (.D(b1), .DN(b1n), .CK(CK),  .CKN(CKN), .Q(b2), .QN(b2n));
  cml_dlatch b3l (.D(b2), .DN(b2n), .CK(CKN), .CKN(CK),  .Q(Q0), .QN(Q0N));
endmodule
