// Two-step TDC decode of one registered measurement into a signed phase error in 64ths of a
// coarse step, and the table indices that the loop filter reads for it.
module tdc_decode (
    input  logic [8:0]          tc,          // DIV level at taps 0..8
    input  logic [15:0]         tf,          // arbiter decisions, 1 = DIV later
    input  logic [3:0]          selected,    // bin s that SEL held during the measurement, 1..8
    input  logic [149:0]        offsets,     // twice bin j's middle less bin 5's, j = 0..9, at [15j +: 15]
    input  logic [135:0]        lookup,      // signed residue for fine count c at [8c +: 8]
    output logic signed [11:0]  phase_error, // positive when DIV is late
    output logic [3:0]          coarse_bin,  // k, 0 early .. 9 late, saturated side when not a code
    output logic                code_valid,  // TC is a rising pattern
    output logic                fine_used,
    output logic [3:0]          next_bin,    // bin for the next SEL, 1..8
    output logic [3:0]          middle_index, // bin whose middle the error starts from: s or k
    output logic [4:0]          fine_count   // arbiters set, 0..16
);

  // COARSE PATTERN
  logic [3:0] ones;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 9; i++) ones = ones + 4'(tc[i]);
    fine_count = '0;
    for (int i = 0; i < 16; i++) fine_count = fine_count + 5'(tf[i]);
  end

  assign code_valid = ~|(tc[7:0] & ~tc[8:1]);

  // A falling DIV edge or a bubble saturates toward the side its count of ones points to.
  always_comb begin
    if (code_valid) coarse_bin = 4'd9 - ones;
    else if (ones >= 4'd5) coarse_bin = 4'd0;
    else coarse_bin = 4'd9;
  end

  // ERROR
  // The residue counts only within one bin of the selected one; farther away, the arbiters
  // saw an edge outside their span. The offsets are twice the bin middles, so odd bin widths
  // stay exact; the error rounds half up at the end.
  logic [3:0] distance;
  logic signed [7:0] residue;
  logic signed [15:0] twice;
  logic signed [15:0] rounded;

  always_comb begin
    distance = (coarse_bin > selected) ? coarse_bin - selected : selected - coarse_bin;
    fine_used = code_valid && fine_count != 5'd0 && fine_count != 5'd16 && distance <= 4'd1
                && selected >= 4'd1 && selected <= 4'd8;
    middle_index = fine_used ? selected : coarse_bin;
    residue = lookup[8*fine_count +: 8];
    twice = 16'($signed(offsets[15*middle_index +: 15]));
    if (fine_used) twice = twice + 16'(residue) * 16'sd2;
    rounded = (twice + 16'sd1) >>> 1;
    if (rounded > 16'sd2047) phase_error = 12'sd2047;
    else if (rounded < -16'sd2048) phase_error = -12'sd2048;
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
