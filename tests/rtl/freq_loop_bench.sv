// Runs freq_loop's period step and then one frequency correction against counts given as
// plusargs, and prints the period step, the corrected word and fine code, the failure flag and
// the cycles that the correction took.
//   +low=C +high=C     DCO cycles a reference cycle at fine codes 64 and 192 (period step)
//   +count=C           DCO cycles a reference cycle while the word is the starting word
//   +count_hop=C       the same after a band hop (word + 1 or word - 1)
//   +word=W +fine=F    starting band word and fine code (4 fractional bits)
//   +divide=N
`timescale 1ns / 1ps
module freq_loop_bench;

  logic        clock = 1'b0;
  logic        resetb = 1'b0;
  logic        start_step = 1'b0;
  logic        start_lock = 1'b0;
  logic        start_gain = 1'b0;
  logic [4:0]  divide;
  logic [5:0]  count_step;
  logic [5:0]  word_in;
  logic [11:0] fine_in;
  logic [7:0]  alpha = 8'd38;
  logic [15:0] tc_ratio = 16'd4096;
  logic        busy;
  logic        failed;
  logic [5:0]  word;
  logic [11:0] fine;
  logic [15:0] period_step;
  logic [15:0] kp;

  freq_loop dut (.*);

  always #10 clock = ~clock;

  int low, high, count, count_hop, start_word, start_fine, n, cycles;

  // the counts follow the codes that the block puts out
  always_comb begin
    if (busy && word != 6'(start_word)) count_step = 6'(count_hop);
    else if (busy && fine == 12'd1024) count_step = 6'(low);
    else if (busy && fine == 12'd3072) count_step = 6'(high);
    else count_step = 6'(count);
  end

  initial begin
    if (!$value$plusargs("low=%d", low) || !$value$plusargs("high=%d", high)
        || !$value$plusargs("count=%d", count) || !$value$plusargs("count_hop=%d", count_hop)
        || !$value$plusargs("word=%d", start_word) || !$value$plusargs("fine=%d", start_fine)
        || !$value$plusargs("divide=%d", n))
      $fatal(1, "missing plusarg: +low +high +count +count_hop +word +fine +divide");
    divide = 5'(n);
    word_in = 6'(start_word);
    fine_in = 12'(start_fine);
    repeat (2) @(negedge clock);
    resetb = 1'b1;
    @(negedge clock);
    start_step = 1'b1;
    @(negedge clock);
    start_step = 1'b0;
    while (busy) @(negedge clock);
    $display("period_step %0d failed %0d", period_step, failed);
    start_lock = 1'b1;
    @(negedge clock);
    start_lock = 1'b0;
    cycles = 1;
    while (busy) begin
      @(negedge clock);
      cycles++;
    end
    $display("corrected word %0d fine %0d failed %0d cycles %0d", word, fine, failed, cycles);
    $display("done");
    $finish;
  end

endmodule
