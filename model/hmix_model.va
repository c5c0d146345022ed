// Harmonic mixer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module hmix_model(VCC, VDDL, GND, IREF, LOP, LON, RFP, RFN, BBIP, BBIN, BBQP, BBQN,
                  CI2, CI1, CI0, CQ2, CQ1, CQ0);
    inout VCC, VDDL, GND, IREF, LOP, LON, RFP, RFN, BBIP, BBIN, BBQP, BBQN;
    inout CI2, CI1, CI0, CQ2, CQ1, CQ0;
    electrical VCC, VDDL, GND, IREF, LOP, LON, RFP, RFN, BBIP, BBIN, BBQP, BBQN;
    electrical CI2, CI1, CI0, CQ2, CQ1, CQ0;
    electrical quad;

    // LO input and the frequency at which the phases were fitted
    parameter real rlo = 100;
    parameter real flo = 1.22e9 from (0:inf);

    // Quartet base waveforms of the four limiters: fundamental and third harmonic per side (V),
    // phase against the LO pins (deg), common mode (V)
    parameter real a1_1 = 0.21, a3_1 = 0.0, ph_1 = -22.5, cm_1 = 1.70;
    parameter real a1_2 = 0.21, a3_2 = 0.0, ph_2 = -67.5, cm_2 = 1.66;
    parameter real a1_3 = 0.21, a3_3 = 0.0, ph_3 = -112.5, cm_3 = 1.66;
    parameter real a1_4 = 0.21, a3_4 = 0.0, ph_4 = -157.5, cm_4 = 1.70;

    // Quartet steering voltage, thermal voltage and emitter resistance together, and the switching gain
    // that a slice converting with these waveforms shows against the steering equation
    parameter real vq = 0.03 from (0:inf);
    parameter real ksw_i = 1, ksw_q = 1;

    // RF input, and transconductance against the pin voltage with its cubic term, which a tanh carries so that
    // the current saturates instead of folding back at large tones
    parameter real rin = 200 from (0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real gm = 0.01 from (0:inf);
    parameter real g3 = 0.1 from (0:inf);

    // Second-order Gm current and DC collector imbalance at mid code (3.5) and per code step
    parameter real g2_i = 0.0, g2_q = 0.0, g2_step = 0.0;
    parameter real idc_i = 0.0, idc_q = 0.0, idc_step = 0.0;

    // Quartets' own second-order current, which no code reaches
    parameter real q2_i = 0.0, q2_q = 0.0;

    // Outputs: load per side to VCC, capacitance per side, mean quartet current per side
    parameter real rl = 330 from (0:inf);
    parameter real co = 0 from [0:inf);
    parameter real iside = 1.5e-3;

    // Supply current outside the cores, and the IREF input
    parameter real irest = 7e-3;
    parameter real riref = 35e3 from (0:inf);

    real x, y, norm, v;
    real c1, c2, c3, c4, u1, u2, u3, u4;
    real bit, code_i, code_q, vth;
    real s_i, s_q, gm_i, gm_q, out_i, out_q, imax, linear;

    analog function real lncosh;
        input z;
        real z;
        begin
            lncosh = abs(z) + ln(1 + exp(-2 * abs(z))) - ln(2);
        end
    endfunction

    analog function real rotate;
        input x, y, norm, deg;
        real x, y, norm, deg;
        begin
            rotate = (x * cos(deg * `M_PI / 180) - y * sin(deg * `M_PI / 180)) / norm;
        end
    endfunction

    analog function real level;
        input v, vth;
        real v, vth;
        begin
            level = 0.5 * (1 + tanh((v - vth) / 0.02));
        end
    endfunction

    analog begin
        // LO termination, and its quadrature from the derivative at flo
        I(LOP, LON) <+ V(LOP, LON) / rlo;
        I(quad, GND) <+ V(quad, GND);
        I(quad, GND) <+ ddt(V(LOP, LON)) / (2 * `M_PI * flo);
        x = V(LOP, LON);
        y = V(quad, GND);
        norm = sqrt(x * x + y * y + 1e-12);

        // Limiter outputs at the quartet bases
        c1 = rotate(x, y, norm, ph_1);
        c2 = rotate(x, y, norm, ph_2);
        c3 = rotate(x, y, norm, ph_3);
        c4 = rotate(x, y, norm, ph_4);
        u1 = a1_1 * c1 + a3_1 * (4 * c1 * c1 * c1 - 3 * c1);
        u2 = a1_2 * c2 + a3_2 * (4 * c2 * c2 * c2 - 3 * c2);
        u3 = a1_3 * c3 + a3_3 * (4 * c3 * c3 * c3 - 3 * c3);
        u4 = a1_4 * c4 + a3_4 * (4 * c4 * c4 * c4 - 3 * c4);

        // 2LO switching of each quartet pair: I takes limiters 1 and 3, Q takes 4 and 2 on its L0/L180 and L90/L270 lines
        s_i = tanh((cm_1 - cm_3) / (2 * vq) + 0.5 * (lncosh(u1 / vq) - lncosh(u3 / vq)));
        s_q = tanh((cm_4 - cm_2) / (2 * vq) + 0.5 * (lncosh(u4 / vq) - lncosh(u2 / vq)));

        // Trim codes from the pins
        vth = V(VDDL, GND) / 2;
        code_i = 4 * level(V(CI2, GND), vth) + 2 * level(V(CI1, GND), vth) + level(V(CI0, GND), vth);
        code_q = 4 * level(V(CQ2, GND), vth) + 2 * level(V(CQ1, GND), vth) + level(V(CQ0, GND), vth);

        // RF input and the Gm collector difference of each core
        v = V(RFP, RFN);
        I(RFP, RFN) <+ v / rin + ddt(cin * v);
        imax = sqrt(gm * gm * gm / (3 * g3));
        linear = imax * tanh(gm * v / imax);
        gm_i = linear + (g2_i + g2_step * (code_i - 3.5)) * v * v + idc_i + idc_step * (code_i - 3.5);
        gm_q = linear + (g2_q + g2_step * (code_q - 3.5)) * v * v + idc_q + idc_step * (code_q - 3.5);

        // Switched differential current, plus the quartets' own second-order term
        out_i = ksw_i * s_i * gm_i + q2_i * v * v;
        out_q = ksw_q * s_q * gm_q + q2_q * v * v;

        // Loads and quartet collectors
        I(VCC, BBIP) <+ V(VCC, BBIP) / rl;
        I(VCC, BBIN) <+ V(VCC, BBIN) / rl;
        I(VCC, BBQP) <+ V(VCC, BBQP) / rl;
        I(VCC, BBQN) <+ V(VCC, BBQN) / rl;
        I(BBIP, GND) <+ iside + out_i / 2 + ddt(co * V(BBIP, GND));
        I(BBIN, GND) <+ iside - out_i / 2 + ddt(co * V(BBIN, GND));
        I(BBQP, GND) <+ iside + out_q / 2 + ddt(co * V(BBQP, GND));
        I(BBQN, GND) <+ iside - out_q / 2 + ddt(co * V(BBQN, GND));

        // Bias and the rest of the supply
        I(IREF, GND) <+ V(IREF, GND) / riref;
        I(VCC, GND) <+ irest;
    end
endmodule
