// Clocks lock_detect through vectors from a file (restart, sample, error, saturated, count, N)
// and prints LOCK and LOCK_LOST after each falling edge.
`timescale 1ns/1ps
module lock_detect_bench;

  logic               clock = 1'b1;
  logic               resetb = 1'b1;
  logic               restart = 1'b0;
  logic               sample = 1'b0;
  logic signed [11:0] error = '0;
  logic               saturated = 1'b0;
  logic [5:0]         count = '0;
  logic [4:0]         divide = '0;
  logic               lock;
  logic               lock_lost;

  lock_detect detect (.*);

  initial begin
    string path;
    int file;
    int fields;
    int values[6];
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    #1 resetb = 1'b0;
    #1 resetb = 1'b1;
    $display("reset %0d %0d", lock, lock_lost);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d\n", values[0], values[1], values[2], values[3], values[4],
                       values[5]);
      if (fields != 6) $fatal(1, "garbled vector line (%0d fields)", fields);
      restart = 1'(values[0]);
      sample = 1'(values[1]);
      error = 12'(values[2]);
      saturated = 1'(values[3]);
      count = 6'(values[4]);
      divide = 5'(values[5]);
      #5 clock = 1'b0;
      #1;
      if ((^{lock, lock_lost}) === 1'bx) $display("unknown");
      $display("state %0d %0d", lock, lock_lost);
      #4 clock = 1'b1;
    end
    $display("done");
    $finish;
  end

endmodule
