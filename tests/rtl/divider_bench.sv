// Divides the numerator and denominator pairs given as plusargs and prints each quotient.
`timescale 1ns / 1ps
module divider_bench;

  logic        clock = 1'b0;
  logic        resetb = 1'b0;
  logic        start = 1'b0;
  logic [31:0] numerator;
  logic [15:0] denominator;
  logic        busy;
  logic [31:0] quotient;

  divider #(.WIDTH(32), .DENOMINATOR_WIDTH(16)) dut (.*);

  always #10 clock = ~clock;

  int unsigned n;
  int unsigned d;
  int count;

  initial begin
    if (!$value$plusargs("count=%d", count)) count = 0;
    repeat (2) @(negedge clock);
    resetb = 1'b1;
    for (int i = 0; i < count; i++) begin
      if (!$value$plusargs($sformatf("n%0d=%%d", i), n) || !$value$plusargs($sformatf("d%0d=%%d", i), d)) begin
        $display("missing pair %0d", i);
        $finish;
      end
      @(negedge clock);
      numerator = n;
      denominator = 16'(d);
      start = 1'b1;
      @(negedge clock);
      start = 1'b0;
      while (busy) @(negedge clock);
      $display("quotient %0d %0d %0d", n, d, quotient);
    end
    $display("done");
    $finish;
  end

endmodule
