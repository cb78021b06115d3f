// Clocks the loop filter through vectors from a file, with its gain tables given as words, and
// prints its state after each falling edge.
`timescale 1ns/1ps
module loop_filter_bench;

  logic         clock = 1'b1;
  logic         resetb = 1'b1;
  logic         update = 1'b0;
  logic         gear_shift = 1'b0;
  logic [3:0]   middle_index = '0;
  logic [4:0]   fine_count = '0;
  logic         fine_used = 1'b0;
  logic [319:0] code_middle = '0;
  logic [319:0] integral_middle = '0;
  logic [479:0] code_fine = '0;
  logic [479:0] integral_fine = '0;
  logic         load = 1'b0;
  logic [4:0]   load_band = '0;
  logic [11:0]  load_fine = '0;
  logic [11:0]  load_integrator = '0;
  logic [4:0]   band;
  logic [7:0]   fine;
  logic [14:0]  ft;
  logic [3:0]   fb;
  logic [11:0]  code;
  logic [28:0]  integrator;
  logic         hop;

  loop_filter filter (.*);

  // Icarus 13 reads $isunknown of a concatenation as true in a condition, so reduce instead.
  task automatic show(input string label);
    if ((^{band, fine, ft, fb, code, integrator, hop}) === 1'bx) $display("unknown");
    $display("%s %0d %0d %0d %0d %0d %0d %0d", label, band, fine, ft, fb, code, integrator, hop);
  endtask

  initial begin
    string path;
    int file;
    int fields;
    int values[9];
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    if (!$value$plusargs("code_middle=%h", code_middle)) $fatal(1, "no +code_middle=");
    if (!$value$plusargs("integral_middle=%h", integral_middle)) $fatal(1, "no +integral_middle=");
    if (!$value$plusargs("code_fine=%h", code_fine)) $fatal(1, "no +code_fine=");
    if (!$value$plusargs("integral_fine=%h", integral_fine)) $fatal(1, "no +integral_fine=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    #1 resetb = 1'b0;
    #1 resetb = 1'b1;
    show("reset");
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", values[0], values[1], values[2], values[3],
                       values[4], values[5], values[6], values[7], values[8]);
      if (fields != 9) $fatal(1, "garbled vector line (%0d fields)", fields);
      load = 1'(values[0]);
      load_band = 5'(values[1]);
      load_fine = 12'(values[2]);
      load_integrator = 12'(values[3]);
      update = 1'(values[4]);
      gear_shift = 1'(values[5]);
      middle_index = 4'(values[6]);
      fine_count = 5'(values[7]);
      fine_used = 1'(values[8]);
      #5 clock = 1'b0;
      #1;
      show("state");
      #4 clock = 1'b1;
    end
    $display("done");
    $finish;
  end

endmodule
