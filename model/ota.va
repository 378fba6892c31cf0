// Wesbiq OTA model: a tanh-limited transconductor with its own excess phase
`include "constants.vams"
`include "disciplines.vams"

module wesbiq_ota(inp, inn, out, vss);
    inout inp, inn, out, vss;
    electrical inp, inn, out, vss;
    electrical lag;

    parameter real gm = 70e-6 from (0:inf);
    parameter real imax = 7e-6 from (0:inf);
    parameter real rout = 3e6 from (0:inf);
    // output level at which rout carries no current
    parameter real vout0 = 0.6;
    // excess phase as a time constant: a pole when positive, a lead when negative
    parameter real tau = 0;
    parameter real cin = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    real vid, drive, tau_pole, tau_lead;

    analog begin
        tau_pole = max(tau, 0);
        tau_lead = max(-tau, 0);

        // large-signal drive, in volts: Imax tanh(Gm vid / Imax) / Gm
        vid = V(inp, vss) - V(inn, vss);
        drive = imax / gm * tanh(gm * vid / imax);

        // The node lag follows the drive through one pole. Its branch is a
        // 1 S conductance and a tau_pole farad capacitance.
        I(lag, vss) <+ V(lag, vss) - drive;
        I(lag, vss) <+ ddt(tau_pole * V(lag, vss));

        // output current, sourced into out, with the lead term
        I(out, vss) <+ -gm * (V(lag, vss) + ddt(tau_lead * V(lag, vss)));
        I(out, vss) <+ (V(out, vss) - vout0) / rout;

        // port capacitances
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(out, vss) <+ ddt(cout * V(out, vss));
    end
endmodule
