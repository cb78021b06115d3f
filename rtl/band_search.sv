// Coarse band search on the DCO's cycle count per reference cycle, SPEED as the band word's top bit.
`timescale 1ns / 1ps
module band_search (
    input  logic       clock,
    input  logic       resetb,
    input  logic       start,
    input  logic [4:0] divide,
    input  logic [5:0] count_step,   // DCO cycles in the last reference cycle
    output logic       busy,
    output logic       failed,
    output logic [5:0] word          // {SPEED, BAND}; a higher band is slower
);

  // The count is a frequency, so a DCO at twice or half the target reads 2 N or N / 2 and is
  // never taken for it; a phase detector alone would lock there. Below 3.2 GHz the 6-bit count
  // does not wrap.
  localparam int SETTLE = 3;
  localparam int CYCLES = 16;

  typedef enum logic [2:0] {IDLE, SPEED, SEARCH, LOWER, UPPER, DONE} phase_t;
  phase_t phase;

  logic [4:0]  settle_count;
  logic [4:0]  cycle_count;
  logic [10:0] sum;
  logic        measuring;
  logic        measured;
  logic [5:0]  trial;
  logic [2:0]  bit_index;
  logic [10:0] target;
  logic [10:0] lower_sum;
  logic [10:0] lower_error;
  logic [10:0] error;

  assign target = 11'(divide) << 4;
  assign measured = measuring && cycle_count == 5'(CYCLES);
  assign busy = (phase != IDLE) && (phase != DONE);

  // COUNT OVER 16 CYCLES
  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      measuring <= 1'b0;
      settle_count <= '0;
      cycle_count <= '0;
      sum <= '0;
    end else if (!measuring || measured) begin
      measuring <= busy && !(measured);
      settle_count <= '0;
      cycle_count <= '0;
      sum <= '0;
    end else if (settle_count != 5'(SETTLE)) begin
      settle_count <= settle_count + 5'd1;
    end else begin
      cycle_count <= cycle_count + 5'd1;
      sum <= sum + 11'(count_step);
    end
  end

  // SEARCH
  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      phase <= IDLE;
      word <= 6'd32;
      trial <= '0;
      bit_index <= '0;
      failed <= 1'b0;
      lower_sum <= '0;
    end else begin
      case (phase)
        IDLE, DONE: if (start) begin
          phase <= SPEED;
          word <= {1'b1, 5'd31};
          failed <= 1'b0;
        end
        SPEED: if (measured) begin
          // Fast range unless even its slowest band is above the target.
          word <= {(sum <= target), 5'd16};
          trial <= {(sum <= target), 5'd0};
          bit_index <= 3'd4;
          phase <= SEARCH;
        end
        SEARCH: if (measured) begin
          // Keep the bit while the DCO stays at or above the target.
          if (sum >= target) trial <= word;
          if (bit_index == 3'd0) begin
            phase <= LOWER;
            word <= (sum >= target) ? word : trial;
          end else begin
            bit_index <= bit_index - 3'd1;
            word <= ((sum >= target) ? word : trial) | (6'd1 << (bit_index - 3'd1));
          end
        end
        LOWER: if (measured) begin
          // word is the slowest band at or above the target; its neighbour is below it.
          lower_sum <= sum;
          if (word[4:0] == 5'd31) begin
            failed <= error > (target >> 4);
            phase <= DONE;
          end else begin
            word <= word + 6'd1;
            phase <= UPPER;
          end
        end
        UPPER: if (measured) begin
          if (error < lower_error) begin
            failed <= error > (target >> 4);
          end else begin
            word <= word - 6'd1;
            failed <= lower_error > (target >> 4);
          end
          phase <= DONE;
        end
        default: phase <= IDLE;
      endcase
    end
  end

  assign lower_error = (lower_sum >= target) ? lower_sum - target : target - lower_sum;
  assign error = (sum >= target) ? sum - target : target - sum;

endmodule
