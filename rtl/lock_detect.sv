// Lock and loss of lock from the mean of |e| and the DCO count over the last 16 measurements.
// A signed mean passes through zero at a step response's undershoot, so only |e| is judged.
module lock_detect (
    input  logic               clock,       // REF_CLK, falling edge
    input  logic               resetb,
    input  logic               restart,     // the loop is not running: the window empties, no lock
    input  logic               sample,      // a measurement of the running loop
    input  logic signed [11:0] error,       // 64ths of Tc
    input  logic               saturated,   // the coarse code read outside the line
    input  logic [5:0]         count,       // DCO cycles in the reference cycle
    input  logic [4:0]         divide,      // N
    output logic               lock,
    output logic               lock_lost    // lock ended on the loss limit; low again at the next lock
);

  localparam int WINDOW = 16;
  localparam logic [14:0] LOCK_SUM = 15'd256;   // mean |e| at most 0.25 Tc (16 64ths)
  localparam logic [14:0] LOSS_SUM = 15'd768;   // mean |e| above 0.75 Tc (48 64ths)
  localparam logic [2:0]  LOSS_SATURATED = 3'd4;

  logic [10:0]          size;
  logic [16*11-1:0]     sizes;       // newest at [10:0]
  logic [16*6-1:0]      counts;
  logic [4:0]           filled;
  logic [14:0]          size_sum;
  logic [9:0]           count_sum;
  logic [2:0]           saturated_run;

  // |e|, with -2048 read as 2047
  assign size = (error == -12'sd2048) ? 11'd2047 : error[11] ? 11'(-error) : 11'(error);

  // THE WINDOW'S SUMS AFTER THIS SAMPLE
  logic [14:0] size_sum_next;
  logic [9:0]  count_sum_next;
  logic [4:0]  filled_next;
  logic [2:0]  saturated_next;
  logic [9:0]  target;
  logic        counts_ok;
  logic        good;
  logic        bad;

  assign size_sum_next = size_sum + 15'(size) - ((filled == 5'(WINDOW)) ? 15'(sizes[16*11-1 -: 11]) : 15'd0);
  assign count_sum_next = count_sum + 10'(count) - ((filled == 5'(WINDOW)) ? 10'(counts[16*6-1 -: 6]) : 10'd0);
  assign filled_next = (filled == 5'(WINDOW)) ? filled : filled + 5'd1;
  assign saturated_next = !saturated ? 3'd0 : (saturated_run == LOSS_SATURATED) ? saturated_run : saturated_run + 3'd1;
  assign target = {1'b0, divide, 4'b0};   // 16 N
  // 16 N +/- 1: REF can sit on the counter's retiming edge, so one cycle's count moves to the next
  assign counts_ok = count_sum_next + 10'd1 >= target && count_sum_next <= target + 10'd1;
  assign good = filled_next == 5'(WINDOW) && size_sum_next <= LOCK_SUM && counts_ok;
  assign bad = (filled_next == 5'(WINDOW) && size_sum_next > LOSS_SUM) || saturated_next >= LOSS_SATURATED;

  always_ff @(negedge clock or negedge resetb) begin
    if (!resetb) begin
      sizes <= '0;
      counts <= '0;
      filled <= '0;
      size_sum <= '0;
      count_sum <= '0;
      saturated_run <= '0;
      lock <= 1'b0;
      lock_lost <= 1'b0;
    end else if (restart || (sample && lock && bad)) begin
      // a loss of lock also empties the window, so that lock again needs 16 new samples
      sizes <= '0;
      counts <= '0;
      filled <= '0;
      size_sum <= '0;
      count_sum <= '0;
      saturated_run <= '0;
      lock <= 1'b0;
      lock_lost <= !restart;
    end else if (sample) begin
      sizes <= {sizes[15*11-1:0], size};
      counts <= {counts[15*6-1:0], count};
      filled <= filled_next;
      size_sum <= size_sum_next;
      count_sum <= count_sum_next;
      saturated_run <= saturated_next;
      if (!lock && good) begin
        lock <= 1'b1;
        lock_lost <= 1'b0;
      end
    end
  end

endmodule
