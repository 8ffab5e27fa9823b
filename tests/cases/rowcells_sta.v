// Hand-written netlist using every Fascil row cell, for the OpenSTA check of
// lib/fascil_rowcells_{tt,ss}.lib (tests/test_rowcells_views.py).  The latch u7
// (transparent while clk is high) takes n2 and drives lq through u8.
module rowcells_sta (din, clk, dout, lq, hi, lo);
  input din, clk;
  output dout, lq, hi, lo;
  wire n1, n2, n3, q1;
  fascil_buf_x1 u1 (.A(din), .X(n1));
  fascil_inv_x1 u2 (.A(n1), .Y(n2));
  fascil_inv_x4 u3 (.A(n2), .Y(n3));
  fascil_buf_x4 u4 (.A(n3), .X(dout));
  fascil_tiehi  u5 (.H(hi));
  fascil_tielo  u6 (.L(lo));
  fascil_dlatch_x1 u7 (.D(n2), .CLK(clk), .Q(q1));
  fascil_inv_x1 u8 (.A(q1), .Y(lq));
  fascil_tap    t0 ();
  fascil_fill1  f1 ();
  fascil_fill2  f2 ();
  fascil_fill4  f4 ();
  fascil_fill8  f8 ();
endmodule
