// Clocks the loop filter through vectors from a file and prints its state after each rising edge.
module loop_filter_bench;

  logic               clock = 1'b0;
  logic               resetb = 1'b0;
  logic signed [11:0] phase_error = '0;
  logic [15:0]        kp = '0;
  logic [15:0]        ki = '0;
  logic [1:0]         gear = '0;
  logic               load = 1'b0;
  logic [11:0]        load_fine = '0;
  logic [11:0]        load_integrator = '0;
  logic [7:0]         fine;
  logic [14:0]        ft;
  logic [3:0]         fb;
  logic [11:0]        code;
  logic [27:0]        integrator;

  loop_filter filter (.*);

  always #10 clock = ~clock;

  // Icarus 13 reads $isunknown of a concatenation as true in a condition, so reduce instead.
  task automatic show(input string label);
    if ((^{fine, ft, fb, code, integrator}) === 1'bx) $display("unknown");
    $display("%s %0d %0d %0d %0d %0d", label, fine, ft, fb, code, integrator);
  endtask

  initial begin
    string path;
    int file;
    int fields;
    int load_value, error_value;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't open %s", path);
    #25;
    show("reset");
    resetb = 1'b1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %d %d %d %d\n", load_value, load_fine, load_integrator,
                       error_value, kp, ki, gear);
      if (fields != 7) $fatal(1, "garbled vector line (%0d fields)", fields);
      load = 1'(load_value);
      phase_error = 12'(error_value);
      @(posedge clock);
      #1;
      show("state");
    end
    $display("done");
    $finish;
  end

endmodule
