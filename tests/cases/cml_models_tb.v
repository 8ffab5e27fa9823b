// Self-checking bench of the current-mode cells' Verilog models (tests/test_cml_models.py
// runs it with Icarus). Prints "FAIL ..." on any mismatch and "DONE n checks" at the end.
`timescale 1ps/1ps
module tb;
  reg d = 0, ck = 0;
  wire bp, bn, lq, lqn, fq, fqn, vq, vqn, cp, cn, oa, ob, ox;
  integer checks = 0, fails = 0;
  cml_buf    ub (.INP(d), .INN(~d), .OUTP(bp), .OUTN(bn));
  cml_dlatch ul (.D(d), .DN(~d), .CK(ck), .CKN(~ck), .Q(lq), .QN(lqn));
  cml_dff    uf (.D(d), .DN(~d), .CK(ck), .CKN(~ck), .Q(fq), .QN(fqn));
  cml_div2   uv (.CK(ck), .CKN(~ck), .Q(vq), .QN(vqn));
  wire x0, x0n, x1, x1n;
  cml_demux12 ux (.D(d), .DN(~d), .CK(ck), .CKN(~ck), .Q0(x0), .Q0N(x0n), .Q1(x1), .Q1N(x1n));
  reg [15:0] pat = 16'b1011_0010_0111_0100;
  reg p0, p1;
  integer k;
  cmos2cml    uc (.A(d), .OUTP(cp), .OUTN(cn));
  cml2cmos_da ua (.INP(d), .INN(~d), .OUT(oa));
  cml2cmos_sb us (.INP(d), .INN(~d), .OUT(ob));
  cml2cmos_da un (.INP(d), .INN(d), .OUT(ox));  // not complementary: undefined
  // clock control: I/Q divider, selector, phase shifter, bit rotator
  reg a = 0, b = 0, s = 0;
  wire iq, iqn, im, imn, so, son, po, pon, xo, xon;
  cml_div2_iq ui (.CK(ck), .CKN(~ck), .Q(iq), .QN(iqn), .QM(im), .QMN(imn));
  cml_sel    usel (.A(a), .AN(~a), .B(b), .BN(~b), .S(s), .SN(~s), .OUTP(so), .OUTN(son));
  cml_phase  up (.D0(a), .D0N(~a), .D90(b), .D90N(~b), .P90(s), .P90N(~s), .OUTP(po), .OUTN(pon));
  cml_xor    uxr (.D(a), .DN(~a), .INV(s), .INVN(~s), .OUTP(xo), .OUTN(xon));
  reg prev_iq, prev_im;
  integer ia, ib, is;
  task check(input cond, input [8*40-1:0] what);
    begin checks = checks + 1; if (!cond) begin fails = fails + 1; $display("FAIL %0s at %0t", what, $time); end end
  endtask
  reg prev_vq;
  initial begin
    // initialise the divider's state (a real divider starts in either state)
    force uv.ff.master.Q = 0; force uv.ff.slave.Q = 0;
    force ui.master.Q = 0; force ui.slave.Q = 0; #1;
    release uv.ff.master.Q; release uv.ff.slave.Q;
    release ui.master.Q; release ui.slave.Q;
    ck = 1; #1 ck = 0; #1 check(fq === 0, "dff takes D=0 at a first edge");
    #10 check(cp === 0 && cn === 1 && oa === 0 && ob === 0, "converters follow D=0");
    check(ox === 1'bx, "cml2cmos: equal inputs give x");
    d = 1; #1 check(bp === 1 && bn === 0, "buf follows");
    check(cp === 1 && cn === 0, "cmos2cml follows A");
    check(oa === 1 && ob === 1, "cml2cmos_da/sb follow INP");
    ck = 1; #1 check(lq === 1, "latch transparent on CK high");
    d = 0; #1 check(lq === 0, "latch follows D while CK high");
    ck = 0; #1 d = 1; #1 check(lq === 0, "latch holds on CK low");
    check(fq === 1, "dff took D=1 at the last rising edge");
    d = 0; #1 check(fq === 1, "dff holds while CK is low");
    ck = 1; #1 check(fq === 0, "dff takes D=0 at the rising edge");
    d = 1; #1 check(fq === 0, "dff holds after the edge");
    ck = 0; #1 check(fq === 0, "dff holds at the falling edge");
    repeat (6) begin  // divider: one edge per iteration
      prev_vq = vq;
      ck = 1; #1 check(vq === ~prev_vq, "div2 toggles at each rising edge");
      ck = 0; #1 check(vq === ~prev_vq, "div2 holds at the falling edge");
      check(vqn === ~vq, "div2 QN is the complement");
    end
    // demux: rising edges take the even bits, falling edges the odd ones; both
    // outputs change at the falling edge only
    for (k = 0; k < 8; k = k + 1) begin
      p0 = x0; p1 = x1;
      d = pat[2*k]; #1 ck = 1; #1 check(x0 === p0 && x1 === p1, "demux holds at the rising edge");
      d = pat[2*k+1]; #1 check(x0 === p0 && x1 === p1, "demux holds while CK is high");
      ck = 0; #1 check(x0 === pat[2*k] && x1 === pat[2*k+1], "demux Q0/Q1 = even/odd bit");
      check(x0n === ~x0 && x1n === ~x1, "demux QN are the complements");
      d = ~d; #1 check(x0 === pat[2*k] && x1 === pat[2*k+1], "demux holds while CK is low");
    end
    // I/Q divider: Q toggles at rising edges, QM at falling edges, QM = ~Q after a
    // falling edge and QM = Q after a rising edge (Q lags QM by half an input period)
    repeat (4) begin
      prev_iq = iq; prev_im = im;
      ck = 1; #1 check(iq === ~prev_iq && im === prev_im, "div2_iq: Q toggles at rising, QM holds");
      check(im === iq, "div2_iq: Q took QM");
      prev_iq = iq; prev_im = im;
      ck = 0; #1 check(im === ~prev_im && iq === prev_iq, "div2_iq: QM toggles at falling, Q holds");
      check(im === ~iq && imn === ~im && iqn === ~iq, "div2_iq: QM = QN, complements");
    end
    // selector, phase shifter and bit rotator over every input combination
    for (is = 0; is < 2; is = is + 1)
      for (ia = 0; ia < 2; ia = ia + 1)
        for (ib = 0; ib < 2; ib = ib + 1) begin
          s = is; a = ia; b = ib; #1;
          check(so === (s ? a : b) && son === ~so, "sel: OUT = S ? A : B");
          check(po === (s ? b : a) && pon === ~po, "phase: OUT = P90 ? D90 : D0");
          check(xo === (a ^ s) && xon === ~xo, "xor: OUT = D ^ INV");
        end
    s = 1; #1 force usel.SN = 1; #1 check(so === 1'bx, "sel: S = SN gives x"); release usel.SN;
    $display("DONE %0d checks %0d fails", checks, fails);
    $finish;
  end
endmodule
