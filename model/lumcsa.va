// lumcsa behavioural model

`include "constants.vams"
`include "disciplines.vams"

module lumcsa(in, out, vfb, vpre, ibias, trim0, trim1, vdd, vss);
    inout in, out, vfb, vpre, ibias, trim0, trim1, vdd, vss;
    electrical in, out, vfb, vpre, ibias, trim0, trim1, vdd, vss;
    electrical series_noise, collected, x, pz, s1, s1_ota, s2, s2_ota, follower, follower_rate;

    // input and preamp
    parameter real vsg = 0.85 from (0:inf);             // V_in = VDD - vsg
    parameter real rin = 1.0k from (0:inf);             // virtual ground at IN, resistive part
    parameter real lin = 10u from [0:inf);              // and its inductive part
    parameter real cf = 4.2p from (0:inf);              // charge gain at X is 1/cf
    parameter real tau1 = 5.0u from (0:inf);            // decay of X, R1 C1
    parameter real kmos = 0.0;                          // M1 and M2 conductance change per volt at X

    // pole-zero network and shaper1
    parameter real tauz = 5.0u from (0:inf);            // zero of C2 with M2
    parameter real taud = 80n from (0:inf);             // differentiator, C2 (Rd || M2)
    parameter real g1 = 3.9 from (0:inf);
    parameter real tau_s1 = 70n from (0:inf);
    parameter real tau_o1 = 10n from (0:inf);           // OTA1 closed loop

    // shaper2 and its trim
    parameter real g2 = 2.2 from (0:inf);               // at code 0
    parameter real step1 = -0.10;                       // relative gain step at code 1
    parameter real step2 = 0.10;
    parameter real step3 = 0.20;
    parameter real tau_s2 = 80n from (0:inf);
    parameter real tau_o2 = 5n from (0:inf);            // OTA2 closed loop

    // buffer and output
    parameter real gbuf = 1.0 from (0:inf);
    parameter real tau_buf = 15n from (0:inf);          // closed loop, second order
    parameter real q_buf = 0.5 from (0:inf);
    parameter real rout = 600 from (0:inf);             // source resistance at OUT
    parameter real vbase = 0.0;                         // baseline, OUT - VPRE
    parameter real a2 = 0.0;                            // relative back-end gain change per volt at OUT

    // supply and pins
    parameter real idd = 520u from [0:inf);
    parameter real ripre = 2.2M from (0:inf);           // VPRE input resistance
    parameter real vibias = 0.6 from (0:inf);           // IBIAS pin level
    parameter real ribias = 5k from (0:inf);

    // noise, sized from .noise of the transistors
    parameter real en = 2n from [0:inf);                // series white, V/sqrt(Hz)
    parameter real kf = 0.0 from [0:inf);               // series 1/f, V^2 at 1 Hz
    parameter real in_white = 0.0 from [0:inf);         // parallel white, A/sqrt(Hz)
    parameter real en2 = 0.0 from [0:inf);              // back end at the shaper2 input, V/sqrt(Hz)
    parameter real kf2 = 0.0 from [0:inf);              // back end 1/f, V^2 at 1 Hz

    real supply, vin0, iin, discharge, code1, code2, code3, gain2, excursion;

    analog begin
        supply = V(vdd, vss);
        vin0 = supply - vsg;

        // series noise of the input device, as a voltage across a unit conductance
        I(series_noise, vss) <+ V(series_noise, vss);
        I(series_noise, vss) <+ white_noise(en * en, "series");
        I(series_noise, vss) <+ flicker_noise(kf, 1.0, "series_flicker");

        // virtual ground at IN: rin with lin in series; collected holds rin times the current
        I(collected, vss) <+ V(in, vss) - vin0 - V(series_noise, vss) - V(collected, vss)
                             - (lin / rin) * ddt(V(collected, vss));
        iin = V(collected, vss) / rin;
        I(in, vss) <+ iin;
        I(in, vss) <+ white_noise(in_white * in_white, "parallel");

        // preamp: X integrates the charge on cf and decays through M1, whose conductance grows as X falls
        discharge = V(x, vss) * (1.0 - kmos * V(x, vss));
        I(x, vss) <+ cf * ddt(V(x, vss)) + discharge * cf / tau1 + iin;

        // pole-zero network: M2 follows M1's law, so the zero tracks tau1 at large signals too
        I(pz, vss) <+ taud * ddt(V(pz, vss)) + V(pz, vss) - (taud / tauz) * (discharge + tauz * ddt(V(x, vss)));

        // shaper1, inverting
        I(s1, vss) <+ tau_s1 * ddt(V(s1, vss)) + V(s1, vss) + g1 * V(pz, vss);
        I(s1_ota, vss) <+ tau_o1 * ddt(V(s1_ota, vss)) + V(s1_ota, vss) - V(s1, vss);

        // trim code from the static pins
        code1 = 0.5 * (1.0 + tanh((V(trim0, vss) - 0.5 * supply) / 0.05));
        code2 = 0.5 * (1.0 + tanh((V(trim1, vss) - 0.5 * supply) / 0.05));
        code3 = code1 * code2;
        gain2 = g2 * (1.0 + step1 * (code1 - code3) + step2 * (code2 - code3) + step3 * code3);

        // shaper2, inverting, with the back-end noise at its input
        I(s2, vss) <+ tau_s2 * ddt(V(s2, vss)) + V(s2, vss) + gain2 * V(s1_ota, vss);
        I(s2, vss) <+ white_noise(en2 * en2 * gain2 * gain2, "back_end");
        I(s2, vss) <+ flicker_noise(kf2 * gain2 * gain2, 1.0, "back_end_flicker");
        I(s2_ota, vss) <+ tau_o2 * ddt(V(s2_ota, vss)) + V(s2_ota, vss) - V(s2, vss);

        // buffer, second order: follower_rate holds tau_buf times the slope
        I(follower_rate, vss) <+ V(follower_rate, vss) - tau_buf * ddt(V(follower, vss));
        I(follower, vss) <+ tau_buf * ddt(V(follower_rate, vss)) + V(follower_rate, vss) / q_buf
                            + V(follower, vss) - gbuf * V(s2_ota, vss);

        // output on the VPRE baseline through rout
        excursion = V(follower, vss) * (1.0 + a2 * V(follower, vss));
        I(out, vss) <+ (V(out, vss) - V(vpre, vss) - vbase - excursion) / rout;

        // pins and supply
        I(vpre, vss) <+ V(vpre, vss) / ripre;
        I(ibias, vss) <+ (V(ibias, vss) - vibias) / ribias;
        I(vfb, vss) <+ 0.0;
        I(trim0, vss) <+ 0.0;
        I(trim1, vss) <+ 0.0;
        I(vdd, vss) <+ idd;
    end
endmodule
