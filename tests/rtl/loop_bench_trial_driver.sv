// Drives the loop bench's wrapper with the ten-cycle run's deck timing, to make a logic log for
// the power replay (tests/test_logicpower.py): RESETB low from 0.3 ns to RESET_END, PRE's
// pulses of 0.5 ns from PRELOAD_START, REF's rises at FIRST_EDGE + 0.1 ns + k * 20 ns (the
// source's 50 % point), LOAD from 2 ns before the first rise to a quarter period before rise
// LOAD_EDGES. DIV stands PHASE(k) coarse steps after tap 0 at rise k, a decaying swing about
// bin 5's middle (4.5): TC is the tap pattern, TF the arbiters' thermometer about the middle
// of the bin that SEL holds, and CNT counts DIVIDE a cycle. The words move 7 ns after the rise.
`timescale 1ps/1ps
module loop_bench_trial_driver;

  logic        REF_CLK = 1'b0;
  logic        RESETB = 1'b1;
  logic        LOAD = 1'b0;
  logic        PRE = 1'b0;
  logic [8:0]  TC = 9'b111100000;
  logic [15:0] TF = 16'h00ff;
  logic [5:0]  CNT = '0;
  logic [4:0]  BAND;
  logic [14:0] FT;
  logic [3:0]  FB;
  logic [7:0]  SEL;
  logic        CLK_EN;
  logic        DONE;

  loop_bench bench (.*);

  function automatic real phase(int k, real start);
    return 4.5 + start * $exp(-k / 4.0) * $cos(1.3 * k) + 0.05 * $sin(7.1 * k);
  endfunction

  initial begin
    real reset_end, preroll_start, first_edge, start, p, middle, residue;
    int pulses, cycles, load_edges, divide, zeros, fine, s;
    if (!$value$plusargs("reset_end=%f", reset_end)) $fatal(1, "no +reset_end=");
    if (!$value$plusargs("preroll_start=%f", preroll_start)) $fatal(1, "no +preroll_start=");
    if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "no +pulses=");
    if (!$value$plusargs("first_edge=%f", first_edge)) $fatal(1, "no +first_edge=");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles=");
    if (!$value$plusargs("load_edges=%d", load_edges)) load_edges = 2;
    if (!$value$plusargs("divide=%d", divide)) divide = 20;
    if (!$value$plusargs("start=%f", start)) start = 3.0;
    // times in ns
    #300 RESETB = 1'b0;
    #(reset_end * 1000 - 300) RESETB = 1'b1;
    #(preroll_start * 1000 - reset_end * 1000);
    repeat (pulses) begin
      PRE = 1'b1;
      #500 PRE = 1'b0;
      #500;
    end
    #(first_edge * 1000 + 100 - preroll_start * 1000 - pulses * 1000 - 2000) LOAD = 1'b1;
    #2000;
    for (int k = 0; k < cycles; k++) begin
      REF_CLK = 1'b1;
      #7000;
      p = phase(k, start);
      zeros = $floor(p) + 1;
      if (zeros < 0) zeros = 0;
      if (zeros > 9) zeros = 9;
      TC = 9'(9'h1ff << zeros);
      s = 5;
      for (int j = 0; j < 8; j++) if (SEL[j]) s = j + 1;
      middle = s - 0.5;
      fine = 0;
      for (int i = 0; i < 16; i++) begin
        residue = -0.7 + 1.4 * i / 15.0;
        if (p - middle > residue) fine = fine + 1;
      end
      TF = 16'(32'hffff << fine) ^ 16'hffff;
      CNT = 6'(CNT + divide);
      #3000 REF_CLK = 1'b0;
      if (k == load_edges - 1) begin
        #5000 LOAD = 1'b0;
        #5000;
      end else #10000;
    end
    $display("done");
    $finish;
  end

endmodule
