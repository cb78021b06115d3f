// Runs the sequencer from ENABLE to lock, into standby and through a wake, with the blocks
// around it answering each start after two busy cycles and the loop path's LOCK modelled from
// plusargs, and prints its state, gear, CLK_EN and LOCK every rising edge.
//   +lock_after=K   the loop path locks K cycles after each entry into tracking
//   +relock=R       after a gear change its LOCK is low for R cycles (a table refill empties the
//                   window), then high again
//   +never_lock     the loop path never locks after calibration
`timescale 1ns / 1ps
module seq_bench;

  logic        clock = 1'b0;
  logic        resetb = 1'b0;
  logic        enable = 1'b0;
  logic        band_start, step_start, lock_start, gain_start, calibration_start;
  logic        band_busy, frequency_busy, calibration_busy;
  logic        calibration_done = 1'b0;
  logic        standby_active = 1'b0, standby_freeze = 1'b0, standby_dco_off = 1'b0;
  logic        standby_woken = 1'b0;
  logic        loop_lock = 1'b0;
  logic        run, load, open_loop, calibrating, calibrated, dco_enable, divider_run;
  logic        clock_enable, locked, tracking, failed;
  logic [1:0]  gear;
  logic [3:0]  state;
  logic [4:0]  load_band_out, divide_active;
  logic [11:0] load_fine_out, fine, held_fine;
  logic [3:0]  load_bin_out;
  logic [5:0]  word, held_word;
  logic [2:0]  fail_cause;

  seq dut (
      .clock(clock), .resetb(resetb), .enable(enable), .recalibrate(1'b0), .load_request(1'b0),
      .divide(5'd16), .gear_mode(2'd0), .override(1'b0), .override_word(6'd0), .override_fine(8'd0),
      .load_word(6'd0), .load_bin(4'd5), .load_gear(2'd0), .load_clock_enable(1'b0), .load_fine(12'd0),
      .count_step(6'd16),
      .band_start(band_start), .band_busy(band_busy), .band_failed(1'b0), .band_word(6'd14),
      .step_start(step_start), .lock_start(lock_start), .gain_start(gain_start),
      .frequency_busy(frequency_busy), .frequency_failed(1'b0), .frequency_word(6'd14),
      .frequency_fine(12'd2048),
      .calibration_start(calibration_start), .calibration_busy(calibration_busy),
      .calibration_done(calibration_done), .calibration_failed(1'b0), .calibration_cause(3'd0),
      .calibration_fine(12'd2048),
      .standby_active(standby_active), .standby_clock_off(standby_active), .standby_freeze(standby_freeze),
      .standby_dco_off(standby_dco_off), .standby_divider_hold(standby_freeze), .standby_woken(standby_woken),
      .loop_band(5'd14), .loop_code(12'd2048), .loop_lock(loop_lock), .tables_ready(1'b1),
      .run(run), .gear(gear), .load(load), .load_band_out(load_band_out), .load_fine_out(load_fine_out),
      .load_bin_out(load_bin_out), .state(state), .open_loop(open_loop), .calibrating(calibrating),
      .calibrated(calibrated), .word(word), .fine(fine), .held_word(held_word), .held_fine(held_fine),
      .divide_active(divide_active), .dco_enable(dco_enable), .divider_run(divider_run),
      .clock_enable(clock_enable), .locked(locked), .tracking(tracking), .failed(failed),
      .fail_cause(fail_cause)
  );

  localparam logic [3:0] TRACK = 4'd8;

  always #10 clock = ~clock;

  // BLOCKS: busy for two cycles after each start
  logic [1:0] band_left = '0, frequency_left = '0, calibration_left = '0;
  always @(posedge clock) begin
    if (band_start) band_left <= 2'd2; else if (band_left != 0) band_left <= band_left - 2'd1;
    if (step_start || lock_start || gain_start) frequency_left <= 2'd2;
    else if (frequency_left != 0) frequency_left <= frequency_left - 2'd1;
    if (calibration_start) calibration_left <= 2'd2;
    else if (calibration_left != 0) calibration_left <= calibration_left - 2'd1;
    if (calibration_left == 2'd1) calibration_done <= 1'b1;
  end
  assign band_busy = band_left != 0;
  assign frequency_busy = frequency_left != 0;
  assign calibration_busy = calibration_left != 0;

  // LOOP PATH'S LOCK
  int lock_after, relock, since_track, since_gear;
  logic never;
  logic [1:0] gear_last;
  always @(posedge clock) begin
    since_track <= (state == TRACK || locked) ? since_track + 1 : 0;
    gear_last <= gear;
    since_gear <= (gear != gear_last) ? 0 : since_gear + 1;
  end
  always_comb begin
    loop_lock = 1'b0;
    if (calibrated && !never && (state == TRACK || locked))
      loop_lock = since_track >= lock_after && since_gear >= relock;
  end

  int cycle = 0;
  always @(posedge clock) begin
    #1;
    if ((^{state, gear, clock_enable, locked}) === 1'bx) $display("unknown");
    $display("cycle %0d state %0d gear %0d clock_enable %0d locked %0d", cycle, state, gear, clock_enable, locked);
    cycle++;
  end

  initial begin
    if (!$value$plusargs("lock_after=%d", lock_after) || !$value$plusargs("relock=%d", relock))
      $fatal(1, "missing plusarg: +lock_after +relock");
    never = $test$plusargs("never_lock");
    since_track = 0;
    since_gear = 0;
    gear_last = '0;
    repeat (2) @(negedge clock);
    resetb = 1'b1;
    enable = 1'b1;
    for (int i = 0; i < 2000 && !locked; i++) @(negedge clock);
    $display("phase wake");
    // standby: active, then frozen and asleep, then the wake's correction done
    standby_active = 1'b1;
    repeat (3) @(negedge clock);
    standby_freeze = 1'b1;
    standby_dco_off = 1'b1;
    repeat (60) @(negedge clock);
    standby_dco_off = 1'b0;
    repeat (10) @(negedge clock);
    standby_woken = 1'b1;
    @(negedge clock);
    standby_woken = 1'b0;
    standby_active = 1'b0;
    standby_freeze = 1'b0;
    for (int i = 0; i < 400 && !locked; i++) @(negedge clock);
    repeat (4) @(negedge clock);
    $display("done");
    $finish;
  end

endmodule
