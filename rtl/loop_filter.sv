// Proportional-integral loop filter in fine-code units with a first-order sigma-delta on the fraction.
module loop_filter (
    input  logic               clock,           // REF_CLK, rising edge
    input  logic               resetb,
    input  logic signed [11:0] phase_error,     // 64ths of a coarse step, positive when DIV is late
    input  logic [15:0]        kp,              // fine LSB per error LSB, times 2^16
    input  logic [15:0]        ki,              // fine LSB per error LSB, times 2^20
    input  logic [1:0]         gear,            // both gains times 2^gear
    input  logic               load,
    input  logic [11:0]        load_fine,       // fine code, 4 fractional bits
    input  logic [11:0]        load_integrator, // 4 fractional bits
    output logic [7:0]         fine,            // F = 16 * count(FT) + FB
    output logic [14:0]        ft,
    output logic [3:0]         fb,
    output logic [11:0]        code,            // fine code before the sigma-delta, 4 fractional bits
    output logic [27:0]        integrator       // 20 fractional bits
);

  localparam logic [27:0] INTEGRATOR_MAX = '1;
  localparam logic [7:0]  FINE_RESET = 8'd128;

  // GAINS AND PRODUCTS, IN 2^-20 OF A FINE LSB
  logic [18:0] kp_geared;
  logic [18:0] ki_geared;
  logic signed [39:0] proportional;
  logic signed [39:0] integral_step;

  assign kp_geared = {3'b000, kp} << gear;
  assign ki_geared = {3'b000, ki} << gear;
  assign proportional = 40'($signed({1'b0, kp_geared})) * 40'(phase_error) * 40'sd16;
  assign integral_step = 40'($signed({1'b0, ki_geared})) * 40'(phase_error);

  // INTEGRATOR AND CODE
  // A late DIV (positive error) must lower the load, so both terms are subtracted.
  logic signed [39:0] integrator_sum;
  logic [27:0]        integrator_next;
  logic signed [39:0] code_sum;
  logic signed [39:0] code_rounded;
  logic [11:0]        code_next;

  assign integrator_sum = $signed({12'b0, integrator}) - integral_step;
  assign integrator_next = (integrator_sum < 0) ? '0
                         : (integrator_sum > $signed({12'b0, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                         : integrator_sum[27:0];

  assign code_sum = $signed({12'b0, integrator_next}) - proportional;
  assign code_rounded = (code_sum + 40'sd32768) >>> 16;
  assign code_next = (code_rounded < 0) ? '0
                   : (code_rounded > 40'sd4095) ? 12'hfff
                   : code_rounded[11:0];

  // SIGMA-DELTA INTO THE FINE LSB
  logic [3:0] accumulator;
  logic [4:0] fraction_sum;
  logic [8:0] fine_sum;
  logic [7:0] fine_next;

  assign fraction_sum = {1'b0, accumulator} + {1'b0, code_next[3:0]};
  assign fine_sum = {1'b0, code_next[11:4]} + {8'b0, fraction_sum[4]};
  assign fine_next = fine_sum[8] ? 8'hff : fine_sum[7:0];

  // THERMOMETER SPLIT
  function automatic logic [14:0] thermometer(input logic [3:0] units);
    for (int i = 0; i < 15; i++) thermometer[i] = (4'(i) < units);
  endfunction

  // REGISTERS
  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      integrator <= {FINE_RESET, 20'b0};
      code <= {FINE_RESET, 4'b0};
      accumulator <= '0;
      fine <= FINE_RESET;
      ft <= thermometer(FINE_RESET[7:4]);
      fb <= FINE_RESET[3:0];
    end else if (load) begin
      integrator <= {load_integrator, 16'b0};
      code <= load_fine;
      accumulator <= '0;
      fine <= load_fine[11:4];
      ft <= thermometer(load_fine[11:8]);
      fb <= load_fine[7:4];
    end else begin
      integrator <= integrator_next;
      code <= code_next;
      accumulator <= fraction_sum[3:0];
      fine <= fine_next;
      ft <= thermometer(fine_next[7:4]);
      fb <= fine_next[3:0];
    end
  end

endmodule
