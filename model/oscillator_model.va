// Behavioural oscillator with its divided output
`include "disciplines.vams"
`include "constants.vams"

// OpenVAF has no working event functions, so the divided phase is kept bounded as
// the angle of a quadrature oscillator: two integrators with a slow amplitude control.
// The pair turns at a quarter of f_vco/ratio and the edge angle is four times its angle,
// which cuts the trapezoidal frequency warp by 16. The feedback edge is the sine of the
// edge angle through a tanh, and the divider delay enters as a phase offset. Nodes x
// and y are ports so that a deck can set the starting phase with .ic.
module oscillator_model(vtune, fb, x, y, vdd, vss);
    inout vtune, fb, x, y, vdd, vss;
    electrical vtune, fb, x, y, vdd, vss;

    // band curve f = f0 + k1 d + k2 d^2 + k3 d^3, d = vtune - vcentre
    parameter real f0 = 4.8e9 from (0:inf);
    parameter real k1 = 250e6;
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real vcentre = 0.95;
    parameter real vlow = 0.3;
    parameter real vhigh = 1.6;

    parameter real ratio = 32 from [1:inf);
    parameter real delay = 0 from [0:inf);
    parameter real rise = 30e-12 from (0:inf);
    parameter real rout = 200 from (0:inf);
    parameter real fnominal = 4.8e9 from (0:inf);
    parameter real cin = 0.2e-12 from [0:inf);
    // mean current that the oscillating tank draws from vtune, ileak0 + ileak1 d
    parameter real ileak0 = 0;
    parameter real ileak1 = 0;
    parameter real maxstep = 100e-12 from (0:inf);

    real d, f, w, wn, g, r2, r, s1, c1, s2, c2, s4, c4, s, c, width, phase, angle, ahead;

    analog begin
        d = min(max(V(vtune, vss), vlow), vhigh) - vcentre;
        f = f0 + d * (k1 + d * (k2 + d * k3));
        w = `M_TWO_PI * f / ratio;
        wn = `M_TWO_PI * fnominal / ratio;

        I(vtune, vss) <+ cin * ddt(V(vtune, vss)) + ileak0 + ileak1 * d;

        // quadrature pair at w / 4, rows scaled by wn to stay near unity
        g = 0.05 * wn;
        r2 = V(x) * V(x) + V(y) * V(y);
        I(x) <+ ddt(V(x)) / wn + (0.25 * w * V(y) - g * (1 - r2) * V(x)) / wn;
        I(y) <+ ddt(V(y)) / wn + (-0.25 * w * V(x) - g * (1 - r2) * V(y)) / wn;

        // edge angle, four times the pair's angle, less the divider delay
        r = sqrt(r2 + 1e-12);
        s1 = V(y) / r;
        c1 = V(x) / r;
        s2 = 2 * s1 * c1;
        c2 = c1 * c1 - s1 * s1;
        s4 = 2 * s2 * c2;
        c4 = c2 * c2 - s2 * s2;
        phase = w * delay;
        s = s4 * cos(phase) - c4 * sin(phase);
        c = c4 * cos(phase) + s4 * sin(phase);

        // divided edge, rising where the edge angle passes zero
        width = rise * w / 2.197;
        I(fb, vss) <+ (V(fb, vss) - V(vdd, vss) * 0.5 * (1 + tanh(s / width))) / rout;

        // Steps halve towards each edge and stay at a quarter of the rise time across it,
        // since the simulator's error control does not see an edge that is a function of state.
        angle = atan2(s, c);
        ahead = (angle < 0 ? -angle : `M_PI - angle) / w;
        if (abs(s) < 3 * width)
            $bound_step(rise / 4);
        else
            $bound_step(max(rise / 4, min(maxstep, ahead / 2)));
    end
endmodule
