// Clock gate for registers on REF_CLK's falling edge: the enable is latched while the clock is
// high, and the gated clock stays high through a cycle whose fall it must not pass.
module clock_gate (
    input  logic clock,
    input  logic enable,   // settled before the fall it passes
    output logic gated
);

  logic latched;

  always_latch begin
    if (clock) latched = enable;
  end

  assign gated = clock | ~latched;

endmodule
