// fascil_block: hand-written netlist of the OpenROAD block test
// (docs/block.md).  Every row cell with a function (inv x1/x4, buf x1/x4, tiehi,
// tielo, dlatch, dff; the flow adds tap and fill cells) and two current-mode cells
// placed as macros in a row of their own, their bias VB on the Metal3 track (abutted:
// one VB).
//   din -> u1 buf_x1 -> n1 -> u2 inv_x1 -> n1b -> u3 inv_x4 -> n3 -> u4 buf_x4 -> dout
//   n1/n1b -> c1 cml_buf_500u -> c1p/c1n -> c2 cml_buf_1000u -> c2p/c2n
//   c2p -> u5 inv_x1 -> outn ; c2n -> u6 inv_x1 -> outp
//   n1 -> u9 dlatch_x1 (CLK = en, transparent while en is high) -> lq
//   n3 -> u10 dff_x1 (CLK = clk, the block's clock: Q takes D as clk rises) -> fq
module fascil_block (din, vb, en, clk, dout, outp, outn, hi, lo, lq, fq);
  input din, vb, en, clk;
  output dout, outp, outn, hi, lo, lq, fq;
  wire n1, n1b, n3, c1p, c1n, c2p, c2n;
  fascil_buf_x1 u1 (.A(din), .X(n1));
  fascil_inv_x1 u2 (.A(n1), .Y(n1b));
  fascil_inv_x4 u3 (.A(n1b), .Y(n3));
  fascil_buf_x4 u4 (.A(n3), .X(dout));
  cml_buf_500u  c1 (.INP(n1), .INN(n1b), .VB(vb), .OUTP(c1p), .OUTN(c1n));
  cml_buf_1000u c2 (.INP(c1p), .INN(c1n), .VB(vb), .OUTP(c2p), .OUTN(c2n));
  fascil_inv_x1 u5 (.A(c2p), .Y(outn));
  fascil_inv_x1 u6 (.A(c2n), .Y(outp));
  fascil_tiehi  u7 (.H(hi));
  fascil_tielo  u8 (.L(lo));
  fascil_dlatch_x1 u9 (.D(n1), .CLK(en), .Q(lq));
  fascil_dff_x1 u10 (.D(n3), .CLK(clk), .Q(fq));
endmodule
