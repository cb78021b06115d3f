// Drives the loop bench's wrapper as its deck does: reset to RESET_END, PRE's pulses, then REF
// from FIRST_EDGE with LOAD over the first rise and fall. DIV stays in bin 5, and the fine count
// of the measurement at rise k is COUNTS[k % 16], so each logged error names its rise.
`timescale 1ps/1ps
module loop_bench_driver;

  logic        REF_CLK = 1'b0;
  logic        RESETB = 1'b1;
  logic        LOAD = 1'b0;
  logic        PRE = 1'b0;
  logic [8:0]  TC = 9'b111100000;
  logic [15:0] TF = '0;
  logic [5:0]  CNT = '0;
  logic [4:0]  BAND;
  logic [14:0] FT;
  logic [3:0]  FB;
  logic [7:0]  SEL;
  logic        CLK_EN;

  loop_bench bench (.*);

  // the counts as hex digits, rise 0 lowest
  localparam logic [63:0] COUNTS = 64'h9d4b_6f2a_8e17_c593;

  initial begin
    real reset_end, preroll_start, first_edge;
    int pulses, cycles;
    if (!$value$plusargs("reset_end=%f", reset_end)) $fatal(1, "no +reset_end=");
    if (!$value$plusargs("preroll_start=%f", preroll_start)) $fatal(1, "no +preroll_start=");
    if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "no +pulses=");
    if (!$value$plusargs("first_edge=%f", first_edge)) $fatal(1, "no +first_edge=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    // times in ns
    #200 RESETB = 1'b0;
    #(reset_end * 1000 - 200) RESETB = 1'b1;
    #(preroll_start * 1000 - reset_end * 1000);
    repeat (pulses) begin
      PRE = 1'b1;
      #500 PRE = 1'b0;
      #500;
    end
    #(first_edge * 1000 - preroll_start * 1000 - pulses * 1000 - 2000) LOAD = 1'b1;
    #2000;
    for (int k = 0; k < cycles; k++) begin
      REF_CLK = 1'b1;
      #3000;
      TF = 16'(32'hffff << COUNTS[4*(k % 16) +: 4]) ^ 16'hffff;
      CNT = 6'(CNT + 20);
      #7000 REF_CLK = 1'b0;
      #5000 LOAD = 1'b0;
      #5000;
    end
    $display("done");
    $finish;
  end

endmodule
