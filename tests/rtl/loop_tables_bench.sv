// Fills the gain tables from the presets given, then changes the gear, a gain in the middle
// of a fill, and N, and prints the fall at which each fill ends and every table.
`timescale 1ns/1ps
module loop_tables_bench;

  logic         clock = 1'b1;
  logic         resetb = 1'b1;
  logic [63:0]  weights = '0;
  logic [135:0] lookup = '0;
  logic [15:0]  kp = '0;
  logic [15:0]  ki = '0;
  logic [4:0]   divide = 5'd20;
  logic         wide = 1'b0;
  logic         ready;
  logic         gear_shift;
  logic [149:0] offsets;
  logic [135:0] lookup_used;
  logic [4:0]   divide_used;
  logic [319:0] code_middle;
  logic [319:0] integral_middle;
  logic [479:0] code_fine;
  logic [479:0] integral_fine;

  loop_tables tables (.*);

  int falls = 0;
  int shifts = 0;
  always @(negedge clock) begin
    falls++;
    #1 if (gear_shift) shifts++;
  end

  task automatic fall;
    #5 clock = 1'b0;
    #5 clock = 1'b1;
  endtask

  // Falls from now until ready (ready must drop at the first of them), at most 100.
  task automatic fill(input string label);
    int start;
    start = falls;
    fall();
    if (ready) $display("%s never left ready", label);
    while (!ready && falls - start < 100) fall();
    $display("%s ready after %0d falls, %0d gear shifts, unknown %0d", label, falls - start, shifts,
             (^{offsets, code_middle, integral_middle, code_fine, integral_fine}) === 1'bx);
    shifts = 0;
  endtask

  task automatic dump(input string label);
    for (int j = 0; j < 10; j++)
      $display("%s middle %0d %0d %0d %0d", label, j, $signed(offsets[15*j +: 15]),
               $signed(code_middle[32*j +: 32]), $signed(integral_middle[32*j +: 32]));
    for (int c = 1; c < 16; c++)
      $display("%s fine %0d %0d %0d", label, c, $signed(code_fine[32*(c-1) +: 32]),
               $signed(integral_fine[32*(c-1) +: 32]));
  endtask

  initial begin
    logic [15:0] kp_next;
    if (!$value$plusargs("weights=%h", weights)) $fatal(1, "no +weights=");
    if (!$value$plusargs("lookup=%h", lookup)) $fatal(1, "no +lookup=");
    if (!$value$plusargs("kp=%d", kp)) $fatal(1, "no +kp=");
    if (!$value$plusargs("ki=%d", ki)) $fatal(1, "no +ki=");
    if (!$value$plusargs("kp_next=%d", kp_next)) $fatal(1, "no +kp_next=");
    #1 resetb = 1'b0;
    #1 resetb = 1'b1;
    $display("reset ready %0d", ready);
    fill("first");
    dump("first");
    repeat (3) fall();
    wide = 1'b1;
    fill("wide");
    dump("wide");
    // a new kp ten falls into the fill starts it again
    kp = kp_next;
    fall();
    repeat (9) fall();
    kp = kp + 16'd1;
    fill("restarted");
    dump("restarted");
    divide = 5'd12;
    fill("divide");
    $display("divide used %0d", divide_used);
    $display("done");
    $finish;
  end

endmodule
