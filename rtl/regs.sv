// Register block of the PLL logic: settings, overrides, the tracking-state load command and status.
`timescale 1ns / 1ps
module regs (
    input  logic        clock,
    input  logic        resetb,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    // SETTINGS
    output logic        enable,
    output logic        recalibrate,     // one-cycle pulse
    output logic        load,            // one-cycle pulse
    output logic [4:0]  divide,
    output logic [7:0]  alpha,           // loop gain, 1/256
    output logic [1:0]  gear_mode,       // 0 automatic, 1 normal, 2 wide
    output logic        override,
    output logic [5:0]  override_word,   // {SPEED, BAND}
    output logic [7:0]  override_fine,
    output logic [5:0]  load_word,
    output logic [3:0]  load_bin,
    output logic [1:0]  load_gear,
    output logic        load_clock_enable,
    output logic [11:0] load_fine,       // 4 fractional bits, also the integrator
    // STATUS
    input  logic        locked,
    input  logic        calibrated,
    input  logic        load_allowed,    // calibrated, and the loop tracking
    input  logic        calibration_failed,
    input  logic        standby_acknowledge,
    input  logic [3:0]  state,
    input  logic [2:0]  fail_cause,
    input  logic [15:0] kp,
    input  logic [15:0] tc_ratio,
    input  logic [15:0] period_step,
    input  logic [4:0]  sweep_step,
    input  logic [2:0]  slope,
    input  logic [4:0]  centring,
    output logic [6:0]  errors
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] DIVIDE = 4'd1;
  localparam logic [3:0] ALPHA = 4'd2;
  localparam logic [3:0] GEAR = 4'd3;
  localparam logic [3:0] OVERRIDE = 4'd4;
  localparam logic [3:0] OVERRIDE_FINE = 4'd5;
  localparam logic [3:0] LOAD_STATE = 4'd6;
  localparam logic [3:0] LOAD_FINE = 4'd7;
  localparam logic [3:0] STATUS = 4'd8;
  localparam logic [3:0] ERRORS = 4'd9;
  localparam logic [3:0] KP = 4'd10;
  localparam logic [3:0] TC_RATIO = 4'd11;
  localparam logic [3:0] PERIOD_STEP = 4'd12;
  localparam logic [3:0] CALIBRATION = 4'd13;

  localparam logic [7:0] ALPHA_MIN = 8'd27;  // 0.105
  localparam logic [7:0] ALPHA_MAX = 8'd50;  // 0.195

  // ERROR BITS
  localparam int DIVIDE_REFUSED = 0;
  localparam int ALPHA_CLAMPED = 1;
  localparam int GEAR_REFUSED = 2;
  localparam int READ_ONLY = 3;
  localparam int OVERRIDE_REFUSED = 4;
  localparam int NO_REGISTER = 5;
  localparam int LOAD_REFUSED = 6;

  // WRITES
  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      enable <= 1'b0;
      recalibrate <= 1'b0;
      load <= 1'b0;
      divide <= 5'd20;
      alpha <= 8'd38;
      gear_mode <= 2'd0;
      override <= 1'b0;
      override_word <= 6'd32;
      override_fine <= 8'd128;
      load_word <= 6'd32;
      load_bin <= 4'd5;
      load_gear <= 2'd0;
      load_clock_enable <= 1'b0;
      load_fine <= 12'd2048;
      errors <= '0;
    end else begin
      recalibrate <= 1'b0;
      load <= 1'b0;
      if (write) begin
        case (address)
          CONTROL: begin
            enable <= write_data[0];
            recalibrate <= write_data[1] && enable && calibrated;
            if (write_data[2] && !load_allowed) errors[LOAD_REFUSED] <= 1'b1;
            else load <= write_data[2];
          end
          DIVIDE: begin
            if (write_data[15:5] == '0 && write_data[4:0] >= 5'd12 && write_data[4:0] <= 5'd20)
              divide <= write_data[4:0];
            else errors[DIVIDE_REFUSED] <= 1'b1;
          end
          ALPHA: begin
            if (write_data[15:8] != '0 || write_data[7:0] > ALPHA_MAX) begin
              alpha <= ALPHA_MAX;
              errors[ALPHA_CLAMPED] <= 1'b1;
            end else if (write_data[7:0] < ALPHA_MIN) begin
              alpha <= ALPHA_MIN;
              errors[ALPHA_CLAMPED] <= 1'b1;
            end else alpha <= write_data[7:0];
          end
          GEAR: begin
            if (write_data[15:2] == '0 && write_data[1:0] != 2'd3) gear_mode <= write_data[1:0];
            else errors[GEAR_REFUSED] <= 1'b1;
          end
          OVERRIDE: begin
            // Codes are forced only while the sequencer is stopped.
            if (enable) errors[OVERRIDE_REFUSED] <= 1'b1;
            else begin
              override <= write_data[6];
              override_word <= write_data[5:0];
            end
          end
          OVERRIDE_FINE: begin
            if (enable) errors[OVERRIDE_REFUSED] <= 1'b1;
            else override_fine <= write_data[7:0];
          end
          LOAD_STATE: begin
            load_word <= write_data[5:0];
            load_bin <= (write_data[9:6] < 4'd1) ? 4'd1 : (write_data[9:6] > 4'd8) ? 4'd8 : write_data[9:6];
            if (write_data[9:6] < 4'd1 || write_data[9:6] > 4'd8) errors[LOAD_REFUSED] <= 1'b1;
            load_gear <= write_data[11:10];
            load_clock_enable <= write_data[12];
          end
          LOAD_FINE: load_fine <= write_data[11:0];
          ERRORS: errors <= errors & ~write_data[6:0];
          STATUS, KP, TC_RATIO, PERIOD_STEP, CALIBRATION: errors[READ_ONLY] <= 1'b1;
          default: errors[NO_REGISTER] <= 1'b1;
        endcase
      end
    end
  end

  // READS
  always_comb begin
    case (address)
      CONTROL: read_data = {13'b0, 2'b0, enable};
      DIVIDE: read_data = {11'b0, divide};
      ALPHA: read_data = {8'b0, alpha};
      GEAR: read_data = {14'b0, gear_mode};
      OVERRIDE: read_data = {9'b0, override, override_word};
      OVERRIDE_FINE: read_data = {8'b0, override_fine};
      LOAD_STATE: read_data = {3'b0, load_clock_enable, load_gear, load_bin, load_word};
      LOAD_FINE: read_data = {4'b0, load_fine};
      STATUS: read_data = {4'b0, |errors, fail_cause, state, standby_acknowledge, calibration_failed,
                           calibrated, locked};
      ERRORS: read_data = {9'b0, errors};
      KP: read_data = kp;
      TC_RATIO: read_data = tc_ratio;
      PERIOD_STEP: read_data = period_step;
      CALIBRATION: read_data = {3'b0, centring, slope, sweep_step};
      default: read_data = '0;
    endcase
  end

endmodule
