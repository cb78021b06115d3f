// Logic of the fabric clock PLL: sequencer, band search, calibration, loop path, standby and registers.
`timescale 1ns / 1ps
module adpll_logic (
    input  logic         REF_CLK,
    input  logic         RESETB,
    input  logic [8:0]   TC,
    input  logic [15:0]  TF,
    input  logic [5:0]   CNT,
    output logic [4:0]   BAND,
    output logic         SPEED,
    output logic [14:0]  FT,
    output logic [3:0]   FB,
    output logic         DCO_EN,
    output logic [4:0]   DIV_N,
    output logic         DIV_RSTB,
    output logic [7:0]   SEL,
    output logic [4:0]   CTRIM,
    output logic [31:0]  TRIM,
    output logic [2:0]   SLOPE,
    output logic         CLK_EN,
    input  logic         REG_WE,
    input  logic [3:0]   REG_ADDR,
    input  logic [15:0]  REG_WDATA,
    output logic [15:0]  REG_RDATA,
    output logic         LOCK,
    output logic         CAL_DONE,
    output logic         CAL_FAIL,
    input  logic         STBY_REQ,
    output logic         STBY_ACK
);

  // RESET
  // Asserted at once, released two rises of REF_CLK after RESETB.
  logic [1:0] reset_sync;
  logic       resetb;

  always_ff @(posedge REF_CLK or negedge RESETB) begin
    if (!RESETB) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign resetb = reset_sync[1];

  // TDC AND COUNTER, TAKEN ON REF'S FALL
  logic [8:0]  tc_word;
  logic [15:0] tf_word;
  logic [5:0]  count_word;
  logic [5:0]  count_last;
  logic [5:0]  count_step;

  always_ff @(negedge REF_CLK or negedge resetb) begin
    if (!resetb) begin
      tc_word <= '0;
      tf_word <= '0;
      count_word <= '0;
    end else begin
      tc_word <= TC;
      tf_word <= TF;
      count_word <= CNT;
    end
  end

  always_ff @(posedge REF_CLK or negedge resetb) begin
    if (!resetb) count_last <= '0;
    else count_last <= count_word;
  end
  assign count_step = count_word - count_last;

  // REGISTERS
  logic        enable;
  logic        recalibrate;
  logic        load_request;
  logic [4:0]  divide;
  logic [7:0]  alpha;
  logic [1:0]  gear_mode;
  logic        override;
  logic [5:0]  override_word;
  logic [7:0]  override_fine;
  logic [5:0]  load_word;
  logic [3:0]  load_bin;
  logic [1:0]  load_gear;
  logic        load_clock_enable;
  logic [11:0] load_fine;
  logic [6:0]  errors;

  // BLOCK SIGNALS
  logic        band_start, band_busy, band_failed;
  logic [5:0]  band_word;
  logic        step_start, lock_start, gain_start, standby_frequency_start;
  logic        frequency_busy, frequency_failed;
  logic [5:0]  frequency_word;
  logic [11:0] frequency_fine;
  logic [15:0] period_step;
  logic [15:0] kp;
  logic        calibration_start, calibration_busy, calibration_done, calibration_failed;
  logic [2:0]  calibration_cause;
  logic [11:0] calibration_fine;
  logic [31:0] trim;
  logic [2:0]  slope;
  logic [4:0]  centring;
  logic [63:0] weights;
  logic [135:0] lookup;
  logic [15:0] tc_ratio;
  logic [4:0]  sweep_step;
  logic        standby_active, standby_clock_off, standby_freeze, standby_dco_off;
  logic        standby_divider_hold, standby_acknowledge, standby_woken;
  logic [3:0]  state;
  logic        open_loop, calibrating, calibrated, dco_enable, divider_run, clock_enable;
  logic        locked, tracking, failed;
  logic [2:0]  fail_cause;
  logic [5:0]  word, held_word;
  logic [11:0] fine, held_fine;
  logic [4:0]  divide_active;
  logic        run, load;
  logic [1:0]  gear;
  logic [4:0]  load_band_out;
  logic [11:0] load_fine_out;
  logic [3:0]  load_bin_out;

  // LOOP PATH SIGNALS
  logic [4:0]  loop_band;
  logic [14:0] loop_ft;
  logic [3:0]  loop_fb;
  logic [7:0]  loop_sel;
  logic [11:0] loop_code;
  logic        loop_lock, loop_lock_lost, tables_ready;

  regs registers (
      .clock(REF_CLK),
      .resetb(resetb),
      .write(REG_WE),
      .address(REG_ADDR),
      .write_data(REG_WDATA),
      .read_data(REG_RDATA),
      .enable(enable),
      .recalibrate(recalibrate),
      .load(load_request),
      .divide(divide),
      .alpha(alpha),
      .gear_mode(gear_mode),
      .override(override),
      .override_word(override_word),
      .override_fine(override_fine),
      .load_word(load_word),
      .load_bin(load_bin),
      .load_gear(load_gear),
      .load_clock_enable(load_clock_enable),
      .load_fine(load_fine),
      .locked(locked),
      .calibrated(calibrated),
      .load_allowed(calibrated && tracking),
      .calibration_failed(failed),
      .standby_acknowledge(standby_acknowledge),
      .state(state),
      .fail_cause(fail_cause),
      .kp(kp),
      .tc_ratio(tc_ratio),
      .period_step(period_step),
      .sweep_step(sweep_step),
      .slope(slope),
      .centring(centring),
      .errors(errors)
  );

  seq sequencer (
      .clock(REF_CLK),
      .resetb(resetb),
      .enable(enable),
      .recalibrate(recalibrate),
      .load_request(load_request),
      .divide(divide),
      .gear_mode(gear_mode),
      .override(override),
      .override_word(override_word),
      .override_fine(override_fine),
      .load_word(load_word),
      .load_bin(load_bin),
      .load_gear(load_gear),
      .load_clock_enable(load_clock_enable),
      .load_fine(load_fine),
      .count_step(count_step),
      .band_start(band_start),
      .band_busy(band_busy),
      .band_failed(band_failed),
      .band_word(band_word),
      .step_start(step_start),
      .lock_start(lock_start),
      .gain_start(gain_start),
      .frequency_busy(frequency_busy),
      .frequency_failed(frequency_failed),
      .frequency_word(frequency_word),
      .frequency_fine(frequency_fine),
      .calibration_start(calibration_start),
      .calibration_busy(calibration_busy),
      .calibration_done(calibration_done),
      .calibration_failed(calibration_failed),
      .calibration_cause(calibration_cause),
      .calibration_fine(calibration_fine),
      .standby_active(standby_active),
      .standby_clock_off(standby_clock_off),
      .standby_freeze(standby_freeze),
      .standby_dco_off(standby_dco_off),
      .standby_divider_hold(standby_divider_hold),
      .standby_woken(standby_woken),
      .loop_band(loop_band),
      .loop_code(loop_code),
      .loop_lock(loop_lock),
      .tables_ready(tables_ready),
      .run(run),
      .gear(gear),
      .load(load),
      .load_band_out(load_band_out),
      .load_fine_out(load_fine_out),
      .load_bin_out(load_bin_out),
      .state(state),
      .open_loop(open_loop),
      .calibrating(calibrating),
      .calibrated(calibrated),
      .word(word),
      .fine(fine),
      .held_word(held_word),
      .held_fine(held_fine),
      .divide_active(divide_active),
      .dco_enable(dco_enable),
      .divider_run(divider_run),
      .clock_enable(clock_enable),
      .locked(locked),
      .tracking(tracking),
      .failed(failed),
      .fail_cause(fail_cause)
  );

  band_search search (
      .clock(REF_CLK),
      .resetb(resetb),
      .start(band_start),
      .divide(divide_active),
      .count_step(count_step),
      .busy(band_busy),
      .failed(band_failed),
      .word(band_word)
  );

  freq_loop frequency (
      .clock(REF_CLK),
      .resetb(resetb),
      .start_step(step_start),
      .start_lock(lock_start || standby_frequency_start),
      .start_gain(gain_start),
      .divide(divide_active),
      .count_step(count_step),
      .word_in(held_word),
      .fine_in(held_fine),
      .alpha(alpha),
      .tc_ratio(tc_ratio),
      .busy(frequency_busy),
      .failed(frequency_failed),
      .word(frequency_word),
      .fine(frequency_fine),
      .period_step(period_step),
      .kp(kp)
  );

  tdc_cal calibration (
      .clock(REF_CLK),
      .resetb(resetb),
      .start(calibration_start),
      .tc(tc_word),
      .tf(tf_word),
      .divide(divide_active),
      .center_fine(held_fine),
      .period_step(period_step),
      .busy(calibration_busy),
      .done(calibration_done),
      .failed(calibration_failed),
      .fail_cause(calibration_cause),
      .fine(calibration_fine),
      .trim(trim),
      .slope(slope),
      .centring(centring),
      .weights(weights),
      .lookup(lookup),
      .tc_ratio(tc_ratio),
      .sweep_step(sweep_step)
  );

  standby sleep (
      .clock(REF_CLK),
      .resetb(resetb),
      .request(STBY_REQ),
      .allowed(locked),
      .frequency_busy(frequency_busy),
      .active(standby_active),
      .clock_off(standby_clock_off),
      .freeze(standby_freeze),
      .dco_off(standby_dco_off),
      .divider_hold(standby_divider_hold),
      .acknowledge(standby_acknowledge),
      .frequency_start(standby_frequency_start),
      .woken(standby_woken)
  );

  loop_core core (
      .REF_CLK(REF_CLK),
      .RESETB(resetb),
      .TC(TC),
      .TF(TF),
      .CNT(CNT),
      .WEIGHTS(weights),
      .LOOKUP(lookup),
      .KP(kp),
      .KI(kp >> 1),
      .DIVIDE(divide_active),
      .RUN(run),
      .GEAR(gear),
      .LOAD(load),
      .LOAD_BAND(load_band_out),
      .LOAD_FINE(load_fine_out),
      .LOAD_INTEGRATOR(load_fine_out),
      .LOAD_BIN(load_bin_out),
      .LOAD_GEAR(gear),
      .LOAD_CLK_EN(1'b0),
      .BAND(loop_band),
      .FT(loop_ft),
      .FB(loop_fb),
      .SEL(loop_sel),
      .CLK_EN(),
      .PHASE_ERROR(),
      .COUNT_DIFFERENCE(),
      .CODE(loop_code),
      .LOCK(loop_lock),
      .LOCK_LOST(loop_lock_lost),
      .TABLES_READY(tables_ready)
  );

  // OPEN-LOOP SIGMA-DELTA
  // First order on the 4 fractional bits, as in the loop filter, so a fine code of N fref
  // plus a sixteenth holds DIV sliding at one sixteenth of a fine step a cycle.
  logic [3:0] accumulator;
  logic [4:0] fraction_sum;
  logic [8:0] fine_sum;
  logic [7:0] fine_dithered;

  assign fraction_sum = {1'b0, accumulator} + {1'b0, fine[3:0]};
  assign fine_sum = {1'b0, fine[11:4]} + {8'b0, fraction_sum[4]};
  assign fine_dithered = fine_sum[8] ? 8'hff : fine_sum[7:0];

  always_ff @(posedge REF_CLK or negedge resetb) begin
    if (!resetb) accumulator <= '0;
    else accumulator <= fraction_sum[3:0];
  end

  function automatic logic [14:0] thermometer(input logic [3:0] units);
    for (int i = 0; i < 15; i++) thermometer[i] = (4'(i) < units);
  endfunction

  // OUTPUTS, ON REF'S FALL
  logic       open_loop_out;
  logic       calibrating_out;
  logic [4:0] band_out;
  logic [14:0] ft_out;
  logic [3:0] fb_out;

  always_ff @(negedge REF_CLK or negedge resetb) begin
    if (!resetb) begin
      open_loop_out <= 1'b1;
      calibrating_out <= 1'b0;
      band_out <= '0;
      ft_out <= '0;
      fb_out <= '0;
      SPEED <= 1'b1;
      DCO_EN <= 1'b0;
      DIV_N <= 5'd20;
      DIV_RSTB <= 1'b0;
      CTRIM <= '0;
      TRIM <= {8{4'd8}};
      SLOPE <= 3'd2;
      CLK_EN <= 1'b0;
      LOCK <= 1'b0;
      CAL_DONE <= 1'b0;
      CAL_FAIL <= 1'b0;
      STBY_ACK <= 1'b0;
    end else begin
      open_loop_out <= open_loop;
      calibrating_out <= calibrating;
      band_out <= word[4:0];
      ft_out <= thermometer(fine_dithered[7:4]);
      fb_out <= fine_dithered[3:0];
      SPEED <= open_loop ? word[5] : held_word[5];
      DCO_EN <= dco_enable;
      DIV_N <= divide_active;
      DIV_RSTB <= divider_run;
      CTRIM <= centring;
      TRIM <= trim;
      SLOPE <= slope;
      CLK_EN <= clock_enable && !standby_clock_off;
      LOCK <= locked;
      CAL_DONE <= calibrated;
      CAL_FAIL <= failed;
      STBY_ACK <= standby_acknowledge;
    end
  end

  // The loop path registers its codes and SEL on the fall itself.
  assign BAND = open_loop_out ? band_out : loop_band;
  assign FT = open_loop_out ? ft_out : loop_ft;
  assign FB = open_loop_out ? fb_out : loop_fb;
  assign SEL = calibrating_out ? 8'b0001_0000 : loop_sel;

  logic unused;
  assign unused = ^{errors, loop_lock_lost, load_gear};

endmodule
