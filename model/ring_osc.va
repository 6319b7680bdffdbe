// Behavioural eight-phase ring with band pins, divider and slip outputs
`include "constants.vams"
`include "disciplines.vams"

module ring_osc(vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb, slip,
                b0, b1, b2, b3, n0, n1);
    inout vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb, slip, b0, b1, b2, b3, n0, n1;
    electrical vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb, slip, b0, b1, b2, b3, n0, n1;

    // ln f = sum of c_ik u^i x^k, with u = (vctrl - vcenter) / vspan inside [-1, 1] and
    // x = ln(always_on + band) - xcenter. Outside [-1, 1] in u the polynomial goes on straight.
    parameter integer always_on = 13 from [1:inf);
    parameter real vcenter = 0.35;
    parameter real vspan = 0.15 from (0:inf);
    parameter real xcenter = 3.0;
    parameter real c00 = 22.1;
    parameter real c01 = 0.0;
    parameter real c02 = 0.0;
    parameter real c10 = 0.0;
    parameter real c11 = 0.0;
    parameter real c12 = 0.0;
    parameter real c20 = 0.0;
    parameter real c21 = 0.0;
    parameter real c22 = 0.0;
    parameter real c30 = 0.0;
    parameter real c31 = 0.0;
    parameter real c32 = 0.0;

    // divider and slip state. div678's slip state rises slip_lead ring cycles before fb's rise
    // and falls slip_lag after it, at each ratio (divider bench at tt).
    parameter real fb_delay = 0.0;
    parameter real slip_lead_n12 = 2.99 from (0:6);
    parameter real slip_lag_n12 = 3.02 from (0:6);
    parameter real slip_lead_n14 = 2.99 from (0:7);
    parameter real slip_lag_n14 = 3.02 from (0:7);
    parameter real slip_lead_n16 = 2.98 from (0:8);
    parameter real slip_lag_n16 = 5.02 from (0:8);

    // outputs
    parameter real edge_time = 15e-12 from (0:inf);
    parameter real fb_edge_time = 20e-12 from (0:inf);
    parameter real pin_width = 0.02 from (0:inf);
    parameter real rout = 200.0 from (0:inf);
    parameter real fmin = 1e8 from (0:inf);

    real level, band, code, ratio, x, u, ue, a0, a1, a2, a3, lnf, f;
    real cycles, fb_cycles, soft, fb_soft, slip_soft, slip_edge;
    real upper, lower, slip_lead, slip_lag, slip_centre, slip_half;

    analog begin
        level = V(vdd, vss);

        // band and divider codes, smooth across a pin's edge
        band = 0.5 * (1 + tanh((V(b0, vss) - 0.5 * level) / pin_width))
             + (1 + tanh((V(b1, vss) - 0.5 * level) / pin_width))
             + 2 * (1 + tanh((V(b2, vss) - 0.5 * level) / pin_width))
             + 4 * (1 + tanh((V(b3, vss) - 0.5 * level) / pin_width));
        code = 0.5 * (1 + tanh((V(n0, vss) - 0.5 * level) / pin_width))
             + (1 + tanh((V(n1, vss) - 0.5 * level) / pin_width));
        // ndiv 0, 1, 2 give 12, 14, 16, and 3 runs as 2
        ratio = 12 + 2 * min(code, 2.0);

        // polynomial in u at this band
        x = ln(always_on + band) - xcenter;
        a0 = c00 + x * (c01 + x * c02);
        a1 = c10 + x * (c11 + x * c12);
        a2 = c20 + x * (c21 + x * c22);
        a3 = c30 + x * (c31 + x * c32);
        u = (V(vctrl, vss) - vcenter) / vspan;
        ue = max(-1.0, min(1.0, u));
        lnf = a0 + ue * (a1 + ue * (a2 + ue * a3)) + (u - ue) * (a1 + ue * (2 * a2 + 3 * ue * a3));
        f = max(exp(lnf), fmin);

        // Phase in cycles. OpenVAF has no working events, so the phase is integrated
        // with ddt and scaled by 1e-9 to keep the node current near an ampere.
        I(phase) <+ ddt(1e-9 * V(phase)) - 1e-9 * f;

        // 10-90 % edge time of tanh(sin(2 pi x) / soft) is 2.2 soft / (2 pi f)
        cycles = V(phase);
        soft = `M_TWO_PI * f * edge_time / 2.2;
        I(p0, vss) <+ (V(p0, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 0.0 / 8)) / soft))) / rout;
        I(p1, vss) <+ (V(p1, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 1.0 / 8)) / soft))) / rout;
        I(p2, vss) <+ (V(p2, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 2.0 / 8)) / soft))) / rout;
        I(p3, vss) <+ (V(p3, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 3.0 / 8)) / soft))) / rout;
        I(p4, vss) <+ (V(p4, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 4.0 / 8)) / soft))) / rout;
        I(p5, vss) <+ (V(p5, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 5.0 / 8)) / soft))) / rout;
        I(p6, vss) <+ (V(p6, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 6.0 / 8)) / soft))) / rout;
        I(p7, vss) <+ (V(p7, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * (cycles - 7.0 / 8)) / soft))) / rout;

        // Divider as a function of the same phase. Its rising edge comes when
        // cycles / ratio passes an integer, moved late by fb_delay at the present frequency.
        fb_cycles = (cycles - f * fb_delay) / ratio;
        fb_soft = `M_TWO_PI * (f / ratio) * fb_edge_time / 2.2;
        I(fb, vss) <+ (V(fb, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * fb_cycles) / fb_soft))) / rout;

        // Slip edges straight between the ratios, so they stay continuous in the divider code
        upper = max(0.0, min(1.0, (ratio - 14) / 2));
        lower = max(0.0, min(1.0, (ratio - 12) / 2));
        slip_lead = slip_lead_n12 + lower * (slip_lead_n14 - slip_lead_n12) + upper * (slip_lead_n16 - slip_lead_n14);
        slip_lag = slip_lag_n12 + lower * (slip_lag_n14 - slip_lag_n12) + upper * (slip_lag_n16 - slip_lag_n14);

        // slip is high from slip_lead before each fb rise to slip_lag after it
        slip_centre = 0.5 * (slip_lag - slip_lead) / ratio;
        slip_half = 0.5 * (slip_lag + slip_lead) / ratio;
        slip_edge = cos(`M_TWO_PI * slip_half);
        slip_soft = sin(`M_TWO_PI * slip_half) * fb_soft;
        I(slip, vss) <+ (V(slip, vss) - 0.5 * level * (1 + tanh((cos(`M_TWO_PI * (fb_cycles - slip_centre)) - slip_edge) / slip_soft))) / rout;

        // band and divider pins are inputs
        I(b0, vss) <+ 1e-9 * V(b0, vss);
        I(b1, vss) <+ 1e-9 * V(b1, vss);
        I(b2, vss) <+ 1e-9 * V(b2, vss);
        I(b3, vss) <+ 1e-9 * V(b3, vss);
        I(n0, vss) <+ 1e-9 * V(n0, vss);
        I(n1, vss) <+ 1e-9 * V(n1, vss);
    end
endmodule
