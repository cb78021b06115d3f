// Frequency watch while tracking: the DCO count summed over blocks of 16 reference cycles.
// A block more than 1/16 away from 16 N is a wrong band or a harmonic lock: the phase loop can
// hold DIV at 2 fref, but the count can't read 16 N there.
`timescale 1ns / 1ps
module frequency_watch (
    input  logic       clock,         // REF_CLK, rising edge
    input  logic       resetb,
    input  logic       watching,      // low: no block under way; the first block starts as it rises
    input  logic [4:0] divide,        // N
    input  logic [5:0] count_step,    // DCO cycles in the last reference cycle
    output logic       lost           // one cycle after a block's sixteenth count, when it is off
);

  // Every block sums exactly 16 counts, the first after the watch starts too. A first block of
  // 15 counts read 15 N for a DCO on N fref, one N short of 16 N, which is the limit itself, so a
  // single count short of N (the counter's retiming, or a phase pull-in) flagged a DCO on frequency.
  logic [3:0]  cycle;
  logic [10:0] sum;             // counts of the block's earlier cycles
  logic [10:0] block_sum;       // with this cycle's count: 16 counts at cycle 15
  logic [10:0] target;
  logic [10:0] error;

  assign block_sum = sum + 11'(count_step);
  assign target = 11'(divide) << 4;
  assign error = (block_sum >= target) ? block_sum - target : target - block_sum;

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      cycle <= '0;
      sum <= '0;
      lost <= 1'b0;
    end else if (!watching) begin
      cycle <= '0;
      sum <= '0;
      lost <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      if (cycle == 4'd15) begin
        sum <= '0;
        lost <= error > (target >> 4);
      end else begin
        sum <= block_sum;
        lost <= 1'b0;
      end
    end
  end

endmodule
