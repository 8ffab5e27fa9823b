// cml_phase_*: phase shifter of the clock controller (thesis Fig. 3.29 left): passes the
// divider's in-phase output D0 or its 90 degree output D90: OUT = P90 ? D90 : D0.
// P90/P90N are a complementary pair of CMOS (DC) levels.  The selector circuit.
`timescale 1ps/1ps
module cml_phase (input D0, input D0N, input D90, input D90N, input P90, input P90N,
                  output OUTP, output OUTN);
  cml_sel s (.A(D90), .AN(D90N), .B(D0), .BN(D0N), .S(P90), .SN(P90N),
             .OUTP(OUTP), .OUTN(OUTN));
endmodule
