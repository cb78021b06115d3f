// Every coarse word from every selected bin: loads the bin, takes the word at the next fall, and
// prints the new SEL; then the same with RUN low, and a load with a word present.
`timescale 1ns/1ps
module tap_select_bench;

  logic       clock = 1'b1;
  logic       resetb = 1'b1;
  logic [8:0] tc = '0;
  logic       run = 1'b1;
  logic       load = 1'b0;
  logic [3:0] load_bin = '0;
  logic [7:0] sel;

  tap_select select (.*);

  task automatic fall;
    #5 clock = 1'b0;
    #5 clock = 1'b1;
  endtask

  initial begin
    #1 resetb = 1'b0;
    #1;
    $display("reset %b", sel);
    resetb = 1'b1;
    for (int held = 0; held < 2; held++) begin
      for (int bin = 1; bin <= 8; bin++) begin
        for (int word = 0; word < 512; word++) begin
          load = 1'b1;
          load_bin = 4'(bin);
          run = 1'b1;
          tc = 9'(511 - word);
          fall();
          load = 1'b0;
          run = (held == 0);
          tc = 9'(word);
          fall();
          $display("select %0d %0d %0d %0d", held, bin, word, sel);
        end
      end
    end
    for (int bin = 0; bin < 16; bin++) begin
      load = 1'b1;
      load_bin = 4'(bin);
      fall();
      $display("load %0d %0d", bin, sel);
    end
    $display("done");
    $finish;
  end

endmodule
