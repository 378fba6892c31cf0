// Wesbiq control decode. The coarse state becomes a thermometer code on the
// capacitor switches, so state M turns on increments 1 to M of both arrays;
// states 20 to 31 act as 19. The test-mode bits become the switch enables of
// the input transmission gate and the output follower, each with its
// complement. In power-down every increment is on, the test path is off and
// the bias DAC is off. There is no state and no clock.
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

  // every increment on in power-down, so no lift PMOS holds a midpoint at vdd
  always_comb begin
    for (int k = 1; k <= 19; k++) sw[k] = pd | (coarse >= 5'(k));
  end

  assign tg_on    = atb_in_en & ~pd;
  assign tg_on_b  = ~tg_on;
  assign fol_on   = atb_out_en & ~pd;
  assign fol_on_b = ~fol_on;
  assign dac_on   = ~pd;
  assign dac_on_b = pd;

endmodule
