// Self-checking bench of the row flip-flop's Verilog model verilog/fascil_dff_x1.v
// (tests/test_rowcells_views.py runs it with Icarus). Prints "FAIL ..." on any
// mismatch and "DONE n checks m fails" at the end.
`timescale 1ns/1ps
module tb;
  reg d = 0, clk = 0;
  wire q;
  integer checks = 0, fails = 0;
  fascil_dff_x1 dut (.D(d), .CLK(clk), .Q(q));
  task check(input cond, input [8*48-1:0] what);
    begin checks = checks + 1;
      if (!cond) begin fails = fails + 1; $display("FAIL %0s at %0t (q=%b)", what, $time, q); end
    end
  endtask
  initial begin
    #1 check(q === 1'bx, "unknown before the first rising edge");
    d = 1; #1 check(q === 1'bx, "CLK low: D does not pass");
    clk = 1; #1 check(q === 1, "rising edge: Q takes D = 1");
    d = 0; #1 check(q === 1, "CLK high: D = 0 does not pass");
    clk = 0; #1 check(q === 1, "falling edge: Q keeps 1");
    d = 1; #1 d = 0; #1 check(q === 1, "CLK low: a D pulse does not pass");
    clk = 1; #1 check(q === 0, "rising edge: Q takes D = 0");
    d = 1; #1 clk = 0; #1 check(q === 0, "falling edge with D = 1: Q keeps 0");
    clk = 1; #1 check(q === 1, "rising edge: Q takes D = 1");
    clk = 0; d = 0; #1 clk = 1'bx; #1 check(q === 1'bx, "CLK 0 -> X, D differs: X");
    clk = 0; #1 clk = 1; #1 check(q === 0, "recovers at a clean rising edge");
    clk = 0; #1 clk = 1'bx; #1 check(q === 0, "CLK 0 -> X, D equal to Q: Q known");
    clk = 0; #1 clk = 1; #1 d = 1; #1 clk = 1'bx; #1 clk = 0;
    #1 check(q === 0, "1 -> X -> 0 with D = 1: no rising edge");
    d = 0; #1 clk = 1'bx; #1 clk = 1; #1 check(q === 0, "0 -> X -> 1, D equal to Q: Q known");
    $display("DONE %0d checks %0d fails", checks, fails);
    $finish;
  end
endmodule
