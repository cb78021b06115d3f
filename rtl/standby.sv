// Standby controller: gates the clock off, stops the DCO with its codes kept, and wakes through the frequency loop.
`timescale 1ns / 1ps
module standby (
    input  logic clock,
    input  logic resetb,
    input  logic request,          // STBY_REQ, asynchronous
    input  logic allowed,          // the loop is locked
    input  logic frequency_busy,
    output logic active,
    output logic clock_off,
    output logic freeze,
    output logic dco_off,
    output logic divider_hold,
    output logic acknowledge,
    output logic frequency_start,
    output logic woken            // one cycle: codes corrected, the divider may restart
);

  localparam int SETTLE = 4;

  typedef enum logic [2:0] {AWAKE, GATE, HOLD, ASLEEP, WAKE, CORRECT} phase_t;
  phase_t phase;

  // SYNCHRONISER
  logic [1:0] request_sync;
  logic       requested;
  assign requested = request_sync[1];

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) request_sync <= '0;
    else request_sync <= {request_sync[0], request};
  end

  // SEQUENCE
  // CLK_EN falls first, on its own, and the output buffer's gate in the DCO domain ends the
  // pulse that is under way; the loop freezes a cycle later and the DCO stops after that.
  logic [2:0] wait_count;

  always_ff @(posedge clock or negedge resetb) begin
    if (!resetb) begin
      phase <= AWAKE;
      wait_count <= '0;
      frequency_start <= 1'b0;
      woken <= 1'b0;
    end else begin
      frequency_start <= 1'b0;
      woken <= 1'b0;
      case (phase)
        AWAKE: if (requested && allowed) phase <= GATE;
        GATE: begin
          wait_count <= wait_count + 3'd1;
          if (wait_count == 3'd1) begin
            wait_count <= '0;
            phase <= HOLD;
          end
        end
        HOLD: phase <= ASLEEP;
        ASLEEP: if (!requested) begin
          wait_count <= '0;
          phase <= WAKE;
        end
        WAKE: begin
          wait_count <= wait_count + 3'd1;
          if (wait_count == 3'(SETTLE)) begin
            frequency_start <= 1'b1;
            phase <= CORRECT;
          end
        end
        CORRECT: if (!frequency_start && !frequency_busy) begin
          woken <= 1'b1;
          phase <= AWAKE;
        end
        default: phase <= AWAKE;
      endcase
    end
  end

  assign active = phase != AWAKE;
  assign clock_off = phase != AWAKE;
  assign freeze = phase == HOLD || phase == ASLEEP || phase == WAKE || phase == CORRECT;
  assign dco_off = phase == ASLEEP;
  assign divider_hold = phase == ASLEEP || phase == WAKE || phase == CORRECT;
  assign acknowledge = phase == ASLEEP;

endmodule
