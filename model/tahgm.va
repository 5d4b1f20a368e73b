// tahgm: behavioural model of the constant-gm bias generator
`include "constants.vams"
`include "disciplines.vams"

module tahgm(vdd, vss, pd, iout1, iout2, iout3, iout4, ready);
    inout vdd, vss, pd, iout1, iout2, iout3, iout4, ready;
    electrical vdd, vss, pd, iout1, iout2, iout3, iout4, ready;
    electrical c, r;    // lagged core state (0 off .. 1 running) and ready's lag of it
    electrical n;       // the gate line's noise current (1 V = 1 A), common to the four outputs

    // the reference leg's current at the corner where it was fitted
    parameter real i0 = 10e-6 from (0:inf);
    parameter real vdd0 = 1.8;
    parameter real t0 = 27;                    // degC
    parameter real av = 0;                     // 1/V, at vdd0
    parameter real at = 2.3e-3;                // 1/K, at t0
    // each output's unit ratio to the reference, its conductance about vo0
    parameter real r1 = 1, r2 = 1, r3 = 1, r4 = 1;
    parameter real g1 = 0, g2 = 0, g3 = 0, g4 = 0;
    parameter real vo0 = 1.0;
    parameter real vk = 0.1;                   // cascode knee: 99.98 % of the current at 0.45 V
    // output current noise, white (A^2/Hz) and flicker (A^2): the gate line
    // is common to the outputs, so is their noise
    parameter real sw = 0 from [0:inf);
    parameter real kf = 0 from [0:inf);
    // supply current running (outputs excluded) and in power-down
    parameter real iq = 46e-6 from [0:inf);
    parameter real ipd = 0 from [0:inf);
    // supply below which the core has no headroom, and the gates' width
    parameter real vmin = 1.45;
    parameter real vs = 0.01 from (0:inf);
    parameter real tau = 0.3e-6 from (0:inf);  // outputs settling after start-up
    parameter real taur = 0.55e-6 from (0:inf); // ready's lag of the core current
    parameter real rout = 1e3 from (0:inf);    // ready's output resistance

    real tk, tk0, vd, en, icore, ic1, ic2, ic3, ic4;

    analog begin
        tk = $temperature;
        tk0 = t0 + `P_CELSIUS0;
        vd = V(vdd, vss);
        // on while pd is below half the supply and the supply has headroom
        en = 0.25 * (1 + tanh((0.5 * vd - V(pd, vss)) / vs)) * (1 + tanh((vd - vmin) / vs));

        // constant-gm current: 1/(mu*R^2); mobility's power law in absolute
        // temperature gives the exponent at*tk0 (at: the coefficient at t0)
        icore = i0 * (1 + av * (vd - vdd0)) * pow(tk / tk0, at * tk0);

        // first-order lags: tau*dc/dt = en - c, taur*dr/dt = c - r
        I(c) <+ V(c) - en;
        I(c) <+ ddt(tau * V(c));
        I(r) <+ V(r) - V(c);
        I(r) <+ ddt(taur * V(r));
        I(n) <+ V(n) + white_noise(sw, "white") + flicker_noise(kf, 1, "flicker");

        ic1 = V(c) * (icore * r1 + g1 * (V(iout1, vss) - vo0)) * tanh(V(iout1, vss) / vk);
        ic2 = V(c) * (icore * r2 + g2 * (V(iout2, vss) - vo0)) * tanh(V(iout2, vss) / vk);
        ic3 = V(c) * (icore * r3 + g3 * (V(iout3, vss) - vo0)) * tanh(V(iout3, vss) / vk);
        ic4 = V(c) * (icore * r4 + g4 * (V(iout4, vss) - vo0)) * tanh(V(iout4, vss) / vk);
        I(iout1, vss) <+ ic1 + V(c) * V(n);
        I(iout2, vss) <+ ic2 + V(c) * V(n);
        I(iout3, vss) <+ ic3 + V(c) * V(n);
        I(iout4, vss) <+ ic4 + V(c) * V(n);

        // the supply current scales with the core's
        I(vdd, vss) <+ ipd + (iq - ipd) * V(c) * icore / i0;

        // ready: high once the lagged core current is within 0.5 % of its run
        I(ready, vss) <+ (V(ready, vss) - 0.5 * vd * (1 + tanh((V(r) - 0.995) / 1e-3))) / rout;
    end
endmodule
