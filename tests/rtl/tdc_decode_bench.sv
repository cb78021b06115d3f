// Applies decode vectors from a file and prints the decoded fields, one line a vector.
module tdc_decode_bench;

  logic [8:0]         tc;
  logic [15:0]        tf;
  logic [3:0]         selected;
  logic [149:0]       offsets;
  logic [135:0]       lookup;
  logic signed [11:0] phase_error;
  logic [3:0]         coarse_bin;
  logic               code_valid;
  logic               fine_used;
  logic [3:0]         next_bin;
  logic [3:0]         middle_index;
  logic [4:0]         fine_count;

  tdc_decode decode (.*);

  initial begin
    string path;
    int file;
    int fields;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%h %h %d %h %h\n", tc, tf, selected, offsets, lookup);
      if (fields != 5) $fatal(1, "garbled vector line (%0d fields)", fields);
      #1;
      $display("decoded %0d %0d %0d %0d %0d %0d %0d", phase_error, coarse_bin, code_valid, fine_used,
               next_bin, middle_index, fine_count);
    end
    $display("done");
    $finish;
  end

endmodule
