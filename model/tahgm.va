// tahgm: behavioural model of the constant-gm bias generator
`include "constants.vams"
`include "disciplines.vams"

module tahgm(vdd, vss, pd, iout1, iout2, iout3, iout4, ready,
             c1_0, c1_1, c1_2, c2_0, c2_1, c2_2, c3_0, c3_1, c3_2, c4_0, c4_1, c4_2);
    inout vdd, vss, pd, iout1, iout2, iout3, iout4, ready;
    inout c1_0, c1_1, c1_2, c2_0, c2_1, c2_2, c3_0, c3_1, c3_2, c4_0, c4_1, c4_2;
    electrical vdd, vss, pd, iout1, iout2, iout3, iout4, ready;
    electrical c1_0, c1_1, c1_2, c2_0, c2_1, c2_2, c3_0, c3_1, c3_2, c4_0, c4_1, c4_2;
    electrical c, r;    // lagged core state (0 off .. 1 running) and ready's lag of it
    electrical n;       // the gate line's noise current (1 V = 1 A), common to the four outputs

    // the reference leg's current at the corner where it was fitted
    parameter real i0 = 10e-6 from (0:inf);
    parameter real vdd0 = 1.8;
    parameter real t0 = 27;                    // degC
    parameter real av = 0;                     // 1/V, at vdd0
    parameter real at = 2.3e-3;                // 1/K, at t0
    // each output's conductance about vo0 at code 4; at code c it is g_k*c/4,
    // since every group of units has its own cascode at the group's density
    parameter real g1 = 0, g2 = 0, g3 = 0, g4 = 0;
    parameter real vo0 = 1.0;
    parameter real vk = 0.1;                   // cascode knee: 99.98 % of the current at 0.45 V
    // output current noise, white (A^2/Hz) and flicker (A^2): the gate line
    // is common to the outputs, so is their noise
    parameter real sw = 0 from [0:inf);
    parameter real kf = 0 from [0:inf);
    // supply current running (outputs excluded) and in power-down
    parameter real iq = 46e-6 from (0:inf);
    parameter real ipd = 0 from [0:inf);
    // a code pin's weak pull-down: the current a high pin draws running (a floating
    // pin reads 0); biased from the core, it scales as the supply current does
    parameter real ipin = 0.5e-6 from [0:inf);
    // supply below which the core has no headroom, and the gates' width
    parameter real vmin = 1.45;
    parameter real vs = 0.01 from (0:inf);
    parameter real tau = 0.3e-6 from (0:inf);  // outputs settling after start-up
    parameter real taur = 0.55e-6 from (0:inf); // ready's lag of the core current
    parameter real rout = 1e3 from (0:inf);    // ready's output resistance

    real tk, tk0, vd, en, icore, bias, r1, r2, r3, r4, ic1, ic2, ic3, ic4;

    // a code pin's bit: 1 above half the supply, 0 below
    analog function real bit;
        input v, vd, vs;
        real v, vd, vs;
        bit = 0.5 * (1 + tanh((v - 0.5 * vd) / vs));
    endfunction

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

        // each output's ratio to the reference leg: its code ck = 4*ck_2 + 2*ck_1 + ck_0
        // over the reference's 4 units (code 4, the specification's current: r = 1)
        r1 = (4 * bit(V(c1_2, vss), vd, vs) + 2 * bit(V(c1_1, vss), vd, vs) + bit(V(c1_0, vss), vd, vs)) / 4;
        r2 = (4 * bit(V(c2_2, vss), vd, vs) + 2 * bit(V(c2_1, vss), vd, vs) + bit(V(c2_0, vss), vd, vs)) / 4;
        r3 = (4 * bit(V(c3_2, vss), vd, vs) + 2 * bit(V(c3_1, vss), vd, vs) + bit(V(c3_0, vss), vd, vs)) / 4;
        r4 = (4 * bit(V(c4_2, vss), vd, vs) + 2 * bit(V(c4_1, vss), vd, vs) + bit(V(c4_0, vss), vd, vs)) / 4;

        // current, conductance and the gate line's noise all go with the units that are on
        ic1 = V(c) * r1 * (icore + g1 * (V(iout1, vss) - vo0)) * tanh(V(iout1, vss) / vk);
        ic2 = V(c) * r2 * (icore + g2 * (V(iout2, vss) - vo0)) * tanh(V(iout2, vss) / vk);
        ic3 = V(c) * r3 * (icore + g3 * (V(iout3, vss) - vo0)) * tanh(V(iout3, vss) / vk);
        ic4 = V(c) * r4 * (icore + g4 * (V(iout4, vss) - vo0)) * tanh(V(iout4, vss) / vk);
        I(iout1, vss) <+ ic1 + V(c) * r1 * V(n);
        I(iout2, vss) <+ ic2 + V(c) * r2 * V(n);
        I(iout3, vss) <+ ic3 + V(c) * r3 * V(n);
        I(iout4, vss) <+ ic4 + V(c) * r4 * V(n);

        // the core's bias against its fitted run: icore/i0 running, ipd/iq in
        // power-down; the supply current and the code pins' pull-downs follow it
        bias = (ipd + (iq - ipd) * V(c) * icore / i0) / iq;

        // each code pin's pull-down, ipin*bias once the pin is a knee above vss
        I(c1_0, vss) <+ ipin * bias * tanh(V(c1_0, vss) / vk);
        I(c1_1, vss) <+ ipin * bias * tanh(V(c1_1, vss) / vk);
        I(c1_2, vss) <+ ipin * bias * tanh(V(c1_2, vss) / vk);
        I(c2_0, vss) <+ ipin * bias * tanh(V(c2_0, vss) / vk);
        I(c2_1, vss) <+ ipin * bias * tanh(V(c2_1, vss) / vk);
        I(c2_2, vss) <+ ipin * bias * tanh(V(c2_2, vss) / vk);
        I(c3_0, vss) <+ ipin * bias * tanh(V(c3_0, vss) / vk);
        I(c3_1, vss) <+ ipin * bias * tanh(V(c3_1, vss) / vk);
        I(c3_2, vss) <+ ipin * bias * tanh(V(c3_2, vss) / vk);
        I(c4_0, vss) <+ ipin * bias * tanh(V(c4_0, vss) / vk);
        I(c4_1, vss) <+ ipin * bias * tanh(V(c4_1, vss) / vk);
        I(c4_2, vss) <+ ipin * bias * tanh(V(c4_2, vss) / vk);

        // the supply current scales with the core's
        I(vdd, vss) <+ iq * bias;

        // ready: high once the lagged core current is within 0.5 % of its run
        I(ready, vss) <+ (V(ready, vss) - 0.5 * vd * (1 + tanh((V(r) - 0.995) / 1e-3))) / rout;
    end
endmodule
