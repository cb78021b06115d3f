// Two-step TDC decode of one measurement into a signed phase error in 64ths of a coarse step.
module tdc_decode (
    input  logic [8:0]          tc,          // DIV level at taps 0..8
    input  logic [15:0]         tf,          // arbiter decisions, 1 = DIV later
    input  logic [3:0]          selected,    // bin s that SEL held during the measurement, 1..8
    input  logic [63:0]         weights,     // bin j width at [8j-1 -: 8], nominal 64
    input  logic [135:0]        lookup,      // signed residue for fine count c at [8c +: 8]
    output logic signed [11:0]  phase_error, // positive when DIV is late
    output logic [3:0]          coarse_bin,  // k, 0 early .. 9 late, saturated side when not a code
    output logic                code_valid,  // TC is a rising pattern
    output logic                fine_used,
    output logic [3:0]          next_bin     // bin for the next SEL, 1..8
);

  localparam int NOMINAL = 64;
  localparam int LOCK_BIN = 5;

  // COARSE PATTERN
  logic [3:0] ones;
  logic [4:0] count;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 9; i++) ones = ones + 4'(tc[i]);
    count = '0;
    for (int i = 0; i < 16; i++) count = count + 5'(tf[i]);
  end

  assign code_valid = ~|(tc[7:0] & ~tc[8:1]);

  // A falling DIV edge or a bubble saturates toward the side its count of ones points to.
  always_comb begin
    if (code_valid) coarse_bin = 4'd9 - ones;
    else if (ones >= 4'd5) coarse_bin = 4'd0;
    else coarse_bin = 4'd9;
  end

  // BIN MIDDLES, TWICE, FROM TAP 0
  // Doubled so that odd bin widths stay exact; the error rounds half up at the end.
  logic [9*14-1:0]  taps;    // tap j at [14j +: 14]
  logic [10*14-1:0] middles; // twice the middle of bin j at [14j +: 14]

  assign taps[13:0] = '0;
  assign middles[13:0] = -14'(NOMINAL);
  assign middles[139:126] = 14'(2 * taps[125:112] + NOMINAL);

  logic signed [13:0] lock_middle;
  assign lock_middle = middles[14*LOCK_BIN +: 14];

  for (genvar j = 1; j <= 8; j++) begin : g_bin
    assign taps[14*j +: 14] = taps[14*(j-1) +: 14] + 14'(weights[8*j-1 -: 8]);
    assign middles[14*j +: 14] = 14'(2 * taps[14*(j-1) +: 14]) + 14'(weights[8*j-1 -: 8]);
  end

  // ERROR
  logic [3:0] distance;
  logic signed [7:0] residue;
  logic signed [14:0] twice;
  logic signed [13:0] rounded;

  // The residue counts only within one bin of the selected one; farther away, the arbiters
  // saw an edge outside their span.
  always_comb begin
    distance = (coarse_bin > selected) ? coarse_bin - selected : selected - coarse_bin;
    fine_used = code_valid && count != 5'd0 && count != 5'd16 && distance <= 4'd1
                && selected >= 4'd1 && selected <= 4'd8;
    residue = lookup[8*count +: 8];
    if (fine_used)
      twice = 15'($signed(middles[14*selected +: 14])) - 15'(lock_middle) + 15'(residue) * 15'sd2;
    else
      twice = 15'($signed(middles[14*coarse_bin +: 14])) - 15'(lock_middle);
    rounded = 14'((twice + 15'sd1) >>> 1);
    if (rounded > 14'sd2047) phase_error = 12'sd2047;
    else if (rounded < -14'sd2048) phase_error = -12'sd2048;
    else phase_error = 12'(rounded);
  end

  // NEXT SELECTION
  always_comb begin
    if (!code_valid) next_bin = selected;
    else if (coarse_bin == 4'd0) next_bin = 4'd1;
    else if (coarse_bin == 4'd9) next_bin = 4'd8;
    else next_bin = coarse_bin;
  end

endmodule
