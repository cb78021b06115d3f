// Stand-in for the loop path with the ports that adpll_logic needs, used by the logic bench until the loop path has them.
// It wraps the decode and filter of rtl/ with codes moved on REF's fall (1.5 cycles of latency),
// a held loop while RUN is low or the tables refill, and a lock detector over the last 16 cycles.
`timescale 1ns / 1ps
module loop_core (
    input  logic               REF_CLK,
    input  logic               RESETB,
    input  logic [8:0]         TC,
    input  logic [15:0]        TF,
    input  logic [5:0]         CNT,
    input  logic [63:0]        WEIGHTS,
    input  logic [135:0]       LOOKUP,
    input  logic [15:0]        KP,
    input  logic [15:0]        KI,
    input  logic [4:0]         DIVIDE,
    input  logic               RUN,
    input  logic [1:0]         GEAR,
    input  logic               LOAD,
    input  logic [4:0]         LOAD_BAND,
    input  logic [11:0]        LOAD_FINE,
    input  logic [11:0]        LOAD_INTEGRATOR,
    input  logic [3:0]         LOAD_BIN,
    input  logic [1:0]         LOAD_GEAR,
    input  logic               LOAD_CLK_EN,
    output logic [4:0]         BAND,
    output logic [14:0]        FT,
    output logic [3:0]         FB,
    output logic [7:0]         SEL,
    output logic               CLK_EN,
    output logic signed [11:0] PHASE_ERROR,
    output logic [5:0]         COUNT_DIFFERENCE,
    output logic [11:0]        CODE,
    output logic               LOCK,
    output logic               LOCK_LOST,
    output logic               TABLES_READY
);

  // DECODE
  logic [3:0]         selected;
  logic signed [11:0] decoded_error;
  logic [3:0]         coarse_bin;
  logic [3:0]         next_bin;
  logic [3:0]         load_bin;
  logic [5:0]         count_last;
  logic               saturated;

  tdc_decode decode (
      .tc(TC),
      .tf(TF),
      .selected(selected),
      .weights(WEIGHTS),
      .lookup(LOOKUP),
      .phase_error(decoded_error),
      .coarse_bin(coarse_bin),
      .code_valid(),
      .fine_used(),
      .next_bin(next_bin)
  );

  assign load_bin = (LOAD_BIN < 4'd1) ? 4'd1 : (LOAD_BIN > 4'd8) ? 4'd8 : LOAD_BIN;
  assign SEL = 8'b1 << (selected - 4'd1);

  // TABLE REFILL
  logic [3:0]   refill;
  logic [238:0] presets_last;
  logic [238:0] presets;
  logic         active;

  assign presets = {WEIGHTS, LOOKUP, KP, KI, DIVIDE, GEAR};
  assign TABLES_READY = (refill == 4'd0);
  assign active = RUN && TABLES_READY;

  always_ff @(posedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      refill <= 4'd8;
      presets_last <= '0;
    end else begin
      presets_last <= presets;
      if (presets != presets_last) refill <= 4'd8;
      else if (refill != 4'd0) refill <= refill - 4'd1;
    end
  end

  // FALLING EDGE: READ THE TDC AND COUNTER, MOVE SEL
  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      selected <= 4'd5;
      PHASE_ERROR <= '0;
      saturated <= 1'b0;
      count_last <= '0;
      COUNT_DIFFERENCE <= '0;
    end else begin
      if (LOAD) begin
        selected <= load_bin;
        PHASE_ERROR <= '0;
        saturated <= 1'b0;
      end else if (active) begin
        selected <= next_bin;
        PHASE_ERROR <= decoded_error;
        saturated <= (coarse_bin == 4'd0) || (coarse_bin == 4'd9);
      end else begin
        PHASE_ERROR <= '0;
        saturated <= 1'b0;
      end
      count_last <= CNT;
      COUNT_DIFFERENCE <= CNT - count_last;
    end
  end

  // FILTER ON THE RISE, CODES ON THE NEXT FALL
  logic [14:0] ft_next;
  logic [3:0]  fb_next;
  logic [11:0] code_next;
  logic [4:0]  band_next;

  always_ff @(posedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      band_next <= '0;
      CLK_EN <= 1'b0;
    end else if (LOAD) begin
      band_next <= LOAD_BAND;
      CLK_EN <= LOAD_CLK_EN;
    end
  end

  loop_filter filter (
      .clock(REF_CLK),
      .resetb(RESETB),
      .phase_error(active ? PHASE_ERROR : 12'sd0),
      .kp(KP),
      .ki(KI),
      .gear(GEAR),
      .load(LOAD),
      .load_fine(LOAD_FINE),
      .load_integrator(LOAD_INTEGRATOR),
      .fine(),
      .ft(ft_next),
      .fb(fb_next),
      .code(code_next),
      .integrator()
  );

  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      BAND <= '0;
      FT <= '0;
      FB <= '0;
      CODE <= '0;
    end else begin
      BAND <= band_next;
      FT <= ft_next;
      FB <= fb_next;
      CODE <= code_next;
    end
  end

  // LOCK DETECTOR OVER THE LAST 16 CYCLES
  // Lock: mean |e| at most 0.25 Tc (16 LSB) and the counts summing to 16 N +/- 1. Loss: mean |e|
  // above 0.75 Tc, or the coarse code saturated 4 cycles running.
  logic [11:0] magnitudes [16];
  logic [5:0]  counts [16];
  logic [15:0] error_sum;
  logic [10:0] count_sum;
  logic [4:0]  filled;
  logic [2:0]  saturated_run;
  logic [11:0] magnitude;
  logic [10:0] count_target;
  logic [15:0] error_next;
  logic [10:0] count_next;
  logic        good;
  logic        bad;

  assign magnitude = PHASE_ERROR[11] ? 12'(-PHASE_ERROR) : 12'(PHASE_ERROR);
  assign count_target = 11'(DIVIDE) << 4;
  assign error_next = error_sum + 16'(magnitude) - 16'(magnitudes[15]);
  assign count_next = count_sum + 11'(COUNT_DIFFERENCE) - 11'(counts[15]);
  assign good = filled == 5'd16 && error_next <= 16'd256 && count_next + 11'd1 >= count_target
                && count_next <= count_target + 11'd1;
  assign bad = (filled == 5'd16 && error_next > 16'd768) || (saturated && saturated_run == 3'd3);

  always_ff @(posedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      for (int i = 0; i < 16; i++) begin
        magnitudes[i] <= '0;
        counts[i] <= '0;
      end
      error_sum <= '0;
      count_sum <= '0;
      filled <= '0;
      saturated_run <= '0;
      LOCK <= 1'b0;
      LOCK_LOST <= 1'b0;
    end else if (!active || LOAD) begin
      for (int i = 0; i < 16; i++) begin
        magnitudes[i] <= '0;
        counts[i] <= '0;
      end
      error_sum <= '0;
      count_sum <= '0;
      filled <= '0;
      saturated_run <= '0;
      LOCK_LOST <= 1'b0;
      if (LOAD) LOCK <= 1'b0;
    end else begin
      magnitudes[0] <= magnitude;
      counts[0] <= COUNT_DIFFERENCE;
      for (int i = 1; i < 16; i++) begin
        magnitudes[i] <= magnitudes[i-1];
        counts[i] <= counts[i-1];
      end
      error_sum <= error_next;
      count_sum <= count_next;
      if (filled != 5'd16) filled <= filled + 5'd1;
      saturated_run <= saturated ? ((saturated_run == 3'd4) ? 3'd4 : saturated_run + 3'd1) : 3'd0;
      if (bad) LOCK <= 1'b0;
      else if (good) LOCK <= 1'b1;
      LOCK_LOST <= LOCK && bad;
    end
  end

  logic unused;
  assign unused = ^LOAD_GEAR;

endmodule
