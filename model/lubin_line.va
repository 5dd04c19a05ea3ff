// -----------------------------------------------------------------------------
// lubin_line.va   behavioural select, delay law and line cell
// -----------------------------------------------------------------------------

`include "disciplines.vams"

// Every function below is smooth, because OpenVAF handles no events.
// Line signals between the cells are normalised to 0 and 1 V.

// -----------------------------------------------------------------------------
// Select: line_in = ref xor pol
// -----------------------------------------------------------------------------

module line_select(ref, pol, line_in);
    input ref, pol;
    output line_in;
    electrical ref, pol, line_in;

    parameter real vdd   = 0.7;
    parameter real width = 0.005 from (0:inf);    // V, input sigmoid

    real clock, invert;

    analog begin
        clock  = 0.5 * (1 + tanh((V(ref) - vdd / 2) / width));
        invert = 0.5 * (1 + tanh((V(pol) - vdd / 2) / width));
        V(line_in) <+ clock + invert - 2 * clock * invert;
    end
endmodule

// -----------------------------------------------------------------------------
// Delay law of the whole path
// -----------------------------------------------------------------------------
//
//   delay_rise = base_rise[pol] + coarse_step_rise * c + rise_a1 * r + rise_a2 * r^2 + rise_a3 * r^3
//   delay_fall = base_fall[pol] + coarse_step_fall * c + fall_a1 * f + fall_a2 * f^2 + fall_a3 * f^3
//
// c counts the ones of coarse0..17, r and f are the binary rise and fall codes.
// Outputs are in volts at 1 V per ns.

module line_law(pol,
                coarse0, coarse1, coarse2, coarse3, coarse4, coarse5,
                coarse6, coarse7, coarse8, coarse9, coarse10, coarse11,
                coarse12, coarse13, coarse14, coarse15, coarse16, coarse17,
                rise0, rise1, rise2, rise3, rise4, rise5, rise6,
                fall0, fall1, fall2, fall3, fall4, fall5, fall6,
                delay_rise, delay_fall);
    input pol;
    input coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    input coarse6, coarse7, coarse8, coarse9, coarse10, coarse11;
    input coarse12, coarse13, coarse14, coarse15, coarse16, coarse17;
    input rise0, rise1, rise2, rise3, rise4, rise5, rise6;
    input fall0, fall1, fall2, fall3, fall4, fall5, fall6;
    output delay_rise, delay_fall;
    electrical pol;
    electrical coarse0, coarse1, coarse2, coarse3, coarse4, coarse5;
    electrical coarse6, coarse7, coarse8, coarse9, coarse10, coarse11;
    electrical coarse12, coarse13, coarse14, coarse15, coarse16, coarse17;
    electrical rise0, rise1, rise2, rise3, rise4, rise5, rise6;
    electrical fall0, fall1, fall2, fall3, fall4, fall5, fall6;
    electrical delay_rise, delay_fall;

    parameter real vdd              = 0.7;
    parameter real width            = 0.01 from (0:inf);   // V, bit sigmoid
    parameter real base_rise0       = 250;                  // ps
    parameter real base_rise1       = 250;
    parameter real base_fall0       = 250;
    parameter real base_fall1       = 250;
    parameter real coarse_step_rise = 19;                   // ps per unit
    parameter real coarse_step_fall = 19;
    parameter real rise_a1          = 0.63;                 // ps per code
    parameter real rise_a2          = 0;
    parameter real rise_a3          = 0;
    parameter real fall_a1          = 0.63;
    parameter real fall_a2          = 0;
    parameter real fall_a3          = 0;
    parameter real least            = 20 from (0:inf);      // ps

    real s, c, r, f, d_rise, d_fall;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1 + tanh((v - vdd / 2) / width));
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
        c = level(V(coarse0), vdd, width) + level(V(coarse1), vdd, width)
          + level(V(coarse2), vdd, width) + level(V(coarse3), vdd, width)
          + level(V(coarse4), vdd, width) + level(V(coarse5), vdd, width)
          + level(V(coarse6), vdd, width) + level(V(coarse7), vdd, width)
          + level(V(coarse8), vdd, width) + level(V(coarse9), vdd, width)
          + level(V(coarse10), vdd, width) + level(V(coarse11), vdd, width)
          + level(V(coarse12), vdd, width) + level(V(coarse13), vdd, width)
          + level(V(coarse14), vdd, width) + level(V(coarse15), vdd, width)
          + level(V(coarse16), vdd, width) + level(V(coarse17), vdd, width);
        r = level(V(rise0), vdd, width) + 2 * level(V(rise1), vdd, width)
          + 4 * level(V(rise2), vdd, width) + 8 * level(V(rise3), vdd, width)
          + 16 * level(V(rise4), vdd, width) + 32 * level(V(rise5), vdd, width)
          + 64 * level(V(rise6), vdd, width);
        f = level(V(fall0), vdd, width) + 2 * level(V(fall1), vdd, width)
          + 4 * level(V(fall2), vdd, width) + 8 * level(V(fall3), vdd, width)
          + 16 * level(V(fall4), vdd, width) + 32 * level(V(fall5), vdd, width)
          + 64 * level(V(fall6), vdd, width);

        // Delay of each tile edge, ps
        d_rise = (1 - s) * base_rise0 + s * base_rise1 + coarse_step_rise * c
               + r * (rise_a1 + r * (rise_a2 + r * rise_a3));
        d_fall = (1 - s) * base_fall0 + s * base_fall1 + coarse_step_fall * c
               + f * (fall_a1 + f * (fall_a2 + f * fall_a3));

        V(delay_rise) <+ 1e-3 * at_least(d_rise, least);
        V(delay_fall) <+ 1e-3 * at_least(d_fall, least);
    end
endmodule

// -----------------------------------------------------------------------------
// Line cell: a current into a capacitor
// -----------------------------------------------------------------------------
//
//   C dx/dt = u * I_up * F(1 - x) - (1 - u) * I_dn * F(x)
//   I_up    = C * (0.5 - x_rest) * (1 + trim) / (delay_rise / cells)
//   I_dn    = C * (0.5 - x_rest) * (1 + trim) / (delay_fall / cells)
//   out     = high * sigmoid((x - 0.5) / width)
//
// F is a smooth min(1, y / clamp) that stops the ramp at each rail, and
// x_rest = clamp * knee^2 / 4 is where F reaches zero. Each edge is delayed
// by delay / cells, provided x reaches its rail within a phase of the clock.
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
    parameter real trim  = 0.002 from [0:0.1];
    parameter real cap   = 100f from (0:inf);

    real u, rest, drive;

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

        // The max() only guards the first Newton steps of the operating point
        I(x) <+ cap * ddt(V(x));
        I(x) <+ -u * drive / max(V(delay_rise), 1e-3) * clamped(1 - V(x), clamp, knee);
        I(x) <+ (1 - u) * drive / max(V(delay_fall), 1e-3) * clamped(V(x), clamp, knee);

        V(out) <+ high * 0.5 * (1 + tanh((V(x) - 0.5) / width));
    end
endmodule
