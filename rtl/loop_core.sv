// Loop path of the PLL: TDC decode, tap selection and loop filter, clocked on both edges of REF_CLK.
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
    // TRACKING STATE
    input  logic               LOAD,
    input  logic [4:0]         LOAD_BAND,
    input  logic [11:0]        LOAD_FINE,       // 4 fractional bits
    input  logic [11:0]        LOAD_INTEGRATOR, // 4 fractional bits
    input  logic [3:0]         LOAD_BIN,        // selected bin s, 1..8
    input  logic [1:0]         LOAD_GEAR,
    input  logic               LOAD_CLK_EN,
    output logic [4:0]         BAND,
    output logic [14:0]        FT,
    output logic [3:0]         FB,
    output logic [7:0]         SEL,             // one-hot, SEL[s-1]
    output logic               CLK_EN,
    output logic signed [11:0] PHASE_ERROR,
    output logic [5:0]         COUNT_DIFFERENCE,
    output logic [11:0]        CODE             // fine code before the sigma-delta, 4 fractional bits
);

  // DECODE
  logic [3:0]         selected;
  logic signed [11:0] decoded_error;
  logic [3:0]         next_bin;
  logic [3:0]         load_bin;
  logic [5:0]         count_last;

  tdc_decode decode (
      .tc(TC),
      .tf(TF),
      .selected(selected),
      .weights(WEIGHTS),
      .lookup(LOOKUP),
      .phase_error(decoded_error),
      .coarse_bin(),
      .code_valid(),
      .fine_used(),
      .next_bin(next_bin)
  );

  assign load_bin = (LOAD_BIN < 4'd1) ? 4'd1 : (LOAD_BIN > 4'd8) ? 4'd8 : LOAD_BIN;
  assign SEL = 8'b1 << (selected - 4'd1);

  // FALLING EDGE: READ THE TDC AND COUNTER, MOVE SEL
  // TC, TF and CNT settle by 6 ns after REF rises and hold until the next rise, and SEL must
  // not move near a measured edge, so everything on this side is taken on the falling edge.
  always_ff @(negedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      selected <= 4'd5;
      PHASE_ERROR <= '0;
      count_last <= '0;
      COUNT_DIFFERENCE <= '0;
    end else begin
      if (LOAD) begin
        selected <= load_bin;
        PHASE_ERROR <= '0;
      end else begin
        selected <= next_bin;
        PHASE_ERROR <= decoded_error;
      end
      count_last <= CNT;
      COUNT_DIFFERENCE <= CNT - count_last;
    end
  end

  // RISING EDGE: DCO CODES
  logic [1:0] gear;

  always_ff @(posedge REF_CLK or negedge RESETB) begin
    if (!RESETB) begin
      BAND <= '0;
      gear <= '0;
      CLK_EN <= 1'b0;
    end else if (LOAD) begin
      BAND <= LOAD_BAND;
      gear <= LOAD_GEAR;
      CLK_EN <= LOAD_CLK_EN;
    end
  end

  loop_filter filter (
      .clock(REF_CLK),
      .resetb(RESETB),
      .phase_error(PHASE_ERROR),
      .kp(KP),
      .ki(KI),
      .gear(gear),
      .load(LOAD),
      .load_fine(LOAD_FINE),
      .load_integrator(LOAD_INTEGRATOR),
      .fine(),
      .ft(FT),
      .fb(FB),
      .code(CODE),
      .integrator()
  );

endmodule
