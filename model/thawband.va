// Thawband biquad model

`include "constants.vams"
`include "disciplines.vams"

module thawband(in, vcm, bp, vss);
    inout in, vcm, bp, vss;
    electrical in, vcm, bp, vss;
    electrical lp, plate1, plate2;
    electrical lag_in, lag_q, lag_f, lag_2;

    // pins
    parameter integer range = 0 from [0:1];
    parameter integer trim = 8 from [0:15];

    // unit OTA of each range, at code 8
    parameter real gm_40k = 6.28e-6 from (0:inf);
    parameter real gm_200k = 31.4e-6 from (0:inf);
    parameter real go_40k = 0.0 from [0:inf);
    parameter real go_200k = 0.0 from [0:inf);
    parameter real tau_40k = 0.0 from [0:inf);
    parameter real tau_200k = 0.0 from [0:inf);
    parameter real vlin_40k = 0.2 from (0:inf);
    parameter real vlin_200k = 0.2 from (0:inf);
    parameter real cin_40k = 0.0 from [0:inf);
    parameter real cin_200k = 0.0 from [0:inf);
    parameter real cout_40k = 0.0 from [0:inf);
    parameter real cout_200k = 0.0 from [0:inf);

    // capacitors, zero resistors and input resistor
    parameter real c1 = 50e-12 from (0:inf);
    parameter real c2 = 50e-12 from (0:inf);
    parameter real rz1 = 166.7 from (0:inf);
    parameter real rz2 = 166.7 from (0:inf);
    parameter real rin = 30e3 from (0:inf);

    real scale, gm, go, tau, vlin, cin, cout;

    analog begin
        // select the range and apply the trim law
        // The reference holds gm R with R = R_nom (1.30 - 0.0375 code), so gm follows 1/R.
        // The other unit figures keep the code 8 values that they were measured at.
        scale = (1.30 - 0.0375 * 8) / (1.30 - 0.0375 * trim);
        gm = scale * (range ? gm_200k : gm_40k);
        go = range ? go_200k : go_40k;
        tau = range ? tau_200k : tau_40k;
        vlin = range ? vlin_200k : vlin_40k;
        cin = range ? cin_200k : cin_40k;
        cout = range ? cout_200k : cout_40k;

        // input resistor
        I(in, vcm) <+ V(in, vcm) / rin;

        // C1 on bp and C2 on lp, each behind its zero resistor
        I(bp, plate1) <+ V(bp, plate1) / rz1;
        I(plate1, vss) <+ c1 * ddt(V(plate1, vss));
        I(lp, plate2) <+ V(lp, plate2) / rz2;
        I(plate2, vss) <+ c2 * ddt(V(plate2, vss));

        // excess phase, one pole on each differential input
        // The lag nodes carry volts through a 1 S branch.
        I(lag_in, vss) <+ V(lag_in, vss) - V(in, vcm) + tau * ddt(V(lag_in, vss));
        I(lag_q, vss) <+ V(lag_q, vss) - V(vcm, bp) + tau * ddt(V(lag_q, vss));
        I(lag_f, vss) <+ V(lag_f, vss) - V(vcm, lp) + tau * ddt(V(lag_f, vss));
        I(lag_2, vss) <+ V(lag_2, vss) - V(bp, vcm) + tau * ddt(V(lag_2, vss));

        // Gm_in, one unit, in to bp
        I(vss, bp) <+ gm * vlin * tanh(V(lag_in, vss) / vlin) - go * V(bp, vcm);

        // Gm_Q, one unit, bp back to bp
        I(vss, bp) <+ gm * vlin * tanh(V(lag_q, vss) / vlin) - go * V(bp, vcm);

        // Gm_f, two units, lp to bp
        I(vss, bp) <+ 2 * (gm * vlin * tanh(V(lag_f, vss) / vlin) - go * V(bp, vcm));

        // Gm2, two units, bp to lp
        I(vss, lp) <+ 2 * (gm * vlin * tanh(V(lag_2, vss) / vlin) - go * V(lp, vcm));

        // unit OTA pin capacitance, inputs and outputs of all six units
        I(in, vss) <+ cin * ddt(V(in, vss));
        I(vcm, vss) <+ 6 * cin * ddt(V(vcm, vss));
        I(bp, vss) <+ (3 * cin + 4 * cout) * ddt(V(bp, vss));
        I(lp, vss) <+ (2 * cin + 2 * cout) * ddt(V(lp, vss));
    end
endmodule
