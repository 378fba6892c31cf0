// Behavioural models of what the control decode drives

`timescale 1ns/1ps

// One capacitor array: C0 plus the units of every increment whose switch is on
module array_model (
    input  logic [19:1] sw,
    input  int          units [0:19],
    output int          capacitance
);

  always_comb begin
    capacitance = units[0];
    for (int k = 1; k <= 19; k++) begin
      if (sw[k] === 1'b1)
        capacitance += units[k];
      else if (sw[k] !== 1'b0)
        capacitance = -1;
    end
  end

endmodule

// A test switch with its gate pair: closed, open, or driven against itself
typedef enum logic [1:0] {SWITCH_OPEN, SWITCH_CLOSED, SWITCH_CONFLICT} switch_state_t;

module test_switch_model (
    input  logic          on,
    input  logic          on_b,
    output switch_state_t state
);

  always_comb begin
    if (on === 1'b1 && on_b === 1'b0)
      state = SWITCH_CLOSED;
    else if (on === 1'b0 && on_b === 1'b1)
      state = SWITCH_OPEN;
    else
      state = SWITCH_CONFLICT;
  end

endmodule
