// Count-based DCO measurements: the period step of the fine code, a frequency correction and the loop gain.
`timescale 1ns / 1ps
module freq_loop (
    input  logic        clock,
    input  logic        resetb,
    input  logic        start_step,    // counts over 256 cycles at fine codes 64 and 192
    input  logic        start_lock,    // one correction from 32 cycles of count, repeated after a band hop
    input  logic        start_gain,    // KP from alpha, Tc / Tref, N and the period step
    input  logic [4:0]  divide,
    input  logic [5:0]  count_step,
    input  logic [5:0]  word_in,
    input  logic [11:0] fine_in,       // 4 fractional bits
    input  logic [7:0]  alpha,         // 1/256
    input  logic [15:0] tc_ratio,      // Tc / Tref, 2^-20
    output logic        busy,
    output logic        failed,
    output logic [5:0]  word,
    output logic [11:0] fine,
    output logic [15:0] period_step,   // count difference over 256 cycles for 128 fine codes
    output logic [15:0] kp             // fine LSB per error LSB (Tc / 64), 2^-16
);

  // With dT the period step of one fine code, 256 cycles count 256 Tref / T and T = Tref / N,
  // so the step count is dC = 128 * 256 * N^2 * dT / Tref. Then
  //   kp = alpha * (Tc / 64) / (N * dT) = alpha * (Tc / Tref) * 512 * N / dC,
  // and with alpha in 1/256 and Tc / Tref in 2^-20, KP = kp * 2^16 = alpha * tc_ratio * N / (8 dC).
  // Over 32 cycles one fine code moves the count by dC / 1024, so a count error E needs
  // E * 1024 / dC codes, 16384 E / dC in 1/16 codes. A correction of 8192 or more (2 E >= dC)
  // is past the fine range from any code, so only 13 quotient bits are ever needed: the
  // division starts with 2 E as its remainder and takes 13 steps (the 32-bit divider, which the
  // gain still uses, took 32), and a wake that hops a band divides twice.
  localparam int SETTLE = 3;
  localparam logic [11:0] FINE_LOW = 12'd1024;
  localparam logic [11:0] FINE_HIGH = 12'd3072;
  localparam logic [11:0] FINE_MIDDLE = 12'd2048;

  typedef enum logic [3:0] {IDLE, STEP_LOW, STEP_HIGH, LOCK_COUNT, LOCK_DIVIDE, LOCK_DIVIDING,
                            LOCK_APPLY, GAIN_DIVIDE, GAIN_APPLY} phase_t;
  phase_t phase;

  logic [8:0]  cycle_count;
  logic [1:0]  settle_count;
  logic [13:0] sum;
  logic [13:0] low_sum;
  logic [8:0]  window;
  logic        counted;
  logic [1:0]  hops;
  logic        fast;

  logic        divide_start;
  logic        divide_busy;
  logic [31:0] numerator;
  logic [15:0] denominator;
  logic [31:0] quotient;
  logic [13:0] target;
  logic [13:0] count_error;
  logic signed [13:0] fine_next;

  // CORRECTION: 16384 E / dC, 13 bits, by restoring division from the remainder 2 E
  logic [15:0] remainder;
  logic [16:0] remainder_shifted;
  logic [12:0] correction;
  logic [3:0]  correction_steps;
  logic [15:0] doubled_error;    // 2 E
  logic        beyond_range;     // 2 E >= dC: a correction of 8192 or more

  divider #(.WIDTH(32), .DENOMINATOR_WIDTH(16)) division (
      .clock(clock),
      .resetb(resetb),
      .start(divide_start),
      .numerator(numerator),
      .denominator(denominator),
      .busy(divide_busy),
      .quotient(quotient)
  );

  assign busy = (phase != IDLE);
  assign window = (phase == LOCK_COUNT) ? 9'd32 : 9'd256;
  assign counted = (settle_count == 2'(SETTLE)) && (cycle_count == window);
  assign target = 14'(divide) << 5;
  assign count_error = fast ? sum - target : target - sum;
  assign fine_next = fast ? 14'(fine) + 14'(correction) : 14'(fine) - 14'(correction);
  assign remainder_shifted = {remainder, 1'b0};
  assign doubled_error = {1'b0, count_error, 1'b0};

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      phase <= IDLE;
      failed <= 1'b0;
      word <= 6'd32;
      fine <= FINE_MIDDLE;
      period_step <= 16'd256;
      kp <= '0;
      cycle_count <= '0;
      settle_count <= '0;
      sum <= '0;
      low_sum <= '0;
      hops <= '0;
      fast <= 1'b0;
      divide_start <= 1'b0;
      numerator <= '0;
      denominator <= 16'd1;
      remainder <= '0;
      correction <= '0;
      correction_steps <= '0;
      beyond_range <= 1'b0;
    end else begin
      divide_start <= 1'b0;

      // COUNT AFTER SETTLING
      if (phase == STEP_LOW || phase == STEP_HIGH || phase == LOCK_COUNT) begin
        if (settle_count != 2'(SETTLE)) settle_count <= settle_count + 2'd1;
        else if (!counted) begin
          cycle_count <= cycle_count + 9'd1;
          sum <= sum + 14'(count_step);
        end
      end

      case (phase)
        IDLE: begin
          settle_count <= '0;
          cycle_count <= '0;
          sum <= '0;
          hops <= '0;
          if (start_step) begin
            phase <= STEP_LOW;
            failed <= 1'b0;
            word <= word_in;
            fine <= FINE_LOW;
          end else if (start_lock) begin
            phase <= LOCK_COUNT;
            failed <= 1'b0;
            word <= word_in;
            fine <= fine_in;
          end else if (start_gain) begin
            phase <= GAIN_DIVIDE;
            numerator <= 32'(alpha) * 32'(tc_ratio) * 32'(divide) + 32'(period_step) * 32'd4;
            denominator <= 16'(period_step << 3);
            divide_start <= 1'b1;
          end
        end

        // PERIOD STEP
        STEP_LOW: if (counted) begin
          low_sum <= sum;
          fine <= FINE_HIGH;
          phase <= STEP_HIGH;
          settle_count <= '0;
          cycle_count <= '0;
          sum <= '0;
        end
        STEP_HIGH: if (counted) begin
          // A higher code loads the ring more, so it counts fewer cycles.
          period_step <= (low_sum > sum) ? 16'(low_sum - sum) : 16'd0;
          failed <= !(low_sum > sum + 14'd16);
          fine <= FINE_MIDDLE;
          phase <= IDLE;
        end

        // FREQUENCY CORRECTION
        LOCK_COUNT: if (counted) begin
          fast <= sum > target;
          phase <= LOCK_DIVIDE;
        end
        LOCK_DIVIDE: begin
          remainder <= doubled_error;
          correction <= '0;
          correction_steps <= 4'd13;
          beyond_range <= doubled_error >= period_step;
          if (doubled_error >= period_step) phase <= LOCK_APPLY;
          else phase <= LOCK_DIVIDING;
        end
        LOCK_DIVIDING: begin
          if (remainder_shifted >= {1'b0, period_step}) begin
            remainder <= 16'(remainder_shifted - {1'b0, period_step});
            correction <= {correction[11:0], 1'b1};
          end else begin
            remainder <= remainder_shifted[15:0];
            correction <= {correction[11:0], 1'b0};
          end
          correction_steps <= correction_steps - 4'd1;
          if (correction_steps == 4'd1) phase <= LOCK_APPLY;
        end
        LOCK_APPLY: begin
          settle_count <= '0;
          cycle_count <= '0;
          sum <= '0;
          if (beyond_range || fine_next > 14'sd4095 || fine_next < 14'sd0) begin
            // Out of the fine range: hop one band toward the target and measure again.
            if (hops == 2'd3 || (fast && word[4:0] == 5'd31) || (!fast && word[4:0] == 5'd0)) begin
              fine <= fast ? 12'd4095 : 12'd0;
              failed <= 1'b1;
              phase <= IDLE;
            end else begin
              word <= fast ? word + 6'd1 : word - 6'd1;
              fine <= FINE_MIDDLE;
              hops <= hops + 2'd1;
              phase <= LOCK_COUNT;
            end
          end else begin
            fine <= 12'(fine_next);
            phase <= IDLE;
          end
        end

        // LOOP GAIN
        GAIN_DIVIDE: phase <= GAIN_APPLY;
        GAIN_APPLY: if (!divide_busy) begin
          kp <= (quotient[31:16] != '0) ? 16'hffff : quotient[15:0];
          failed <= quotient == '0;
          phase <= IDLE;
        end
        default: phase <= IDLE;
      endcase
    end
  end

endmodule
