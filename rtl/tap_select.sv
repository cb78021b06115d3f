// The tap selector's register. SEL moves at REF's fall from the coarse word alone, which reaches
// the logic late in REF's high half, so the next word takes two gate levels and a multiplexer.
module tap_select (
    input  logic       clock,     // REF_CLK, falling edge
    input  logic       resetb,
    input  logic [8:0] tc,        // DIV level at taps 0..8
    input  logic       run,       // 0: SEL held
    input  logic       load,      // SEL from load_bin
    input  logic [3:0] load_bin,  // 1..8, clamped
    output logic [7:0] sel        // one-hot, SEL[b-1]
);

  // A rising pattern 0..01..1 with k zeros puts DIV in bin k: tap k-1 low and tap k high.
  // Early of the line (k = 0) selects bin 1 and late of it (k = 9) bin 8; a pattern that is
  // not rising keeps the selection.
  logic       valid;
  logic [7:0] bin;
  logic [7:0] kept;       // the word when TC is not taken: SEL, or the load's bin
  logic       follow;     // TC may move SEL this fall
  logic [3:0] clamped;

  assign valid = ~|(tc[7:0] & ~tc[8:1]);
  assign bin[0] = tc[1];
  for (genvar j = 1; j < 7; j++) begin : g_inner
    assign bin[j] = ~tc[j] & tc[j+1];
  end
  assign bin[7] = ~tc[7];

  assign clamped = (load_bin < 4'd1) ? 4'd1 : (load_bin > 4'd8) ? 4'd8 : load_bin;
  assign kept = load ? 8'b1 << (clamped - 4'd1) : sel;
  assign follow = run && !load;

  always_ff @(negedge clock or negedge resetb) begin
    if (!resetb) sel <= 8'b0001_0000;
    else sel <= (follow && valid) ? bin : kept;
  end

endmodule
