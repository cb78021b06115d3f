// Sequential restoring divider, one quotient bit a cycle.
`timescale 1ns / 1ps
module divider #(
    parameter int WIDTH = 24,
    parameter int DENOMINATOR_WIDTH = 16
) (
    input  logic                         clock,
    input  logic                         resetb,
    input  logic                         start,
    input  logic [WIDTH-1:0]             numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         busy,
    output logic [WIDTH-1:0]             quotient
);

  logic [$clog2(WIDTH+1)-1:0] remaining;
  logic [DENOMINATOR_WIDTH-1:0] partial;
  logic [DENOMINATOR_WIDTH:0] shifted;

  assign shifted = {partial, quotient[WIDTH-1]};

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      busy <= 1'b0;
      remaining <= '0;
      partial <= '0;
      quotient <= '0;
    end else if (start && !busy) begin
      busy <= 1'b1;
      remaining <= ($clog2(WIDTH+1))'(WIDTH);
      partial <= '0;
      quotient <= numerator;
    end else if (busy) begin
      if (shifted >= {1'b0, denominator}) begin
        partial <= DENOMINATOR_WIDTH'(shifted - {1'b0, denominator});
        quotient <= {quotient[WIDTH-2:0], 1'b1};
      end else begin
        partial <= shifted[DENOMINATOR_WIDTH-1:0];
        quotient <= {quotient[WIDTH-2:0], 1'b0};
      end
      remaining <= remaining - 1'b1;
      if (remaining == 1) busy <= 1'b0;
    end
  end

endmodule
