// Bench wrapper of adpll_logic: the plant's words in one vector and the codes out in another, one access a cycle.
`timescale 1ns / 1ps
module logic_bench_top (
    input  logic        REF_CLK,
    input  logic        RESETB,
    input  logic [30:0] MEASURE,    // {CNT, TF, TC}
    input  logic        STBY_REQ,
    input  logic        REG_WE,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    output logic [15:0] REG_RDATA,
    output logic [84:0] CODES
);

  logic [4:0]  BAND;
  logic        SPEED;
  logic [14:0] FT;
  logic [3:0]  FB;
  logic        DCO_EN;
  logic [4:0]  DIV_N;
  logic        DIV_RSTB;
  logic [7:0]  SEL;
  logic [4:0]  CTRIM;
  logic [31:0] TRIM;
  logic [2:0]  SLOPE;
  logic        CLK_EN;
  logic        LOCK;
  logic        CAL_DONE;
  logic        CAL_FAIL;
  logic        STBY_ACK;

  adpll_logic logic_top (
      .REF_CLK(REF_CLK),
      .RESETB(RESETB),
      .TC(MEASURE[8:0]),
      .TF(MEASURE[24:9]),
      .CNT(MEASURE[30:25]),
      .BAND(BAND),
      .SPEED(SPEED),
      .FT(FT),
      .FB(FB),
      .DCO_EN(DCO_EN),
      .DIV_N(DIV_N),
      .DIV_RSTB(DIV_RSTB),
      .SEL(SEL),
      .CTRIM(CTRIM),
      .TRIM(TRIM),
      .SLOPE(SLOPE),
      .CLK_EN(CLK_EN),
      .REG_WE(REG_WE),
      .REG_ADDR(REG_ADDR),
      .REG_WDATA(REG_WDATA),
      .REG_RDATA(REG_RDATA),
      .LOCK(LOCK),
      .CAL_DONE(CAL_DONE),
      .CAL_FAIL(CAL_FAIL),
      .STBY_REQ(STBY_REQ),
      .STBY_ACK(STBY_ACK)
  );

  assign CODES = {STBY_ACK, CAL_FAIL, CAL_DONE, LOCK, CLK_EN, SLOPE, TRIM, CTRIM, SEL, DIV_RSTB,
                  DIV_N, FB, FT, BAND, SPEED, DCO_EN};

endmodule
