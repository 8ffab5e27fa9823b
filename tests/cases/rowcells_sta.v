// Hand-written netlist using every Fascil row cell, for the OpenSTA check of
// lib/fascil_rowcells_{tt,ss,ff}.lib (tests/test_rowcells_views.py).  The latch u7
// (transparent while clk is high) takes n2 and drives lq through u8; the flip-flop
// u9 (rising clk) takes n2 and drives fq through u10.
module rowcells_sta (din, clk, dout, lq, fq, hi, lo);
  input din, clk;
  output dout, lq, fq, hi, lo;
  wire n1, n2, n3, q1, q2;
  fascil_buf_x1 u1 (.A(din), .X(n1));
  fascil_inv_x1 u2 (.A(n1), .Y(n2));
  fascil_inv_x4 u3 (.A(n2), .Y(n3));
  fascil_buf_x4 u4 (.A(n3), .X(dout));
  fascil_tiehi  u5 (.H(hi));
  fascil_tielo  u6 (.L(lo));
  fascil_dlatch_x1 u7 (.D(n2), .CLK(clk), .Q(q1));
  fascil_inv_x1 u8 (.A(q1), .Y(lq));
  fascil_dff_x1 u9 (.D(n2), .CLK(clk), .Q(q2));
  fascil_inv_x1 u10 (.A(q2), .Y(fq));
  fascil_tap    t0 ();
  fascil_fill1  f1 ();
  fascil_fill2  f2 ();
  fascil_fill4  f4 ();
  fascil_fill8  f8 ();
endmodule
