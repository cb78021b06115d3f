// Proportional-integral loop filter with the integrator in DCO fine-code units, read from the
// gain tables, with band hop on fine saturation and a first-order sigma-delta on the fraction.
module loop_filter (
    input  logic         clock,            // REF_CLK, falling edge
    input  logic         resetb,
    input  logic         update,           // a measurement of the running loop: step the filter
    input  logic         gear_shift,       // the integrator takes the code, so a new gear moves no code
    input  logic [3:0]   middle_index,     // bin whose middle the error starts from, 0..9
    input  logic [4:0]   fine_count,       // arbiters set, 1..15 where the residue is used
    input  logic         fine_used,
    input  logic [319:0] code_middle,      // loop_tables
    input  logic [319:0] integral_middle,
    input  logic [479:0] code_fine,
    input  logic [479:0] integral_fine,
    input  logic         load,
    input  logic [4:0]   load_band,
    input  logic [11:0]  load_fine,        // fine code, 4 fractional bits
    input  logic [11:0]  load_integrator,  // 4 fractional bits
    output logic [4:0]   band,
    output logic [7:0]   fine,             // F = 16 * count(FT) + FB
    output logic [14:0]  ft,
    output logic [3:0]   fb,
    output logic [11:0]  code,             // fine code before the sigma-delta, 4 fractional bits
    output logic [28:0]  integrator,       // 21 fractional bits
    output logic         hop               // the band moved at the last update
);

  localparam logic [28:0] INTEGRATOR_MAX = '1;
  localparam logic [7:0]  FINE_MIDDLE = 8'd128;
  localparam logic [4:0]  BAND_MAX = 5'd31;

  // TABLE READ
  logic [3:0]         fine_index;
  logic signed [31:0] code_step_middle;
  logic signed [31:0] code_step_fine;
  logic signed [31:0] integral_step_middle;
  logic signed [31:0] integral_step_fine;

  assign fine_index = fine_used ? 4'(fine_count - 5'd1) : 4'd0;
  assign code_step_middle = $signed(code_middle[32*middle_index +: 32]);
  assign integral_step_middle = $signed(integral_middle[32*middle_index +: 32]);
  assign code_step_fine = fine_used ? $signed(code_fine[32*fine_index +: 32]) : 32'sd0;
  assign integral_step_fine = fine_used ? $signed(integral_fine[32*fine_index +: 32]) : 32'sd0;

  // TWO ADDITIONS
  // A late DIV (positive error) must lower the load, so both steps are subtracted. The code
  // is the integrator before this step less the proportional and integral steps together.
  logic signed [32:0] integral_step;
  logic signed [32:0] code_step;
  logic signed [34:0] integral_sum;
  logic signed [34:0] code_sum;
  logic signed [34:0] code_rounded;
  logic [11:0]        code_next;
  logic [28:0]        integrator_next;
  logic               hop_down;
  logic               hop_up;

  assign integral_step = 33'(integral_step_middle) + 33'(integral_step_fine);
  assign code_step = 33'(code_step_middle) + 33'(code_step_fine);
  assign integral_sum = $signed({6'b0, integrator}) - 35'(integral_step);
  assign code_sum = $signed({6'b0, integrator}) - 35'(code_step);
  assign code_rounded = (code_sum + 35'sd65536) >>> 17;

  // BAND HOP AND SATURATION
  // The integrator holds the mean code, so only it running out of the fine range moves the
  // band (a proportional kick does not). The hop restarts at mid code, within the overlap of
  // adjacent bands (a band step is at most 0.6 of the fine range); at the band word's ends
  // the codes saturate.
  assign hop_down = integral_sum < 0 && band != 5'd0;
  assign hop_up = integral_sum > $signed({6'b0, INTEGRATOR_MAX}) && band != BAND_MAX;
  assign integrator_next = (integral_sum < 0) ? '0
                         : (integral_sum > $signed({6'b0, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                         : integral_sum[28:0];
  assign code_next = (code_rounded < 0) ? '0
                   : (code_rounded > 35'sd4095) ? 12'hfff
                   : code_rounded[11:0];

  // SIGMA-DELTA INTO THE FINE LSB
  // It runs every cycle, on the held code too, so that a hold keeps the DCO's mean frequency
  // and not the last dithered LSB (half an LSB is 5.5 ps of drift a cycle at N = 20).
  logic [3:0]  accumulator;
  logic [11:0] code_applied;
  logic [4:0]  fraction_sum;
  logic [8:0]  fine_sum;
  logic [7:0]  fine_next;

  assign code_applied = update ? code_next : code;
  assign fraction_sum = {1'b0, accumulator} + {1'b0, code_applied[3:0]};
  assign fine_sum = {1'b0, code_applied[11:4]} + {8'b0, fraction_sum[4]};
  assign fine_next = fine_sum[8] ? 8'hff : fine_sum[7:0];

  // THERMOMETER SPLIT
  function automatic logic [14:0] thermometer(input logic [3:0] units);
    for (int i = 0; i < 15; i++) thermometer[i] = (4'(i) < units);
  endfunction

  // REGISTERS
  always_ff @(negedge clock or negedge resetb) begin
    if (!resetb) begin
      band <= '0;
      integrator <= {FINE_MIDDLE, 21'b0};
      code <= {FINE_MIDDLE, 4'b0};
      accumulator <= '0;
      fine <= FINE_MIDDLE;
      ft <= thermometer(FINE_MIDDLE[7:4]);
      fb <= FINE_MIDDLE[3:0];
      hop <= 1'b0;
    end else if (load) begin
      band <= load_band;
      integrator <= {load_integrator, 17'b0};
      code <= load_fine;
      accumulator <= '0;
      fine <= load_fine[11:4];
      ft <= thermometer(load_fine[11:8]);
      fb <= load_fine[7:4];
      hop <= 1'b0;
    end else if (update && (hop_down || hop_up)) begin
      hop <= 1'b1;
      band <= hop_down ? band - 5'd1 : band + 5'd1;
      integrator <= {FINE_MIDDLE, 21'b0};
      code <= {FINE_MIDDLE, 4'b0};
      fine <= FINE_MIDDLE;
      ft <= thermometer(FINE_MIDDLE[7:4]);
      fb <= FINE_MIDDLE[3:0];
    end else begin
      if (gear_shift) integrator <= {code, 17'b0};
      else if (update) integrator <= integrator_next;
      if (update) begin
        code <= code_next;
        hop <= 1'b0;
      end
      accumulator <= fraction_sum[3:0];
      fine <= fine_next;
      ft <= thermometer(fine_next[7:4]);
      fb <= fine_next[3:0];
    end
  end

endmodule
