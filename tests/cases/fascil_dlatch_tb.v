// Self-checking bench of the row latch's Verilog model verilog/fascil_dlatch_x1.v
// (tests/test_rowcells_views.py runs it with Icarus). Prints "FAIL ..." on any
// mismatch and "DONE n checks m fails" at the end.
`timescale 1ns/1ps
module tb;
  reg d = 0, clk = 0;
  wire q;
  integer checks = 0, fails = 0;
  fascil_dlatch_x1 dut (.D(d), .CLK(clk), .Q(q));
  task check(input cond, input [8*48-1:0] what);
    begin checks = checks + 1;
      if (!cond) begin fails = fails + 1; $display("FAIL %0s at %0t (q=%b)", what, $time, q); end
    end
  endtask
  initial begin
    #1 check(q === 1'bx, "unknown before the first transparent phase");
    clk = 1; #1 check(q === 0, "transparent: Q = D = 0");
    d = 1; #1 check(q === 1, "transparent: Q follows D up");
    d = 0; #1 check(q === 0, "transparent: Q follows D down");
    d = 1; #1 clk = 0; #1 check(q === 1, "CLK falls: Q keeps 1");
    d = 0; #1 check(q === 1, "opaque: D = 0 does not pass");
    d = 1; #1 d = 0; #1 check(q === 1, "opaque: a D pulse does not pass");
    clk = 1; #1 check(q === 0, "CLK rises: Q takes D = 0");
    clk = 0; #1 d = 1; #1 check(q === 0, "opaque: holds 0");
    clk = 1'bx; #1 check(q === 1'bx, "CLK unknown, D differs: X");
    clk = 0; d = 0; #1 clk = 1; #1 check(q === 0, "recovers when CLK is known");
    clk = 1'bx; #1 check(q === 0, "CLK unknown, D equal to Q: Q known");
    $display("DONE %0d checks %0d fails", checks, fails);
    $finish;
  end
endmodule
