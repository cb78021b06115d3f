// Code-density calibration of the two-step TDC with the DCO sweeping DIV across the window.
`timescale 1ns / 1ps
module tdc_cal (
    input  logic         clock,
    input  logic         resetb,
    input  logic         start,
    input  logic [8:0]   tc,            // registered on REF's fall
    input  logic [15:0]  tf,
    input  logic [4:0]   divide,
    input  logic [11:0]  center_fine,   // fine code of N fref, 4 fractional bits
    input  logic [15:0]  period_step,   // count difference over 256 cycles for 128 fine codes
    output logic         busy,
    output logic         done,
    output logic         failed,
    output logic [2:0]   fail_cause,
    output logic [11:0]  fine,          // open-loop fine code while sweeping
    output logic [31:0]  trim,          // stage j at [4j-4 +: 4]; a higher code is slower
    output logic [2:0]   slope,
    output logic [4:0]   centring,      // CTRIM: magnitude, bit 4 puts it on the DIV side
    output logic [63:0]  weights,
    output logic [135:0] lookup,
    output logic [15:0]  tc_ratio,      // Tc / Tref, 2^-20
    output logic [4:0]   sweep_step     // 1/16 fine codes of offset from N fref
);

  // The fine code sits at N fref plus or minus sweep_step / 16, so DIV moves by the same step
  // each cycle and turns round once the coarse code saturates. Every counted sweep starts and
  // ends outside the window, so it lays sweep_step-spaced hits evenly over every bin. A pass is
  // a set number of such sweeps: 1 at 1 fine code a cycle to choose the step (about 32 hits a
  // bin a sweep), 2 for each trim step, 16 for the weights and Tc, 2 for each slope code, 4 for
  // each centring trial and 16 for the fine look-up.
  localparam int TRIAL_SWEEPS = 1;
  localparam int TRIM_SWEEPS = 2;
  localparam int WEIGHT_SWEEPS = 16;
  localparam int SLOPE_SWEEPS = 2;
  localparam int CENTRE_SWEEPS = 4;
  localparam int LOOKUP_SWEEPS = 16;
  localparam int TRIM_PASSES = 8;
  localparam int WEIGHT_RETRIMS = 2;
  localparam int TIMEOUT = 2047;
  localparam int SELECTED = 5;

  localparam logic [2:0] NO_HITS = 3'd1;         // a bin or the whole window got no hit
  localparam logic [2:0] NO_SPAN = 3'd2;         // no slope code gives a span of 1.2 to 1.8 Tc
  localparam logic [2:0] NO_CENTRE = 3'd3;       // the centring trim runs out
  localparam logic [2:0] NO_SWEEP = 3'd4;        // DIV never crossed the window

  localparam logic [2:0] SLOPE_NOMINAL = 3'd2;

  typedef enum logic [3:0] {IDLE, TRIAL, TRIMS, WEIGHTS, SLOPES, CENTRE, LOOKUP, WEIGHT_DIVIDE,
                            LOOKUP_DIVIDE, DONE, FAIL} phase_t;
  phase_t phase;

  // MEASUREMENT
  logic [3:0] ones;
  logic [4:0] fine_count;
  logic       valid;
  logic [3:0] coarse;
  logic       bounded;
  logic       fine_hit;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 9; i++) ones = ones + 4'(tc[i]);
    fine_count = '0;
    for (int i = 0; i < 16; i++) fine_count = fine_count + 5'(tf[i]);
  end

  assign valid = ~|(tc[7:0] & ~tc[8:1]);
  assign coarse = 4'd9 - ones;
  assign bounded = valid && coarse >= 4'd1 && coarse <= 4'd8;
  assign fine_hit = fine_count != 5'd0 && fine_count != 5'd16;

  // SWEEPS
  logic        later;          // DIV moving later: fine code above N fref
  logic        armed;          // the current sweep began outside the window
  logic        collect;        // counting hits for a pass
  logic        waiting;        // a pass is set up and starts at the next turn
  logic [4:0]  sweeps;
  logic [10:0] since_turn;
  logic        turn;
  logic [4:0]  pass_sweeps;
  logic        pass_end;
  logic        counting;

  // Saturation as the decode reads it: a pattern that is no code counts as early with five ones
  // or more. Two readings in a row turn the sweep, so a lone bubble in the window does not.
  logic early;
  logic late;
  logic beyond_last;

  assign early = valid ? coarse == 4'd0 : ones >= 4'd5;
  assign late = valid ? coarse == 4'd9 : ones < 4'd5;
  assign turn = beyond_last && (later ? late : early);

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) beyond_last <= 1'b0;
    else beyond_last <= (later ? late : early) && !turn;
  end
  assign pass_end = turn && collect && armed && (sweeps + 5'd1 == pass_sweeps);
  assign counting = collect && armed && !turn;

  always_comb begin
    case (phase)
      TRIAL: pass_sweeps = 5'(TRIAL_SWEEPS);
      TRIMS: pass_sweeps = 5'(TRIM_SWEEPS);
      WEIGHTS: pass_sweeps = 5'(WEIGHT_SWEEPS);
      SLOPES: pass_sweeps = 5'(SLOPE_SWEEPS);
      CENTRE: pass_sweeps = 5'(CENTRE_SWEEPS);
      default: pass_sweeps = 5'(LOOKUP_SWEEPS);
    endcase
  end

  logic [12:0] fine_later;
  logic [12:0] fine_earlier;
  assign fine_later = 13'(center_fine) + 13'(sweep_step);
  assign fine_earlier = 13'(center_fine) - 13'(sweep_step);
  assign fine = later ? (fine_later[12] ? 12'hfff : fine_later[11:0])
                      : (fine_earlier[12] ? 12'h000 : fine_earlier[11:0]);

  // COUNTERS
  // Balanced-mean counters: bin j's counter rises by 7 on its own hit and falls by 1 on any
  // other bin's, so it holds 8 count_j - W and its sign says whether stage j is slower than the
  // mean, with no division.
  logic signed [17:0] balance [1:8];
  logic [13:0]        total;           // W, hits in bins 1..8
  logic [12:0]        histogram [0:15];  // entry 0 stays empty
  logic [13:0]        fine_total;      // F, hits with 0 < TF < 16
  logic [12:0]        reach_early;     // hits with 0 < TF < 16 in bin s - 1
  logic [12:0]        reach_late;      // and in bin s + 1

  // PASS STATE
  logic [3:0]         trims [1:8];
  logic [3:0]         trim_passes;
  logic [1:0]         weight_retrims;
  logic [2:0]         best_slope;
  logic [15:0]        best_score;
  logic               best_within;
  logic signed [5:0]  low;
  logic signed [5:0]  high;
  logic signed [5:0]  trial;
  logic [7:0]         weight [1:8];
  logic signed [7:0]  residue [0:16];
  logic [4:0]         job;
  logic [13:0]        cumulative;

  // DIVIDER
  logic        divide_start;
  logic        divide_busy;
  logic [31:0] numerator;
  logic [15:0] denominator;
  logic [31:0] quotient;
  logic        negative;
  logic signed [7:0] quotient_residue;

  assign quotient_residue = negative ? ((quotient > 32'd128) ? -8'sd128 : -$signed(quotient[7:0]))
                                     : ((quotient > 32'd127) ? 8'sd127 : $signed(quotient[7:0]));

  divider #(.WIDTH(32), .DENOMINATOR_WIDTH(16)) division (
      .clock(clock),
      .resetb(resetb),
      .start(divide_start),
      .numerator(numerator),
      .denominator(denominator),
      .busy(divide_busy),
      .quotient(quotient)
  );

  // PASS RESULTS
  logic [15:0] span_twice_eight;    // 8 F, against 1.5 W
  logic [15:0] span_target;
  logic [15:0] score;
  logic        span_within;
  logic [15:0] dead_band;
  logic        empty_bin;

  assign span_twice_eight = 16'(fine_total) << 3;
  assign span_target = 16'(total) + 16'(total >> 1);
  assign score = (span_twice_eight > span_target) ? span_twice_eight - span_target
                                                  : span_target - span_twice_eight;
  assign span_within = 20'(fine_total) * 20'd40 >= 20'(total) * 20'd6
               && 20'(fine_total) * 20'd40 <= 20'(total) * 20'd9;
  // The first-order sigma-delta keeps DIV within one fine step's worth of its ramp (N dT, about
  // 0.09 Tc at 1 GHz), so a sweep's count of a bin scatters by a few hits either side: about 5 %
  // over a 2-sweep trim pass and 2 % over the 16-sweep weight pass. The trim passes move on a
  // 1/64 dead band to come near fast; the weight pass moves a stage again only past 1/32, and
  // is then repeated (at most twice), so the weights are measured at the final trims.
  assign dead_band = (phase == WEIGHTS) ? 16'(total >> 5) : 16'(total >> 6);

  always_comb begin
    empty_bin = total == '0;
    for (int j = 1; j <= 8; j++) if (balance[j] == -18'(total)) empty_bin = 1'b1;
  end

  // TRIM AND CENTRING STEPS
  logic              moving;
  logic signed [5:0] next_low;
  logic signed [5:0] next_high;

  always_comb begin
    moving = 1'b0;
    for (int j = 1; j <= 8; j++)
      if ((balance[j] > $signed({2'b0, dead_band}) && trims[j] != 4'd0)
          || (balance[j] < -$signed({2'b0, dead_band}) && trims[j] != 4'd15)) moving = 1'b1;
    next_low = (reach_early <= reach_late) ? low : trial + 6'sd1;
    next_high = (reach_early <= reach_late) ? trial : high;
  end

  // DIVISION JOBS
  // Weights: 512 count_j / W, rounded. Tc / Tref = W d dC / (4 S N) in 2^-20 (S = 16 sweeps):
  // H = W / (8 S) hits a bin a sweep and each hit is N d dT / 16 apart, with dT from dC.
  // Look-up: the residue of fine count c sits at 256 (2 cum(<c) + h(c) - F + reach_late -
  // reach_early) / W in Tc / 64 from the middle of bin s, since the fine span covers F hits
  // from reach_early before bin s's start to reach_late after its end.
  logic signed [31:0] lookup_numerator;
  assign lookup_numerator = (32'(cumulative) * 32'sd2 + 32'(histogram[job[3:0]]) - 32'(fine_total)
                             + 32'(reach_late) - 32'(reach_early)) * 32'sd256;

  // Passes that follow at once count from the turn that ended the last one: the next pass's
  // settings reach the TDC before DIV comes back into the window.
  logic start_pass;
  logic slope_final;

  assign slope_final = slope == 3'd7 || span_twice_eight > (16'(total) << 1);
  always_comb begin
    start_pass = 1'b0;
    if (pass_end)
      case (phase)
        TRIAL: start_pass = total >= 14'd8;
        TRIMS: start_pass = !empty_bin;
        WEIGHTS: start_pass = !empty_bin && moving && weight_retrims != 2'(WEIGHT_RETRIMS);
        SLOPES: start_pass = !slope_final || ((score < best_score) ? span_within : best_within);
        CENTRE: start_pass = 1'b1;
        default: ;
      endcase
  end

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      phase <= IDLE;
      done <= 1'b0;
      failed <= 1'b0;
      fail_cause <= '0;
      later <= 1'b1;
      armed <= 1'b0;
      collect <= 1'b0;
      waiting <= 1'b0;
      sweeps <= '0;
      since_turn <= '0;
      sweep_step <= 5'd16;
      slope <= SLOPE_NOMINAL;
      trial <= '0;
      low <= '0;
      high <= '0;
      trim_passes <= '0;
      weight_retrims <= '0;
      best_slope <= '0;
      best_score <= '1;
      best_within <= 1'b0;
      total <= '0;
      fine_total <= '0;
      reach_early <= '0;
      reach_late <= '0;
      job <= '0;
      cumulative <= '0;
      tc_ratio <= 16'd4194;  // 80 ps at 50 MHz until calibrated
      divide_start <= 1'b0;
      numerator <= '0;
      denominator <= 16'd1;
      negative <= 1'b0;
      for (int j = 1; j <= 8; j++) begin
        balance[j] <= '0;
        trims[j] <= 4'd8;
        weight[j] <= 8'd64;
      end
      for (int c = 0; c <= 15; c++) histogram[c] <= '0;
      for (int c = 0; c <= 16; c++) residue[c] <= 8'((c - 8) * 6);
    end else begin
      divide_start <= 1'b0;

      // TURNS AND HITS
      if (phase == TRIAL || phase == TRIMS || phase == WEIGHTS || phase == SLOPES
          || phase == CENTRE || phase == LOOKUP || phase == WEIGHT_DIVIDE || phase == LOOKUP_DIVIDE) begin
        since_turn <= turn ? '0 : since_turn + 11'd1;
        if (since_turn == 11'(TIMEOUT)) begin
          phase <= FAIL;
          fail_cause <= NO_SWEEP;
        end
        if (turn) begin
          later <= !later;
          armed <= 1'b1;
          if (collect && armed) sweeps <= sweeps + 5'd1;
          if (waiting) begin
            waiting <= 1'b0;
            collect <= 1'b1;
            sweeps <= '0;
          end
        end
        if (turn && waiting) begin
          total <= '0;
          fine_total <= '0;
          reach_early <= '0;
          reach_late <= '0;
          for (int j = 1; j <= 8; j++) balance[j] <= '0;
          for (int c = 0; c <= 15; c++) histogram[c] <= '0;
        end else if (counting && bounded) begin
          total <= total + 14'd1;
          for (int j = 1; j <= 8; j++)
            balance[j] <= balance[j] + ((coarse == 4'(j)) ? 18'sd7 : -18'sd1);
        end
        if (counting && fine_hit && !waiting) begin
          fine_total <= fine_total + 14'd1;
          histogram[fine_count[3:0]] <= histogram[fine_count[3:0]] + 13'd1;
          if (coarse == 4'(SELECTED - 1)) reach_early <= reach_early + 13'd1;
          if (coarse == 4'(SELECTED + 1)) reach_late <= reach_late + 13'd1;
        end
        if (pass_end) collect <= 1'b0;
      end

      case (phase)
        IDLE, DONE, FAIL: if (start) begin
          phase <= TRIAL;
          done <= 1'b0;
          failed <= 1'b0;
          fail_cause <= '0;
          later <= 1'b1;
          armed <= 1'b0;
          collect <= 1'b0;
          waiting <= 1'b1;
          since_turn <= '0;
          sweep_step <= 5'd16;
          slope <= SLOPE_NOMINAL;
          trial <= '0;
          trim_passes <= '0;
          weight_retrims <= '0;
          for (int j = 1; j <= 8; j++) trims[j] <= 4'd8;
        end

        TRIAL: if (pass_end) begin
          // About 32 hits a bin a sweep: d = 16 H0 / 32 with H0 = W0 / 8.
          if (total < 14'd8) begin
            phase <= FAIL;
            fail_cause <= NO_HITS;
          end else begin
            sweep_step <= (total >> 4 > 14'd31) ? 5'd31 : (total >> 4 == 14'd0) ? 5'd1 : 5'(total >> 4);
            phase <= TRIMS;
          end
        end

        TRIMS: if (pass_end) begin
          if (empty_bin) begin
            phase <= FAIL;
            fail_cause <= NO_HITS;
          end else begin
            for (int j = 1; j <= 8; j++) begin
              if (balance[j] > $signed({2'b0, dead_band}) && trims[j] != 4'd0) trims[j] <= trims[j] - 4'd1;
              else if (balance[j] < -$signed({2'b0, dead_band}) && trims[j] != 4'd15) trims[j] <= trims[j] + 4'd1;
            end
            trim_passes <= trim_passes + 4'd1;
            if (!moving || trim_passes + 4'd1 == 4'(TRIM_PASSES)) phase <= WEIGHTS;
          end
        end

        WEIGHTS: if (pass_end) begin
          if (empty_bin) begin
            phase <= FAIL;
            fail_cause <= NO_HITS;
          end else if (moving && weight_retrims != 2'(WEIGHT_RETRIMS)) begin
            for (int j = 1; j <= 8; j++) begin
              if (balance[j] > $signed({2'b0, dead_band}) && trims[j] != 4'd0) trims[j] <= trims[j] - 4'd1;
              else if (balance[j] < -$signed({2'b0, dead_band}) && trims[j] != 4'd15) trims[j] <= trims[j] + 4'd1;
            end
            weight_retrims <= weight_retrims + 2'd1;
          end else begin
            job <= 5'd1;
            phase <= WEIGHT_DIVIDE;
          end
        end

        WEIGHT_DIVIDE: if (!divide_start && !divide_busy) begin
          if (job >= 5'd2 && job <= 5'd9) begin
            weight[job - 5'd1] <= (quotient[31:8] != '0) ? 8'hff : quotient[7:0];
          end
          if (job == 5'd10) begin
            tc_ratio <= (quotient[31:16] != '0) ? 16'hffff : quotient[15:0];
            phase <= SLOPES;
            waiting <= 1'b1;
            slope <= 3'd0;
            best_score <= '1;
            best_within <= 1'b0;
          end else begin
            if (job <= 5'd8) begin
              numerator <= 32'($signed(balance[job[3:0]]) + $signed({4'b0, total})) * 32'd64
                           + 32'(total >> 1);
              denominator <= 16'(total);
            end else begin
              numerator <= 32'(total) * 32'(sweep_step) * 32'(period_step) + 32'(divide) * 32'd32;
              denominator <= 16'(divide) << 6;
            end
            divide_start <= 1'b1;
            job <= job + 5'd1;
          end
        end

        SLOPES: if (pass_end) begin
          if (score < best_score) begin
            best_score <= score;
            best_slope <= slope;
            best_within <= span_within;
          end
          if (slope_final) begin
            slope <= (score < best_score) ? slope : best_slope;
            if (!((score < best_score) ? span_within : best_within)) begin
              phase <= FAIL;
              fail_cause <= NO_SPAN;
            end else begin
              low <= -6'sd15;
              high <= 6'sd15;
              trial <= '0;
              phase <= CENTRE;
            end
          end else begin
            slope <= slope + 3'd1;
          end
        end

        CENTRE: if (pass_end) begin
          // A later trim moves the thresholds later, so reach moves from bin s - 1 to s + 1:
          // the search finds the lowest trim whose balance is not above zero.
          low <= next_low;
          high <= next_high;
          trial <= (next_low == next_high) ? next_low : (next_low + next_high) >>> 1;
          if (next_low == next_high) phase <= LOOKUP;
        end

        LOOKUP: if (pass_end) begin
          if (fine_total == '0) begin
            phase <= FAIL;
            fail_cause <= NO_SPAN;
          end else if ((trial == 6'sd15 && 16'(reach_early) > 16'(reach_late) + dead_band)
                       || (trial == -6'sd15 && 16'(reach_late) > 16'(reach_early) + dead_band)) begin
            phase <= FAIL;
            fail_cause <= NO_CENTRE;
          end else begin
            job <= 5'd1;
            cumulative <= '0;
            phase <= LOOKUP_DIVIDE;
          end
        end

        LOOKUP_DIVIDE: if (!divide_start && !divide_busy) begin
          if (job >= 5'd2) residue[job - 5'd1] <= quotient_residue;
          if (job == 5'd16) begin
            residue[0] <= (residue[1] < -8'sd124) ? -8'sd128 : residue[1] - 8'sd4;
            residue[16] <= (quotient_residue > 8'sd123) ? 8'sd127 : quotient_residue + 8'sd4;
            phase <= DONE;
            done <= 1'b1;
          end else begin
            negative <= lookup_numerator < 0;
            numerator <= ((lookup_numerator < 0) ? -lookup_numerator : lookup_numerator) + 32'(total >> 1);
            denominator <= 16'(total);
            cumulative <= cumulative + 14'(histogram[job[3:0]]);
            divide_start <= 1'b1;
            job <= job + 5'd1;
          end
        end

        default: ;
      endcase

      if (start_pass) begin
        collect <= 1'b1;
        sweeps <= '0;
        total <= '0;
        fine_total <= '0;
        reach_early <= '0;
        reach_late <= '0;
        for (int j = 1; j <= 8; j++) balance[j] <= '0;
        for (int c = 0; c <= 15; c++) histogram[c] <= '0;
      end
      if (phase == FAIL) begin
        collect <= 1'b0;
        waiting <= 1'b0;
        failed <= 1'b1;
      end
    end
  end

  // OUTPUTS
  logic [3:0] centring_magnitude;
  assign centring_magnitude = trial[5] ? 4'(-trial) : 4'(trial);
  assign centring = {trial[5], centring_magnitude};
  assign busy = phase != IDLE && phase != DONE && phase != FAIL;

  always_comb begin
    for (int j = 1; j <= 8; j++) begin
      trim[4*j-4 +: 4] = trims[j];
      weights[8*j-1 -: 8] = weight[j];
    end
    for (int c = 0; c <= 16; c++) lookup[8*c +: 8] = residue[c];
  end

endmodule
