// Reset test of adpll_logic: every output bit must be known after reset, with unknown inputs during it.
`timescale 1ns / 1ps
module reset_bench;

  logic         REF_CLK = 1'b0;
  logic         RESETB = 1'b0;
  logic [8:0]   TC = 'x;
  logic [15:0]  TF = 'x;
  logic [5:0]   CNT = 'x;
  logic         REG_WE = 1'bx;
  logic [3:0]   REG_ADDR = 'x;
  logic [15:0]  REG_WDATA = 'x;
  logic         STBY_REQ = 1'bx;
  logic [4:0]   BAND;
  logic         SPEED;
  logic [14:0]  FT;
  logic [3:0]   FB;
  logic         DCO_EN;
  logic [4:0]   DIV_N;
  logic         DIV_RSTB;
  logic [7:0]   SEL;
  logic [4:0]   CTRIM;
  logic [31:0]  TRIM;
  logic [2:0]   SLOPE;
  logic         CLK_EN;
  logic [15:0]  REG_RDATA;
  logic         LOCK;
  logic         CAL_DONE;
  logic         CAL_FAIL;
  logic         STBY_ACK;

  adpll_logic dut (.*);

  always #10 REF_CLK = ~REF_CLK;

  // Icarus 13 reads $isunknown of a concatenation as true in a condition, so every output is
  // looked at bit by bit, and a bit once unknown is remembered.
  localparam int OUTPUTS = 17;
  logic [31:0] seen [OUTPUTS];
  string       names [OUTPUTS];

  task automatic look(input int index, input string name, input logic [31:0] value, input int width);
    names[index] = name;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) seen[index][i] = 1'b1;
  endtask

  task automatic look_all();
    look(0, "BAND", 32'(BAND), 5);
    look(1, "SPEED", 32'(SPEED), 1);
    look(2, "FT", 32'(FT), 15);
    look(3, "FB", 32'(FB), 4);
    look(4, "DCO_EN", 32'(DCO_EN), 1);
    look(5, "DIV_N", 32'(DIV_N), 5);
    look(6, "DIV_RSTB", 32'(DIV_RSTB), 1);
    look(7, "SEL", 32'(SEL), 8);
    look(8, "CTRIM", 32'(CTRIM), 5);
    look(9, "TRIM", TRIM, 32);
    look(10, "SLOPE", 32'(SLOPE), 3);
    look(11, "CLK_EN", 32'(CLK_EN), 1);
    look(12, "REG_RDATA", 32'(REG_RDATA), 16);
    look(13, "LOCK", 32'(LOCK), 1);
    look(14, "CAL_DONE", 32'(CAL_DONE), 1);
    look(15, "CAL_FAIL", 32'(CAL_FAIL), 1);
    look(16, "STBY_ACK", 32'(STBY_ACK), 1);
  endtask

  int total;

  initial begin
    for (int k = 0; k < OUTPUTS; k++) seen[k] = '0;

    // RESET HELD, INPUTS UNKNOWN
    REG_ADDR = 4'd8;
    repeat (3) @(negedge REF_CLK);
    #1 look_all();
    @(posedge REF_CLK);
    #1 look_all();

    // RELEASED WITH IDLE INPUTS: outputs stay known
    @(negedge REF_CLK);
    TC = '0;
    TF = '0;
    CNT = '0;
    REG_WE = 1'b0;
    REG_WDATA = '0;
    STBY_REQ = 1'b0;
    RESETB = 1'b1;
    repeat (16) begin
      @(negedge REF_CLK);
      #1 look_all();
      @(posedge REF_CLK);
      #1 look_all();
    end
    total = 0;
    for (int k = 0; k < OUTPUTS; k++)
      for (int i = 0; i < 32; i++)
        if (seen[k][i]) begin
          $display("unknown %s[%0d]", names[k], i);
          total++;
        end
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
