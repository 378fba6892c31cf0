// Power-up test: every output of the decode must be known once the host's
// trim registers leave reset at zero

`timescale 1ns/1ps

module ctrl_reset;

  logic [4:0]  coarse;
  logic        atb_in_en;
  logic        atb_out_en;
  logic        pd;
  logic [19:1] sw;
  logic        tg_on, tg_on_b, fol_on, fol_on_b, dac_on, dac_on_b;
  logic [24:0] outputs;
  int          unknown = 0;

  wesbiq_ctrl dut (.*);

  initial begin
    // registers still in reset, then cleared
    coarse = 'x;
    atb_in_en = 'x;
    atb_out_en = 'x;
    pd = 'x;
    #10;
    coarse = '0;
    atb_in_en = 1'b0;
    atb_out_en = 1'b0;
    pd = 1'b0;
    #10;

    outputs = {sw, tg_on, tg_on_b, fol_on, fol_on_b, dac_on, dac_on_b};
    for (int k = 0; k < $bits(outputs); k++) begin
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknown++;
        $display("unknown output: bit %0d of {sw, tg_on, tg_on_b, fol_on, fol_on_b, dac_on, dac_on_b} is %b",
                 k, outputs[k]);
      end
    end

    $display("outputs_checked = %0d", $bits(outputs));
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
