// Loop path of the PLL: tap selection, TDC decode, loop filter and lock detection, on REF_CLK's
// falling edge. The words of the conversion at REF's rise are taken at the fall after it, with
// SEL; decode and filter take the following full cycle, and the DCO codes change at the next
// fall: 1.5 reference cycles from the measured edge to the new code.
//
// Every output moves at REF's fall. After reset, and for 32 falls after any change of WEIGHTS,
// LOOKUP, KP, KI, DIVIDE or the gear, TABLES_READY is low while the gain tables refill: the
// filter holds its code and integrator (the sigma-delta keeps dithering the held code), SEL
// still follows TC, and PHASE_ERROR reads 0. RUN low holds the code, integrator and SEL alike.
// LOAD, taken at a fall, sets the tracking state; the words taken at that fall are dropped.
// LOCK rises when the 16 latest measurements of the running loop have a mean |e| of at most
// 0.25 Tc and their counts sum to 16 N +/- 1; it falls, with LOCK_LOST rising, when the mean
// |e| passes 0.75 Tc or 4 coarse readings in a row lie outside the line. A hold or a load
// empties the window and clears both flags; a loss empties it too, and LOCK_LOST stays high
// until the next lock.
module loop_core (
    input  logic               REF_CLK,
    input  logic               RESETB,
    input  logic [8:0]         TC,
    input  logic [15:0]        TF,
    input  logic [5:0]         CNT,
    // PRESETS
    input  logic [63:0]        WEIGHTS,         // bin j width at [8j-1 -: 8], nominal 64
    input  logic [135:0]       LOOKUP,          // signed residue for fine count c at [8c +: 8]
    input  logic [15:0]        KP,              // fine LSB per error LSB, times 2^16
    input  logic [15:0]        KI,              // fine LSB per error LSB, times 2^20
    input  logic [4:0]         DIVIDE,          // N, 12..20 (lock count 16 N)
    // CONTROL
    input  logic               RUN,             // 1: loop closed; 0: codes, integrator and SEL held
    input  logic [1:0]         GEAR,            // 0 normal, 1 wide (both gains doubled); 2 and 3 as 1
    // TRACKING STATE
    input  logic               LOAD,
    input  logic [4:0]         LOAD_BAND,
    input  logic [11:0]        LOAD_FINE,       // 4 fractional bits
    input  logic [11:0]        LOAD_INTEGRATOR, // 4 fractional bits
    input  logic [3:0]         LOAD_BIN,        // selected bin s, 1..8
    input  logic [1:0]         LOAD_GEAR,       // kept until GEAR next changes
    input  logic               LOAD_CLK_EN,
    output logic [4:0]         BAND,
    output logic [14:0]        FT,
    output logic [3:0]         FB,
    output logic [7:0]         SEL,             // one-hot, SEL[s-1]
    output logic               CLK_EN,
    output logic signed [11:0] PHASE_ERROR,     // of the measurement that set the codes
    output logic [5:0]         COUNT_DIFFERENCE,
    output logic [11:0]        CODE,            // fine code before the sigma-delta, 4 fractional bits
    output logic               LOCK,
    output logic               LOCK_LOST,
    output logic               TABLES_READY
);

  // GEAR
  // A load sets the gear with the tracking state, and it holds until GEAR moves. A change of
  // GEAR moves the code into the integrator as the tables refill (loop_tables' gear_shift); a
  // load sets the integrator itself, so a gear change that a load made does not.
  logic [1:0] gear_input;
  logic       wide;
  logic       gear_loaded;

  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      gear_input <= '0;
      wide <= 1'b0;
      gear_loaded <= 1'b0;
    end else begin
      gear_input <= GEAR;
      if (LOAD) begin
        wide <= |LOAD_GEAR;
        gear_loaded <= 1'b1;
      end else if (GEAR != gear_input) begin
        wide <= |GEAR;
        gear_loaded <= 1'b0;
      end
    end
  end

  // TABLES
  logic         gear_shift;
  logic [149:0] offsets;
  logic [135:0] lookup_used;
  logic [4:0]   divide_used;
  logic [319:0] code_middle;
  logic [319:0] integral_middle;
  logic [479:0] code_fine;
  logic [479:0] integral_fine;

  loop_tables tables (
      .clock(REF_CLK),
      .resetb(RESETB),
      .weights(WEIGHTS),
      .lookup(LOOKUP),
      .kp(KP),
      .ki(KI),
      .divide(DIVIDE),
      .wide(wide),
      .ready(TABLES_READY),
      .gear_shift(gear_shift),
      .offsets(offsets),
      .lookup_used(lookup_used),
      .divide_used(divide_used),
      .code_middle(code_middle),
      .integral_middle(integral_middle),
      .code_fine(code_fine),
      .integral_fine(integral_fine)
  );

  // FALLING EDGE: THE RAW WORDS AND SEL
  // TC, TF and CNT settle by 7.3 ns after REF rises (TF at slow) and hold until the next rise;
  // SEL moves here, from TC alone, so it never moves near a measured edge. The bin that SEL
  // held during the measurement goes with the words.
  logic [8:0]  tc_taken;
  logic [15:0] tf_taken;
  logic [5:0]  cnt_taken;
  logic [5:0]  cnt_last;
  logic [7:0]  sel_taken;
  logic        taken;         // the words belong to a measurement of the running loop
  logic        running;

  assign running = RUN && TABLES_READY;

  tap_select select (
      .clock(REF_CLK),
      .resetb(RESETB),
      .tc(TC),
      .run(RUN),
      .load(LOAD),
      .load_bin(LOAD_BIN),
      .sel(SEL)
  );

  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      tc_taken <= '0;
      tf_taken <= '0;
      cnt_taken <= '0;
      cnt_last <= '0;
      sel_taken <= 8'b0001_0000;
      taken <= 1'b0;
      CLK_EN <= 1'b0;
    end else begin
      tc_taken <= TC;
      tf_taken <= TF;
      cnt_taken <= CNT;
      cnt_last <= cnt_taken;
      sel_taken <= SEL;
      // the words taken at a load were measured with the old state; only RUN holds SEL
      taken <= running && !LOAD;
      if (LOAD) CLK_EN <= LOAD_CLK_EN;
    end
  end

  // THE FOLLOWING CYCLE: DECODE AND FILTER
  logic [3:0]         selected;
  logic signed [11:0] decoded_error;
  logic [3:0]         coarse_bin;
  logic               fine_used;
  logic [3:0]         middle_index;
  logic [4:0]         fine_count;
  logic               update;

  always_comb begin
    selected = 4'd0;
    for (int j = 0; j < 8; j++) if (sel_taken[j]) selected = 4'(j + 1);
  end

  tdc_decode decode (
      .tc(tc_taken),
      .tf(tf_taken),
      .selected(selected),
      .offsets(offsets),
      .lookup(lookup_used),
      .phase_error(decoded_error),
      .coarse_bin(coarse_bin),
      .code_valid(),
      .fine_used(fine_used),
      .next_bin(),
      .middle_index(middle_index),
      .fine_count(fine_count)
  );

  // the filter steps only on words taken while the loop ran, and only while it still runs
  assign update = taken && running && !LOAD;

  loop_filter filter (
      .clock(REF_CLK),
      .resetb(RESETB),
      .update(update),
      .gear_shift(gear_shift && !gear_loaded),
      .middle_index(middle_index),
      .fine_count(fine_count),
      .fine_used(fine_used),
      .code_middle(code_middle),
      .integral_middle(integral_middle),
      .code_fine(code_fine),
      .integral_fine(integral_fine),
      .load(LOAD),
      .load_band(LOAD_BAND),
      .load_fine(LOAD_FINE),
      .load_integrator(LOAD_INTEGRATOR),
      .band(BAND),
      .fine(),
      .ft(FT),
      .fb(FB),
      .code(CODE),
      .integrator(),
      .hop()
  );

  // ERROR, COUNT AND LOCK OF THE MEASUREMENT THAT SET THE CODES
  logic       saturated;
  logic       counted;

  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      PHASE_ERROR <= '0;
      COUNT_DIFFERENCE <= '0;
      saturated <= 1'b0;
      counted <= 1'b0;
    end else begin
      PHASE_ERROR <= update ? decoded_error : 12'sd0;
      COUNT_DIFFERENCE <= cnt_taken - cnt_last;
      saturated <= coarse_bin == 4'd0 || coarse_bin == 4'd9;
      counted <= update;
    end
  end

  lock_detect detect (
      .clock(REF_CLK),
      .resetb(RESETB),
      .restart(!running || LOAD),
      .sample(counted),
      .error(PHASE_ERROR),
      .saturated(saturated),
      .count(COUNT_DIFFERENCE),
      .divide(divide_used),
      .lock(LOCK),
      .lock_lost(LOCK_LOST)
  );

endmodule
