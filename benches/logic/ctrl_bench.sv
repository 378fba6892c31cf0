// Self-checking testbench of the control decode against the array and switch models

`timescale 1ns/1ps

module ctrl_bench;

  logic [4:0]    coarse;
  logic          atb_in_en;
  logic          atb_out_en;
  logic          pd;
  logic [19:1]   sw;
  logic          tg_on, tg_on_b, fol_on, fol_on_b, dac_on, dac_on_b;
  int            units [0:19];
  int            c1, c2;
  int            all_units;
  switch_state_t input_switch, output_switch, dac_switch;

  string         units_file;
  int            previous [1:2];
  int            step;
  int            checks = 0;
  int            errors = 0;

  wesbiq_ctrl dut (.*);

  array_model array1 (.sw, .units, .capacitance(c1));
  array_model array2 (.sw, .units, .capacitance(c2));
  test_switch_model input_gate (.on(tg_on), .on_b(tg_on_b), .state(input_switch));
  test_switch_model output_gate (.on(fol_on), .on_b(fol_on_b), .state(output_switch));
  test_switch_model dac_enable (.on(dac_on), .on_b(dac_on_b), .state(dac_switch));

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20)
        $display("error: %s (coarse %0d, atb_in_en %b, atb_out_en %b, pd %b, sw %b)",
                 what, coarse, atb_in_en, atb_out_en, pd, sw);
    end
  endtask

  function automatic switch_state_t expected_switch(input logic enable);
    if (enable === 1'b1)
      return SWITCH_CLOSED;
    return SWITCH_OPEN;
  endfunction

  function automatic string state_name(input switch_state_t state);
    case (state)
      SWITCH_OPEN:   return "open";
      SWITCH_CLOSED: return "closed";
      default:       return "driven against itself";
    endcase
  endfunction

  initial begin
    // unit counts of C0 and each increment, counted from the drawn array
    for (int k = 0; k <= 19; k++) units[k] = -1;
    if (!$value$plusargs("units=%s", units_file))
      units_file = "units.hex";
    $readmemh(units_file, units);
    all_units = 0;
    for (int k = 0; k <= 19; k++) begin
      check(units[k] > 0, $sformatf("no unit count for increment %0d in %s", k, units_file));
      all_units += units[k];
    end

    // every coarse code under every test mode, entering and leaving
    // power-down at each code
    for (int mode = 0; mode < 4; mode++) begin
      {atb_out_en, atb_in_en} = 2'(mode);
      for (int code = 0; code < 32; code++) begin
        coarse = 5'(code);

        // normal operation: C0 at state 0, then increment M at state M
        pd = 1'b0;
        #10;
        step = (code == 0 || code > 19) ? 0 : units[code];
        if (code == 0) begin
          check(c1 == units[0], $sformatf("array 1 holds %0d units at state 0, not C0 (%0d)", c1, units[0]));
          check(c2 == units[0], $sformatf("array 2 holds %0d units at state 0, not C0 (%0d)", c2, units[0]));
        end else begin
          check(c1 >= 0 && c1 - previous[1] == step,
                $sformatf("array 1 moved by %0d units from code %0d, expected %0d", c1 - previous[1], code - 1, step));
          check(c2 >= 0 && c2 - previous[2] == step,
                $sformatf("array 2 moved by %0d units from code %0d, expected %0d", c2 - previous[2], code - 1, step));
        end
        previous[1] = c1;
        previous[2] = c2;

        check(input_switch == expected_switch(atb_in_en),
              $sformatf("input switch is %s", state_name(input_switch)));
        check(output_switch == expected_switch(atb_out_en),
              $sformatf("output switch is %s", state_name(output_switch)));
        check(dac_switch == SWITCH_CLOSED,
              $sformatf("bias DAC enable is %s out of power-down", state_name(dac_switch)));

        // power-down: every increment on, test path and DAC off
        pd = 1'b1;
        #10;
        check(c1 == all_units, $sformatf("array 1 holds %0d units in power-down, not all %0d", c1, all_units));
        check(c2 == all_units, $sformatf("array 2 holds %0d units in power-down, not all %0d", c2, all_units));
        check(input_switch == SWITCH_OPEN,
              $sformatf("input switch is %s in power-down", state_name(input_switch)));
        check(output_switch == SWITCH_OPEN,
              $sformatf("output switch is %s in power-down", state_name(output_switch)));
        check(dac_switch == SWITCH_OPEN,
              $sformatf("bias DAC enable is %s in power-down", state_name(dac_switch)));
      end
    end

    $display("checks = %0d", checks);
    $display("bench_errors = %0d", errors);
    $finish;
  end

endmodule
