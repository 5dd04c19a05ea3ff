// -----------------------------------------------------------------------------
// lubin_line.va   behavioural select, delay law and line cell
// -----------------------------------------------------------------------------

`include "disciplines.vams"

// Every function below is smooth, because OpenVAF handles no events.
// Line signals between the cells are normalised to 0 and 1 V.

// -----------------------------------------------------------------------------
// Glitch-free select
// -----------------------------------------------------------------------------
//
// Path a passes ref and path b its inverse, and line_in is the sum of both
// through their enables. An enable moves only while its path's input is low,
// and each path is taken only once the other is released, so a change of pol
// can only lengthen a low phase of line_in, as in ref_select. The leak gives
// the operating point a solution and moves a held enable by 1e-4 in 100 ps.

module line_select(ref, pol, line_in);
    input ref, pol;
    output line_in;
    electrical ref, pol, line_in, a, b;

    parameter real vdd   = 0.7;
    parameter real width = 0.005 from (0:inf);    // V, input sigmoid
    parameter real tau   = 0.5e-12 from (0:inf);  // s, enable switch
    parameter real leak  = 1e-6 from (0:1);

    real clock, invert, take_a, take_b;

    analog begin
        clock  = 0.5 * (1 + tanh((V(ref) - vdd / 2) / width));
        invert = 0.5 * (1 + tanh((V(pol) - vdd / 2) / width));
        take_a = (1 - invert) * (1 - V(b));
        take_b = invert * (1 - V(a));

        I(a) <+ tau * ddt(V(a)) + (1 - clock + leak) * (V(a) - take_a);
        I(b) <+ tau * ddt(V(b)) + (clock + leak) * (V(b) - take_b);

        V(line_in) <+ V(a) * clock + V(b) * (1 - clock);
    end
endmodule

// -----------------------------------------------------------------------------
// Detector sampler
// -----------------------------------------------------------------------------
//
// Tracks the tile level and holds it from the instant at which ref crosses
// level, upwards or, with falling set, downwards, until ref crosses back. The
// sampling instant is found in continuous time, so the decision does not
// move with the time step as a digital sample of bridged edges does.

module edge_sampler(ref, tile, out);
    input ref, tile;
    output out;
    electrical ref, tile, out, held;

    parameter real vdd     = 0.7;
    parameter real level   = 0.35;                  // V, on the ref edge
    parameter real falling = 0 from [0:1];
    parameter real width   = 0.005 from (0:inf);    // V, input sigmoid
    parameter real tau     = 0.05e-12 from (0:inf); // s, tracking
    parameter real leak    = 1e-9 from [0:1);

    real high, track;

    analog begin
        high  = 0.5 * (1 + tanh((V(ref) - level) / width));
        track = falling * high + (1 - falling) * (1 - high);

        I(held) <+ tau * ddt(V(held)) + (track + leak) * (V(held) - V(tile));

        V(out) <+ 0.5 * (1 + tanh((V(held) - vdd / 2) / width));
    end
endmodule

// -----------------------------------------------------------------------------
// Delay law of the whole path
// -----------------------------------------------------------------------------
//
//   delay_rise = base_rise[pol] + sum_k unit_rise_k * c_k + H_rise(r) + cross_rise * f
//   delay_fall = base_fall[pol] + sum_k unit_fall_k * c_k + H_fall(f) + cross_fall * r
//   tail_rise  = tail_rise64 + H_rise(r) - H_rise(64) + cross_rise * (f - 64)
//   tail_fall  = tail_fall64 + H_fall(f) - H_fall(64) + cross_fall * (r - 64)
//   head       = delay - tail
//
// c_k is coarse pin k (units 0..16; pin 17 is never set), r and f are the
// binary rise and fall codes. H is a cubic Hermite curve through the delay and
// slope at fine codes 0, 16, 32, 48, 64, 80, 96, 112, 127, so it follows a
// starved line and a near-linear one alike. The tail is the fine line and the
// tile buffer, behind the coarse line's output; with tail_*64 at zero the
// whole delay is the head. Outputs are in volts at 1 V per ns.

module line_law(pol,
                coarse0, coarse1, coarse2, coarse3, coarse4, coarse5,
                coarse6, coarse7, coarse8, coarse9, coarse10, coarse11,
                coarse12, coarse13, coarse14, coarse15, coarse16, coarse17,
                rise0, rise1, rise2, rise3, rise4, rise5, rise6,
                fall0, fall1, fall2, fall3, fall4, fall5, fall6,
                delay_rise, delay_fall, tail_rise, tail_fall);
    input pol;
    input coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    input coarse6, coarse7, coarse8, coarse9, coarse10, coarse11;
    input coarse12, coarse13, coarse14, coarse15, coarse16, coarse17;
    input rise0, rise1, rise2, rise3, rise4, rise5, rise6;
    input fall0, fall1, fall2, fall3, fall4, fall5, fall6;
    output delay_rise, delay_fall, tail_rise, tail_fall;
    electrical pol;
    electrical coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    electrical coarse6, coarse7, coarse8, coarse9, coarse10, coarse11;
    electrical coarse12, coarse13, coarse14, coarse15, coarse16, coarse17;
    electrical rise0, rise1, rise2, rise3, rise4, rise5, rise6;
    electrical fall0, fall1, fall2, fall3, fall4, fall5, fall6;
    electrical delay_rise, delay_fall, tail_rise, tail_fall;

    parameter real vdd              = 0.7;
    parameter real width            = 0.01 from (0:inf);   // V, bit sigmoid
    parameter real base_rise0       = 250;                  // ps
    parameter real base_rise1       = 250;
    parameter real base_fall0       = 250;
    parameter real base_fall1       = 250;
    parameter real unit_rise0       = 19;                   // ps, coarse unit k
    parameter real unit_rise1       = 19;
    parameter real unit_rise2       = 19;
    parameter real unit_rise3       = 19;
    parameter real unit_rise4       = 19;
    parameter real unit_rise5       = 19;
    parameter real unit_rise6       = 19;
    parameter real unit_rise7       = 19;
    parameter real unit_rise8       = 19;
    parameter real unit_rise9       = 19;
    parameter real unit_rise10      = 19;
    parameter real unit_rise11      = 19;
    parameter real unit_rise12      = 19;
    parameter real unit_rise13      = 19;
    parameter real unit_rise14      = 19;
    parameter real unit_rise15      = 19;
    parameter real unit_rise16      = 19;
    parameter real unit_fall0       = 19;
    parameter real unit_fall1       = 19;
    parameter real unit_fall2       = 19;
    parameter real unit_fall3       = 19;
    parameter real unit_fall4       = 19;
    parameter real unit_fall5       = 19;
    parameter real unit_fall6       = 19;
    parameter real unit_fall7       = 19;
    parameter real unit_fall8       = 19;
    parameter real unit_fall9       = 19;
    parameter real unit_fall10      = 19;
    parameter real unit_fall11      = 19;
    parameter real unit_fall12      = 19;
    parameter real unit_fall13      = 19;
    parameter real unit_fall14      = 19;
    parameter real unit_fall15      = 19;
    parameter real unit_fall16      = 19;
    parameter real cross_rise       = 0;                    // ps per code of the other edge
    parameter real cross_fall       = 0;
    parameter real least            = 20 from (0:inf);      // ps
    parameter real tail_rise64      = 0 from [0:inf);       // ps, fine line and buffer at 64/64
    parameter real tail_fall64      = 0 from [0:inf);

    // Fine curves, ps and ps per code at each knot
    parameter real rise_ps0         = 0;
    parameter real rise_ps1         = 10.08;
    parameter real rise_ps2         = 20.16;
    parameter real rise_ps3         = 30.24;
    parameter real rise_ps4         = 40.32;
    parameter real rise_ps5         = 50.4;
    parameter real rise_ps6         = 60.48;
    parameter real rise_ps7         = 70.56;
    parameter real rise_ps8         = 80.01;
    parameter real rise_slope0      = 0.63;
    parameter real rise_slope1      = 0.63;
    parameter real rise_slope2      = 0.63;
    parameter real rise_slope3      = 0.63;
    parameter real rise_slope4      = 0.63;
    parameter real rise_slope5      = 0.63;
    parameter real rise_slope6      = 0.63;
    parameter real rise_slope7      = 0.63;
    parameter real rise_slope8      = 0.63;
    parameter real fall_ps0         = 0;
    parameter real fall_ps1         = 10.08;
    parameter real fall_ps2         = 20.16;
    parameter real fall_ps3         = 30.24;
    parameter real fall_ps4         = 40.32;
    parameter real fall_ps5         = 50.4;
    parameter real fall_ps6         = 60.48;
    parameter real fall_ps7         = 70.56;
    parameter real fall_ps8         = 80.01;
    parameter real fall_slope0      = 0.63;
    parameter real fall_slope1      = 0.63;
    parameter real fall_slope2      = 0.63;
    parameter real fall_slope3      = 0.63;
    parameter real fall_slope4      = 0.63;
    parameter real fall_slope5      = 0.63;
    parameter real fall_slope6      = 0.63;
    parameter real fall_slope7      = 0.63;
    parameter real fall_slope8      = 0.63;

    real s, c_rise, c_fall, r, f, rise_curve, fall_curve, d_rise, d_fall, t_rise, t_fall;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1 + tanh((v - vdd / 2) / width));
    endfunction

    analog function real hermite;
        input x, x0, x1, y0, y1, m0, m1;
        real x, x0, x1, y0, y1, m0, m1, h, t;
        begin
            h = x1 - x0;
            t = (x - x0) / h;
            hermite = (2 * t * t * t - 3 * t * t + 1) * y0 + (t * t * t - 2 * t * t + t) * h * m0
                    + (3 * t * t - 2 * t * t * t) * y1 + (t * t * t - t * t) * h * m1;
        end
    endfunction

    // A smooth max() keeps the cells finite while codes are undefined
    analog function real at_least;
        input x, low;
        real x, low;
        at_least = 0.5 * (x + low + sqrt((x - low) * (x - low) + 1));
    endfunction

    analog begin
        // Decoded codes
        s = level(V(pol), vdd, width);
        c_rise = unit_rise0 * level(V(coarse0), vdd, width)
               + unit_rise1 * level(V(coarse1), vdd, width)
               + unit_rise2 * level(V(coarse2), vdd, width)
               + unit_rise3 * level(V(coarse3), vdd, width)
               + unit_rise4 * level(V(coarse4), vdd, width)
               + unit_rise5 * level(V(coarse5), vdd, width)
               + unit_rise6 * level(V(coarse6), vdd, width)
               + unit_rise7 * level(V(coarse7), vdd, width)
               + unit_rise8 * level(V(coarse8), vdd, width)
               + unit_rise9 * level(V(coarse9), vdd, width)
               + unit_rise10 * level(V(coarse10), vdd, width)
               + unit_rise11 * level(V(coarse11), vdd, width)
               + unit_rise12 * level(V(coarse12), vdd, width)
               + unit_rise13 * level(V(coarse13), vdd, width)
               + unit_rise14 * level(V(coarse14), vdd, width)
               + unit_rise15 * level(V(coarse15), vdd, width)
               + unit_rise16 * level(V(coarse16), vdd, width);
        c_fall = unit_fall0 * level(V(coarse0), vdd, width)
               + unit_fall1 * level(V(coarse1), vdd, width)
               + unit_fall2 * level(V(coarse2), vdd, width)
               + unit_fall3 * level(V(coarse3), vdd, width)
               + unit_fall4 * level(V(coarse4), vdd, width)
               + unit_fall5 * level(V(coarse5), vdd, width)
               + unit_fall6 * level(V(coarse6), vdd, width)
               + unit_fall7 * level(V(coarse7), vdd, width)
               + unit_fall8 * level(V(coarse8), vdd, width)
               + unit_fall9 * level(V(coarse9), vdd, width)
               + unit_fall10 * level(V(coarse10), vdd, width)
               + unit_fall11 * level(V(coarse11), vdd, width)
               + unit_fall12 * level(V(coarse12), vdd, width)
               + unit_fall13 * level(V(coarse13), vdd, width)
               + unit_fall14 * level(V(coarse14), vdd, width)
               + unit_fall15 * level(V(coarse15), vdd, width)
               + unit_fall16 * level(V(coarse16), vdd, width);
        r = level(V(rise0), vdd, width) + 2 * level(V(rise1), vdd, width)
          + 4 * level(V(rise2), vdd, width) + 8 * level(V(rise3), vdd, width)
          + 16 * level(V(rise4), vdd, width) + 32 * level(V(rise5), vdd, width)
          + 64 * level(V(rise6), vdd, width);
        f = level(V(fall0), vdd, width) + 2 * level(V(fall1), vdd, width)
          + 4 * level(V(fall2), vdd, width) + 8 * level(V(fall3), vdd, width)
          + 16 * level(V(fall4), vdd, width) + 32 * level(V(fall5), vdd, width)
          + 64 * level(V(fall6), vdd, width);

        // Fine curves
        if (r < 16)
            rise_curve = hermite(r, 0, 16, rise_ps0, rise_ps1, rise_slope0, rise_slope1);
        else if (r < 32)
            rise_curve = hermite(r, 16, 32, rise_ps1, rise_ps2, rise_slope1, rise_slope2);
        else if (r < 48)
            rise_curve = hermite(r, 32, 48, rise_ps2, rise_ps3, rise_slope2, rise_slope3);
        else if (r < 64)
            rise_curve = hermite(r, 48, 64, rise_ps3, rise_ps4, rise_slope3, rise_slope4);
        else if (r < 80)
            rise_curve = hermite(r, 64, 80, rise_ps4, rise_ps5, rise_slope4, rise_slope5);
        else if (r < 96)
            rise_curve = hermite(r, 80, 96, rise_ps5, rise_ps6, rise_slope5, rise_slope6);
        else if (r < 112)
            rise_curve = hermite(r, 96, 112, rise_ps6, rise_ps7, rise_slope6, rise_slope7);
        else
            rise_curve = hermite(r, 112, 127, rise_ps7, rise_ps8, rise_slope7, rise_slope8);
        if (f < 16)
            fall_curve = hermite(f, 0, 16, fall_ps0, fall_ps1, fall_slope0, fall_slope1);
        else if (f < 32)
            fall_curve = hermite(f, 16, 32, fall_ps1, fall_ps2, fall_slope1, fall_slope2);
        else if (f < 48)
            fall_curve = hermite(f, 32, 48, fall_ps2, fall_ps3, fall_slope2, fall_slope3);
        else if (f < 64)
            fall_curve = hermite(f, 48, 64, fall_ps3, fall_ps4, fall_slope3, fall_slope4);
        else if (f < 80)
            fall_curve = hermite(f, 64, 80, fall_ps4, fall_ps5, fall_slope4, fall_slope5);
        else if (f < 96)
            fall_curve = hermite(f, 80, 96, fall_ps5, fall_ps6, fall_slope5, fall_slope6);
        else if (f < 112)
            fall_curve = hermite(f, 96, 112, fall_ps6, fall_ps7, fall_slope6, fall_slope7);
        else
            fall_curve = hermite(f, 112, 127, fall_ps7, fall_ps8, fall_slope7, fall_slope8);

        // Delay of each tile edge, ps
        d_rise = (1 - s) * base_rise0 + s * base_rise1 + c_rise + rise_curve + cross_rise * f;
        d_fall = (1 - s) * base_fall0 + s * base_fall1 + c_fall + fall_curve + cross_fall * r;

        // Tail behind the coarse line
        t_rise = 0;
        t_fall = 0;
        if (tail_rise64 > 0)
            t_rise = tail_rise64 + rise_curve - rise_ps4 + cross_rise * (f - 64);
        if (tail_fall64 > 0)
            t_fall = tail_fall64 + fall_curve - fall_ps4 + cross_fall * (r - 64);

        V(delay_rise) <+ 1e-3 * at_least(d_rise - t_rise, least);
        V(delay_fall) <+ 1e-3 * at_least(d_fall - t_fall, least);
        V(tail_rise)  <+ 1e-3 * at_least(t_rise, least);
        V(tail_fall)  <+ 1e-3 * at_least(t_fall, least);
    end
endmodule

// -----------------------------------------------------------------------------
// Line cell: a current into a capacitor
// -----------------------------------------------------------------------------
//
//   C dx/dt = u * I_up * F(1 - x) * B(x) - (1 - u) * I_dn * F(x) * B(1 - x)
//   I_up    = C * (0.5 - x_rest) * (1 + trim) / (delay_rise / cells)
//   I_dn    = C * (0.5 - x_rest) * (1 + trim) / (delay_fall / cells)
//   out     = high * sigmoid((x - 0.5) / width)
//
// F is a smooth min(1, y / clamp) that stops the ramp at each rail, and
// x_rest = clamp * knee^2 / 4 is where F reaches zero. Each edge is delayed
// by delay / cells, provided x reaches its rail within a phase of the clock.
// B raises the current by boost once x is past the output threshold, so a
// cell is ready for the next edge after (1 + 1 / boost) of its delay and a
// line needs fewer cells. B is one until well after the threshold, so it
// leaves the delay alone.
// While the input sigmoid switches, both currents flow for a moment and slow
// the edge by about 0.2 % of the delay, which trim takes back.

module delay_cell(in, out, delay_rise, delay_fall);
    input in, delay_rise, delay_fall;
    output out;
    electrical in, out, delay_rise, delay_fall, x;

    parameter real cells = 40 from [1:inf);
    parameter real high  = 1 from (0:inf);         // V, output level
    parameter real width = 0.01 from (0:inf);      // output sigmoid
    parameter real clamp = 0.05 from (0:0.5);      // rail knee, in swing
    parameter real knee  = 0.1 from (0:1);
    parameter real trim  = 0.002 from [-0.1:0.1];
    parameter real cap   = 100f from (0:inf);
    parameter real boost = 1 from [1:inf);
    parameter real lead  = 0.05 from (0:0.5);       // boost starts past 0.5 + lead

    real u, rest, drive, up, down;

    analog function real clamped;
        input y, clamp, knee;
        real y, clamp, knee, z;
        begin
            z = y / clamp;
            clamped = 0.5 * (1 + z - sqrt((1 - z) * (1 - z) + knee * knee));
        end
    endfunction

    analog begin
        u     = V(in);
        rest  = clamp * knee * knee / 4;
        drive = cap * (0.5 - rest) * (1 + trim) * cells / 1e-9;
        up    = 1 + (boost - 1) * 0.5 * (1 + tanh((V(x) - 0.5 - lead) / width));
        down  = 1 + (boost - 1) * 0.5 * (1 + tanh((0.5 - lead - V(x)) / width));

        // The max() only guards the first Newton steps of the operating point
        I(x) <+ cap * ddt(V(x));
        I(x) <+ -u * drive / max(V(delay_rise), 1e-3) * clamped(1 - V(x), clamp, knee) * up;
        I(x) <+ (1 - u) * drive / max(V(delay_fall), 1e-3) * clamped(V(x), clamp, knee) * down;

        V(out) <+ high * 0.5 * (1 + tanh((V(x) - 0.5) / width));
    end
endmodule
