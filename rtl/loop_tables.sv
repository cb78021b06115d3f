// Tables of the loop filter's gains times each bin's middle and each fine look-up entry, so
// that a reference cycle's path is a popcount, a table read and two additions. They refill
// whenever the presets, the gear or N change, one entry a cycle; ready is low meanwhile.
module loop_tables (
    input  logic           clock,            // REF_CLK, falling edge
    input  logic           resetb,
    input  logic [63:0]    weights,          // bin j width at [8j-1 -: 8], nominal 64
    input  logic [135:0]   lookup,           // signed residue for fine count c at [8c +: 8]
    input  logic [15:0]    kp,               // fine LSB per error LSB, times 2^16
    input  logic [15:0]    ki,               // fine LSB per error LSB, times 2^20
    input  logic [4:0]     divide,           // N
    input  logic           wide,             // wide gear: both gains doubled
    output logic           ready,
    output logic           gear_shift,       // one cycle as a refill starts with a new gear
    output logic [149:0]   offsets,          // twice bin j's middle less bin 5's, j = 0..9, at [15j +: 15]
    output logic [135:0]   lookup_used,
    output logic [4:0]     divide_used,
    // In 2^-21 of a fine LSB per unit of the offsets (twice the error): the code tables hold
    // (16 kp + ki) times the value, the integral tables ki times it. Bin j at [32j +: 32];
    // fine count c (1..15) at [32(c-1) +: 32], the value being twice the look-up entry.
    output logic [319:0]   code_middle,
    output logic [319:0]   integral_middle,
    output logic [479:0]   code_fine,
    output logic [479:0]   integral_fine
);

  localparam int OFFSET_STEPS = 5;              // bins 4 to 0 down, 6 to 9 up, side by side
  localparam int ENTRIES = 25;                  // 10 bins, then fine counts 1..15
  localparam int LAST_STEP = OFFSET_STEPS + ENTRIES + 1;  // the last entry is written here
  localparam logic signed [31:0] TABLE_MAX = 32'sh7fffffff;
  localparam logic signed [31:0] TABLE_MIN = -32'sh7fffffff;

  // PRESETS IN USE
  logic [63:0]  weights_used;
  logic [15:0]  kp_used;
  logic [15:0]  ki_used;
  logic         wide_used;
  logic         filled;
  logic         filling;
  logic [4:0]   step;
  logic         changed;

  assign changed = !filled || weights != weights_used || lookup != lookup_used || kp != kp_used
                   || ki != ki_used || divide != divide_used || wide != wide_used;
  assign ready = filled && !filling;

  // BIN WIDTHS, bins 0 and 9 nominal outside the line
  function automatic logic [7:0] width(input logic [63:0] packed_weights, input int bin);
    if (bin < 1 || bin > 8) width = 8'd64;
    else width = packed_weights[8*bin-1 -: 8];
  endfunction

  // OFFSETS: bin j's middle less bin 5's, twice, built outward from bin 5
  logic signed [14:0] up_next;
  logic signed [14:0] down_next;
  logic [3:0] up_bin;     // 6..9, then past the end
  logic [3:0] down_bin;   // 4..0
  logic [3:0] up_from;
  logic [3:0] down_from;

  assign up_bin = (step < 5'd4) ? 4'd6 + 4'(step) : 4'd10;
  assign down_bin = (step < 5'd5) ? 4'd4 - 4'(step) : 4'd0;
  assign up_from = (step < 5'd4) ? 4'd5 + 4'(step) : 4'd8;
  assign down_from = down_bin + 4'd1;
  always_comb begin
    up_next = $signed(offsets[15*up_from +: 15]) + 15'(width(weights_used, int'(up_from)))
              + 15'(width(weights_used, int'(up_from) + 1));
    down_next = $signed(offsets[15*down_from +: 15]) - 15'(width(weights_used, int'(down_from)))
                - 15'(width(weights_used, int'(down_bin)));
  end

  // PRODUCTS, in three steps a cycle apart: the value, kp and ki times it, the code entry.
  // |value| stays below 2^12 (bins of at most 255, look-up entries of 8 bits).
  logic signed [13:0] value;
  logic [4:0]         value_entry;
  logic signed [13:0] next_value;
  logic [4:0]         entry;
  logic signed [30:0] kp_product;        // 17-bit geared kp times the value
  logic signed [30:0] ki_product;        // 17-bit geared ki times the value
  logic [4:0]         product_entry;
  logic signed [35:0] code_product;
  logic signed [31:0] code_entry;
  logic [16:0]        kp_geared;
  logic [16:0]        ki_geared;

  assign kp_geared = {1'b0, kp_used} << wide_used;
  assign ki_geared = {1'b0, ki_used} << wide_used;
  assign entry = step - 5'(OFFSET_STEPS);
  always_comb begin
    if (entry < 5'd10) next_value = 14'($signed(offsets[15*entry +: 15]));
    else next_value = 14'($signed(lookup_used[8*(entry-9) +: 8])) * 14'sd2;
  end
  assign code_product = 36'(kp_product) * 36'sd16 + 36'(ki_product);
  assign code_entry = (code_product > 36'(TABLE_MAX)) ? TABLE_MAX
                    : (code_product < 36'(TABLE_MIN)) ? TABLE_MIN : 32'(code_product);

  // CONTROL, on REF's fall
  always_ff @(negedge clock or negedge resetb) begin
    if (!resetb) begin
      filled <= 1'b0;
      filling <= 1'b0;
      gear_shift <= 1'b0;
      step <= '0;
    end else begin
      gear_shift <= changed && filled && wide != wide_used;
      if (changed) begin
        // a change while filling starts the fill again from the new presets
        filled <= 1'b1;
        filling <= 1'b1;
        step <= '0;
      end else if (filling) begin
        if (step == 5'(LAST_STEP)) filling <= 1'b0;
        else step <= step + 5'd1;
      end
    end
  end

  // PRESETS AND TABLES, on a gated clock: they move only at a change and while they fill, and
  // the 2,000 registers would otherwise take every fall
  logic gated;

  clock_gate gate (
      .clock(clock),
      .enable(changed || filling),
      .gated(gated)
  );

  always_ff @(negedge gated or negedge resetb) begin
    if (!resetb) begin
      weights_used <= '0;
      lookup_used <= '0;
      kp_used <= '0;
      ki_used <= '0;
      divide_used <= '0;
      wide_used <= 1'b0;
      value <= '0;
      value_entry <= '0;
      kp_product <= '0;
      ki_product <= '0;
      product_entry <= '0;
      offsets <= '0;
      code_middle <= '0;
      integral_middle <= '0;
      code_fine <= '0;
      integral_fine <= '0;
    end else begin
      if (changed) begin
        weights_used <= weights;
        lookup_used <= lookup;
        kp_used <= kp;
        ki_used <= ki;
        divide_used <= divide;
        wide_used <= wide;
      end else if (filling) begin
        if (step < 5'(OFFSET_STEPS)) begin
          offsets[15*down_bin +: 15] <= down_next;
          if (up_bin <= 4'd9) offsets[15*up_bin +: 15] <= up_next;
          offsets[15*5 +: 15] <= '0;
        end
        if (step >= 5'(OFFSET_STEPS) && step < 5'(OFFSET_STEPS + ENTRIES)) begin
          value <= next_value;
          value_entry <= entry;
        end
        if (step > 5'(OFFSET_STEPS) && step <= 5'(OFFSET_STEPS + ENTRIES)) begin
          kp_product <= $signed({1'b0, kp_geared}) * value;
          ki_product <= $signed({1'b0, ki_geared}) * value;
          product_entry <= value_entry;
        end
        if (step > 5'(OFFSET_STEPS + 1)) begin
          if (product_entry < 5'd10) begin
            code_middle[32*product_entry +: 32] <= code_entry;
            integral_middle[32*product_entry +: 32] <= 32'(ki_product);
          end else begin
            code_fine[32*(product_entry-10) +: 32] <= code_entry;
            integral_fine[32*(product_entry-10) +: 32] <= 32'(ki_product);
          end
        end
      end
    end
  end

endmodule
