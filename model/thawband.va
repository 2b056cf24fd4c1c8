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

    // reference current at each code, as one OTA tail unit carries it
    // The defaults follow the ideal resistor law, R_nom (1.30 - 0.0375 code).
    parameter real iref_0 = 0.74e-6 / (1.30 - 0.0375 * 0) from (0:inf);
    parameter real iref_1 = 0.74e-6 / (1.30 - 0.0375 * 1) from (0:inf);
    parameter real iref_2 = 0.74e-6 / (1.30 - 0.0375 * 2) from (0:inf);
    parameter real iref_3 = 0.74e-6 / (1.30 - 0.0375 * 3) from (0:inf);
    parameter real iref_4 = 0.74e-6 / (1.30 - 0.0375 * 4) from (0:inf);
    parameter real iref_5 = 0.74e-6 / (1.30 - 0.0375 * 5) from (0:inf);
    parameter real iref_6 = 0.74e-6 / (1.30 - 0.0375 * 6) from (0:inf);
    parameter real iref_7 = 0.74e-6 / (1.30 - 0.0375 * 7) from (0:inf);
    parameter real iref_8 = 0.74e-6 / (1.30 - 0.0375 * 8) from (0:inf);
    parameter real iref_9 = 0.74e-6 / (1.30 - 0.0375 * 9) from (0:inf);
    parameter real iref_10 = 0.74e-6 / (1.30 - 0.0375 * 10) from (0:inf);
    parameter real iref_11 = 0.74e-6 / (1.30 - 0.0375 * 11) from (0:inf);
    parameter real iref_12 = 0.74e-6 / (1.30 - 0.0375 * 12) from (0:inf);
    parameter real iref_13 = 0.74e-6 / (1.30 - 0.0375 * 13) from (0:inf);
    parameter real iref_14 = 0.74e-6 / (1.30 - 0.0375 * 14) from (0:inf);
    parameter real iref_15 = 0.74e-6 / (1.30 - 0.0375 * 15) from (0:inf);

    // specific current of the input pairs
    // The large default keeps the pairs in weak inversion, where gm follows the current.
    parameter real ispec_40k = 1.0 from (0:inf);
    parameter real ispec_200k = 1.0 from (0:inf);

    // capacitors, zero resistors and input resistor
    parameter real c1 = 50e-12 from (0:inf);
    parameter real c2 = 50e-12 from (0:inf);
    parameter real rz1 = 166.7 from (0:inf);
    parameter real rz2 = 166.7 from (0:inf);
    // range segments, in series with rz1 and rz2 in the 40 kHz range only
    parameter real rzs1 = 0 from [0:inf);
    parameter real rzs2 = 0 from [0:inf);
    parameter real rin = 30e3 from (0:inf);

    // the notch summer, off, as capacitance on amp (in, with the gain stage bypassed) and on bp
    parameter real cnotch_in = 0.0 from [0:inf);
    parameter real cnotch_bp = 0.0 from [0:inf);

    real iref, ispec, scale, gm, go, tau, vlin, cin, cout;

    analog begin
        // look up the reference current of the code
        case (trim)
            0: iref = iref_0;
            1: iref = iref_1;
            2: iref = iref_2;
            3: iref = iref_3;
            4: iref = iref_4;
            5: iref = iref_5;
            6: iref = iref_6;
            7: iref = iref_7;
            8: iref = iref_8;
            9: iref = iref_9;
            10: iref = iref_10;
            11: iref = iref_11;
            12: iref = iref_12;
            13: iref = iref_13;
            14: iref = iref_14;
            15: iref = iref_15;
        endcase

        // scale gm from code 8 by the pairs' inversion level
        // A pair's gm is proportional to I / (1 + sqrt(1 + 4 I / ispec)), so it grows more
        // slowly than the reference current. The other unit figures keep their code 8 values.
        ispec = range ? ispec_200k : ispec_40k;
        scale = iref / (1 + sqrt(1 + 4 * iref / ispec)) * (1 + sqrt(1 + 4 * iref_8 / ispec)) / iref_8;
        gm = scale * (range ? gm_200k : gm_40k);
        go = range ? go_200k : go_40k;
        tau = range ? tau_200k : tau_40k;
        vlin = range ? vlin_200k : vlin_40k;
        cin = range ? cin_200k : cin_40k;
        cout = range ? cout_200k : cout_40k;

        // input resistor
        I(in, vcm) <+ V(in, vcm) / rin;

        // C1 on bp and C2 on lp, each behind its zero resistor
        I(bp, plate1) <+ V(bp, plate1) / (rz1 + (range ? 0 : rzs1));
        I(plate1, vss) <+ c1 * ddt(V(plate1, vss));
        I(lp, plate2) <+ V(lp, plate2) / (rz2 + (range ? 0 : rzs2));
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

        // the notch summer's inputs, off, on in and bp
        I(in, vss) <+ cnotch_in * ddt(V(in, vss));
        I(bp, vss) <+ cnotch_bp * ddt(V(bp, vss));
    end
endmodule
