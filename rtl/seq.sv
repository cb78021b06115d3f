// Start-up sequencer: DCO enable, band search, calibration, loop, lock, relock and standby hand-over.
`timescale 1ns / 1ps
module seq (
    input  logic        clock,
    input  logic        resetb,
    input  logic        enable,
    input  logic        recalibrate,
    input  logic        load_request,
    input  logic [4:0]  divide,
    input  logic [1:0]  gear_mode,
    input  logic        override,
    input  logic [5:0]  override_word,
    input  logic [7:0]  override_fine,
    input  logic [5:0]  load_word,
    input  logic [3:0]  load_bin,
    input  logic [1:0]  load_gear,
    input  logic        load_clock_enable,
    input  logic [11:0] load_fine,
    input  logic [5:0]  count_step,
    // BLOCKS
    output logic        band_start,
    input  logic        band_busy,
    input  logic        band_failed,
    input  logic [5:0]  band_word,
    output logic        step_start,
    output logic        lock_start,
    output logic        gain_start,
    input  logic        frequency_busy,
    input  logic        frequency_failed,
    input  logic [5:0]  frequency_word,
    input  logic [11:0] frequency_fine,
    output logic        calibration_start,
    input  logic        calibration_busy,
    input  logic        calibration_done,
    input  logic        calibration_failed,
    input  logic [2:0]  calibration_cause,
    input  logic [11:0] calibration_fine,
    input  logic        standby_active,
    input  logic        standby_clock_off,
    input  logic        standby_freeze,
    input  logic        standby_dco_off,
    input  logic        standby_divider_hold,
    input  logic        standby_woken,
    // LOOP PATH
    input  logic [4:0]  loop_band,
    input  logic [11:0] loop_code,
    input  logic        loop_lock,
    input  logic        tables_ready,
    output logic        run,
    output logic [1:0]  gear,
    output logic        load,
    output logic [4:0]  load_band_out,
    output logic [11:0] load_fine_out,
    output logic [3:0]  load_bin_out,
    // OUTPUTS
    output logic [3:0]  state,
    output logic        open_loop,     // DCO codes from word and fine below, not the loop
    output logic        calibrating,   // SEL, and the fine code, from the calibration
    output logic        calibrated,
    output logic [5:0]  word,          // {SPEED, BAND} while open-loop, SPEED while tracking
    output logic [11:0] fine,          // open-loop fine code, 4 fractional bits
    output logic [5:0]  held_word,     // start of the frequency loop
    output logic [11:0] held_fine,
    output logic [4:0]  divide_active,
    output logic        dco_enable,
    output logic        divider_run,   // DIV_RSTB
    output logic        clock_enable,
    output logic        locked,
    output logic        tracking,      // the loop runs: the tracking-state load is taken
    output logic        failed,
    output logic [2:0]  fail_cause
);

  localparam logic [2:0] NO_BAND = 3'd5;      // no band reaches N fref, or the DCO does not tune
  localparam int START_CYCLES = 8;
  // The wide gear lasts until the loop path locks in it, or WIDE_CYCLES at most (always in the
  // tracking before calibration, which only averages the code).
  localparam int WIDE_CYCLES = 48;
  // A gear shift makes the loop path refill its tables (32 falls, codes held), which empties its
  // lock window and clears LOCK within a few cycles; a LOCK read sooner is the one from before
  // the shift, and one read later comes from a full window after the refill.
  localparam int SHIFT_CYCLES = 8;
  localparam int PRELOCK_CYCLES = 192;
  localparam int AVERAGE_CYCLES = 64;
  localparam int TRACK_TIMEOUT = 1023;

  typedef enum logic [3:0] {OFF, START, BAND, STEP, FREQUENCY, GAIN, RESTART, LOAD, TRACK,
                            CALIBRATE, LOCKED, RELOCK, SLEEP, FAIL} state_t;
  state_t phase;
  assign state = 4'(phase);

  logic [9:0]  timer;
  logic        prelock;        // tracking only to find the fine code of N fref for calibration
  logic        loaded;         // tracking state taken from the register command
  logic [17:0] code_sum;
  logic        gear_wide;
  logic [9:0]  shift_time;     // timer at the shift to normal gear

  // FREQUENCY WATCH
  logic frequency_lost;
  logic watching;

  assign watching = (phase == TRACK && !prelock && timer > 10'd32) || phase == LOCKED || phase == RELOCK;

  frequency_watch watch (
      .clock(clock),
      .resetb(resetb),
      .watching(watching),
      .divide(divide_active),
      .count_step(count_step),
      .lost(frequency_lost)
  );

  // SEQUENCE
  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      phase <= OFF;
      timer <= '0;
      prelock <= 1'b0;
      loaded <= 1'b0;
      code_sum <= '0;
      gear_wide <= 1'b1;
      shift_time <= 10'(WIDE_CYCLES);
      calibrated <= 1'b0;
      held_word <= 6'd32;
      held_fine <= 12'd2048;
      divide_active <= 5'd20;
      clock_enable <= 1'b0;
      fail_cause <= '0;
      band_start <= 1'b0;
      step_start <= 1'b0;
      lock_start <= 1'b0;
      gain_start <= 1'b0;
      calibration_start <= 1'b0;
      load <= 1'b0;
    end else begin
      band_start <= 1'b0;
      step_start <= 1'b0;
      lock_start <= 1'b0;
      gain_start <= 1'b0;
      calibration_start <= 1'b0;
      load <= 1'b0;
      timer <= (timer == '1) ? timer : timer + 10'd1;

      if (!enable && phase != OFF) begin
        phase <= OFF;
        clock_enable <= 1'b0;
      end else begin
        case (phase)
          OFF: begin
                  fail_cause <= '0;
            clock_enable <= 1'b0;
            if (enable) begin
              phase <= START;
              timer <= '0;
            end
          end

          START: if (timer == 10'(START_CYCLES)) begin
            phase <= BAND;
            divide_active <= divide;
            band_start <= 1'b1;
                end

          BAND: if (!band_start && !band_busy) begin
            if (band_failed) begin
              phase <= FAIL;
              fail_cause <= NO_BAND;
            end else begin
              held_word <= band_word;
              phase <= STEP;
              step_start <= 1'b1;
            end
          end

          STEP: if (!step_start && !frequency_busy) begin
            if (frequency_failed) begin
              phase <= FAIL;
              fail_cause <= NO_BAND;
            end else begin
              held_fine <= 12'd2048;
              phase <= FREQUENCY;
              lock_start <= 1'b1;
            end
          end

          FREQUENCY: if (!lock_start && !frequency_busy) begin
            if (frequency_failed) begin
              phase <= FAIL;
              fail_cause <= NO_BAND;
            end else begin
              held_word <= frequency_word;
              held_fine <= frequency_fine;
              phase <= GAIN;
              gain_start <= 1'b1;
            end
          end

          GAIN: if (!gain_start && !frequency_busy) begin
            phase <= RESTART;
            timer <= '0;
            prelock <= !calibrated;
            loaded <= 1'b0;
          end

          // The divider takes N while held and restarts from REF retimed into the DCO domain;
          // its first DIV edge comes a reference period later, within a DCO period of lock.
          // The load waits for the loop path's tables, which refill after a new KP.
          RESTART: if (timer >= 10'd5 && tables_ready) begin
            phase <= LOAD;
            load <= 1'b1;
          end

          LOAD: begin
            phase <= TRACK;
            timer <= '0;
            gear_wide <= 1'b1;
            shift_time <= 10'(WIDE_CYCLES);
            code_sum <= '0;
          end

          TRACK: begin
            if (gear_wide && (timer == 10'(WIDE_CYCLES)
                              || (!prelock && loop_lock && timer > 10'(SHIFT_CYCLES)))) begin
              gear_wide <= 1'b0;
              shift_time <= timer;
            end
            if (prelock) begin
              if (timer >= 10'(PRELOCK_CYCLES)) code_sum <= code_sum + 18'(loop_code);
              if (timer == 10'(PRELOCK_CYCLES + AVERAGE_CYCLES - 1)) begin
                held_fine <= 12'((code_sum + 18'(loop_code) + 18'd32) >> 6);
                phase <= CALIBRATE;
                calibration_start <= 1'b1;
              end
            end else if (loop_lock && !gear_wide && timer > shift_time + 10'(SHIFT_CYCLES)) begin
              // not the LOCK from before the shift to normal gear
              phase <= LOCKED;
              clock_enable <= 1'b1;
            end else if (frequency_lost || timer == 10'(TRACK_TIMEOUT) || divide != divide_active) begin
              phase <= START;
              timer <= 10'(START_CYCLES);
              clock_enable <= 1'b0;
            end
          end

          CALIBRATE: if (!calibration_start && !calibration_busy) begin
            if (calibration_failed || !calibration_done) begin
              phase <= FAIL;
              fail_cause <= calibration_cause;
            end else begin
              calibrated <= 1'b1;
              phase <= GAIN;
              gain_start <= 1'b1;
            end
          end

          LOCKED: begin
            if (standby_active) begin
              phase <= SLEEP;
              held_word <= {held_word[5], loop_band};
              held_fine <= loop_code;
              clock_enable <= 1'b0;
              // the wake starts in the wide gear: its tables refill now, with the loop frozen,
              // and not after the wake's load, where the 32-cycle refill held the codes
              gear_wide <= 1'b1;
            end else if (frequency_lost || divide != divide_active || recalibrate) begin
              if (recalibrate) calibrated <= 1'b0;
              phase <= START;
              timer <= 10'(START_CYCLES);
              clock_enable <= 1'b0;
            end else if (!loop_lock) begin
              phase <= RELOCK;
              timer <= '0;
              gear_wide <= 1'b1;
            end
          end

          RELOCK: begin
            if (timer == 10'd32) gear_wide <= 1'b0;
            if (loop_lock && !gear_wide && timer > 10'(32 + SHIFT_CYCLES)) phase <= LOCKED;
            else if (frequency_lost || timer == 10'(TRACK_TIMEOUT) || divide != divide_active) begin
              phase <= START;
              timer <= 10'(START_CYCLES);
              clock_enable <= 1'b0;
            end
          end

          SLEEP: if (standby_woken) begin
            held_word <= frequency_word;
            held_fine <= frequency_fine;
            if (frequency_failed || divide != divide_active) begin
              phase <= START;
              timer <= 10'(START_CYCLES);
            end else begin
              phase <= RESTART;
              timer <= '0;
              prelock <= 1'b0;
              loaded <= 1'b0;
            end
          end

          FAIL: clock_enable <= 1'b0;

          default: phase <= OFF;
        endcase

        // TRACKING-STATE LOAD COMMAND
        if (load_request && calibrated && tracking) begin
          phase <= TRACK;
          prelock <= 1'b0;
          loaded <= 1'b1;
          load <= 1'b1;
          held_word <= load_word;
          held_fine <= load_fine;
          timer <= '0;
          gear_wide <= load_gear != 2'd0;
          shift_time <= 10'(WIDE_CYCLES);
          clock_enable <= load_clock_enable;
        end
      end
    end
  end

  // CONTROLS
  always_comb begin
    open_loop = 1'b1;
    calibrating = phase == CALIBRATE;
    dco_enable = 1'b1;
    divider_run = 1'b1;
    run = 1'b0;
    case (phase)
      OFF: begin
        dco_enable = override;
        divider_run = 1'b0;
      end
      START, BAND, STEP, FREQUENCY, GAIN: divider_run = 1'b0;
      RESTART: divider_run = timer >= 10'd2;
      LOAD: open_loop = 1'b0;
      TRACK, LOCKED, RELOCK: begin
        open_loop = 1'b0;
        run = tables_ready;
      end
      SLEEP: begin
        open_loop = standby_freeze;
        run = !standby_freeze && tables_ready;
        dco_enable = !standby_dco_off;
        divider_run = !standby_divider_hold;
      end
      FAIL: begin
        dco_enable = 1'b0;
        divider_run = 1'b0;
      end
      default: ;
    endcase
  end

  assign gear = (gear_mode == 2'd1) ? 2'd0 : (gear_mode == 2'd2) ? 2'd1 : {1'b0, gear_wide};
  assign load_band_out = held_word[4:0];
  assign load_fine_out = held_fine;
  assign load_bin_out = loaded ? load_bin : 4'd5;
  assign locked = phase == LOCKED;
  assign tracking = phase == TRACK || phase == LOCKED || phase == RELOCK;
  assign failed = phase == FAIL;

  // OPEN-LOOP CODES
  always_comb begin
    word = held_word;
    fine = held_fine;
    case (phase)
      OFF: begin
        word = override_word;
        fine = {override_fine, 4'b0};
      end
      BAND: begin
        word = band_word;
        fine = 12'd2048;
      end
      STEP, FREQUENCY: begin
        word = frequency_word;
        fine = frequency_fine;
      end
      CALIBRATE: fine = calibration_fine;
      SLEEP: if (frequency_busy) begin
        word = frequency_word;
        fine = frequency_fine;
      end
      default: ;
    endcase
  end

  logic unused;
  assign unused = ^{override_word, override_fine, standby_clock_off, load_bin};

endmodule
