// Behavioural eight-phase ring with a divided feedback output
`include "constants.vams"
`include "disciplines.vams"

module ring_osc(vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb);
    inout vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb;
    electrical vdd, vss, vctrl, phase, p0, p1, p2, p3, p4, p5, p6, p7, fb;

    // f(vctrl) table, npoints used, vctrl ascending
    parameter integer npoints = 2 from [2:8];
    parameter real v0 = 0.20;
    parameter real v1 = 0.50;
    parameter real v2 = 0.0;
    parameter real v3 = 0.0;
    parameter real v4 = 0.0;
    parameter real v5 = 0.0;
    parameter real v6 = 0.0;
    parameter real v7 = 0.0;
    parameter real f0 = 3.5e9;
    parameter real f1 = 4.5e9;
    parameter real f2 = 0.0;
    parameter real f3 = 0.0;
    parameter real f4 = 0.0;
    parameter real f5 = 0.0;
    parameter real f6 = 0.0;
    parameter real f7 = 0.0;

    // divider
    parameter integer ndiv = 16 from [1:inf);
    parameter real fb_delay = 0.0;

    // outputs
    parameter real edge_time = 15e-12 from (0:inf);
    parameter real fb_edge_time = 20e-12 from (0:inf);
    parameter real rout = 200.0 from (0:inf);
    parameter real fmin = 1e8 from (0:inf);

    real vin, f, level, cycles, fb_cycles, soft, fb_soft;
    real vk[0:7];
    real fk[0:7];
    integer k, seg;

    analog begin
        vk[0] = v0; vk[1] = v1; vk[2] = v2; vk[3] = v3;
        vk[4] = v4; vk[5] = v5; vk[6] = v6; vk[7] = v7;
        fk[0] = f0; fk[1] = f1; fk[2] = f2; fk[3] = f3;
        fk[4] = f4; fk[5] = f5; fk[6] = f6; fk[7] = f7;

        // segment of the table, end segments extrapolate
        vin = V(vctrl, vss);
        seg = 0;
        for (k = 1; k < npoints - 1; k = k + 1)
            if (vin > vk[k])
                seg = k;
        f = fk[seg] + (fk[seg + 1] - fk[seg]) * (vin - vk[seg]) / (vk[seg + 1] - vk[seg]);
        if (f < fmin)
            f = fmin;

        // Phase in cycles. OpenVAF has no working events, so the phase is integrated
        // with ddt and scaled by 1e-9 to keep the node current near an ampere.
        I(phase) <+ ddt(1e-9 * V(phase)) - 1e-9 * f;

        // 10-90 % edge time of tanh(sin(2 pi x) / soft) is 2.2 soft / (2 pi f)
        level = V(vdd, vss);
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
        // cycles / ndiv passes an integer, moved late by fb_delay at the present frequency.
        fb_cycles = (cycles - f * fb_delay) / ndiv;
        fb_soft = `M_TWO_PI * (f / ndiv) * fb_edge_time / 2.2;
        I(fb, vss) <+ (V(fb, vss) - 0.5 * level * (1 + tanh(sin(`M_TWO_PI * fb_cycles) / fb_soft))) / rout;
    end
endmodule
