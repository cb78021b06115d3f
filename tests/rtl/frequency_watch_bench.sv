// Clocks frequency_watch through vectors from a file (watching, N, count), one a rising edge of
// REF_CLK, and prints the loss flag after each edge.
`timescale 1ns/1ps
module frequency_watch_bench;

  logic       clock = 1'b0;
  logic       resetb = 1'b1;
  logic       watching = 1'b0;
  logic [4:0] divide = '0;
  logic [5:0] count_step = '0;
  logic       lost;

  frequency_watch watch (.*);

  initial begin
    string path;
    int file;
    int fields;
    int values[3];
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    #1 resetb = 1'b0;
    #1 resetb = 1'b1;
    $display("reset %0d", lost);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d\n", values[0], values[1], values[2]);
      if (fields != 3) $fatal(1, "garbled vector line (%0d fields)", fields);
      watching = 1'(values[0]);
      divide = 5'(values[1]);
      count_step = 6'(values[2]);
      #5 clock = 1'b1;
      #1;
      if (lost === 1'bx) $display("unknown");
      $display("lost %0d", lost);
      #4 clock = 1'b0;
    end
    $display("done");
    $finish;
  end

endmodule
