// Decode that takes the pd pin but never acts on it
module wesbiq_ctrl (
    input  logic [4:0]  coarse,
    input  logic        atb_in_en,
    input  logic        atb_out_en,
    input  logic        pd,
    output logic [19:1] sw,
    output logic        tg_on,
    output logic        tg_on_b,
    output logic        fol_on,
    output logic        fol_on_b,
    output logic        dac_on,
    output logic        dac_on_b
);

  always_comb begin
    for (int k = 1; k <= 19; k++) sw[k] = (coarse >= 5'(k));
  end

  assign tg_on    = atb_in_en;
  assign tg_on_b  = ~atb_in_en;
  assign fol_on   = atb_out_en;
  assign fol_on_b = ~atb_out_en;
  assign dac_on   = 1'b1;
  assign dac_on_b = 1'b0;

endmodule
