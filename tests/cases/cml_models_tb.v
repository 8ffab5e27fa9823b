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
  task check(input cond, input [8*40-1:0] what);
    begin checks = checks + 1; if (!cond) begin fails = fails + 1; $display("FAIL %0s at %0t", what, $time); end end
  endtask
  reg prev_vq;
  initial begin
    // initialise the divider's state (a real divider starts in either state)
    force uv.ff.master.Q = 0; force uv.ff.slave.Q = 0; #1;
    release uv.ff.master.Q; release uv.ff.slave.Q;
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
    $display("DONE %0d checks %0d fails", checks, fails);
    $finish;
  end
endmodule
