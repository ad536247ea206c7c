// Two-stage Miller model of the Gauvra fully differential OTA.

`include "constants.vams"
`include "disciplines.vams"

module gauvra_ota(vdd, vss, inp, inn, outp, outn, sensep, sensen, vcm, ibias_n, ibias_p);
inout vdd, vss, inp, inn, outp, outn, sensep, sensen, vcm, ibias_n, ibias_p;
electrical vdd, vss, inp, inn, outp, outn, sensep, sensen, vcm, ibias_n, ibias_p;
electrical firstp, firstn, leadp, leadn, noise;

// FIRST STAGE
parameter real gm1 = 2e-3 from (0:inf);              // S, current a side per differential input volt
parameter real input_cubic = 0;                      // 1/V^2
parameter real input_cm_slope = 0;                   // 1/V, rise of gm1 with the input common mode
parameter real input_cm_gm = 0;                      // S, a side, first-stage current per volt of input common mode
parameter real first_res = 1e7 from (0:inf);         // Ohm, a side
parameter real first_cap = 0.5e-12 from [0:inf);     // F, a side
parameter real input_cap = 2e-12 from [0:inf);       // F, across inp and inn

// SECOND STAGE
parameter real gm2 = 5e-3 from (0:inf);              // S, a side
parameter real output_square = 0;                    // 1/V, on the gate swing of a side
parameter real output_cubic = 0;                     // 1/V^2, on the gate swing of a side
parameter real gm2_drain = 0;                        // 1/V, rise of gm2 with the pin's swing
parameter real square_drain = 0;                     // 1/V^2, rise of the square term with the pin's swing
parameter real gm2_drain2 = 0;                       // 1/V^2, gm2 against the square of the pin's swing
parameter real drain_square = 0;                     // 1/V, output current over gm2, square of the pin's swing
parameter real drain_cubic = 0;                      // 1/V^2, output current over gm2, cube of the pin's swing
parameter real output_res = 20e3 from (0:inf);       // Ohm, a side
parameter real output_cap = 0 from [0:inf);          // F, a side
parameter real miller_cap = 10e-12 from (0:inf);     // F, a side

// OUTPUT SWING
parameter real limits = 1 from [0:1];                // 0 for a linear model
parameter real swing_high = 0.25 from (0:inf);       // V, on each output above vcm
parameter real swing_low = -0.25 from (-inf:0);      // V, on each output below vcm
parameter real knee = 0.01 from (0:inf);             // V
parameter real input_reach = 0.05 from (0:inf);      // V, differential
parameter real gate_reach = 0.08 from (0:inf);       // V, on one gate
parameter real output_reach = 0.3 from (0:inf);      // V, pin swing that the drain terms serve

// COMMON-MODE LOOP
parameter real cm_gm = 0.2e-3 from (0:inf);          // S, into each first-stage node
parameter real cm_reach = 0.15 from (0:inf);         // V, swing at which a sense pair's slope falls to 0.42
parameter real cm_square = 0;                        // 1/V, sensed common mode over a pair's swing squared

// NOISE, SUPPLY AND BIAS
parameter real noise_white = 0 from [0:inf);         // V^2/Hz, input-referred
parameter real noise_flicker = 0 from [0:inf);       // V^2, input-referred density at 1 Hz
parameter real supply_current = 1e-3 from [0:inf);   // A
parameter real bias_n_res = 67e3 from (0:inf);       // Ohm
parameter real bias_p_res = 100e3 from (0:inf);      // Ohm

real vid, vic, i1, gp, gn, hp, hn, up, un, wp, wn, gclip, sp, sn, sensed;

// Zero inside the range, then a quadratic onset into a straight clamp, so
// the limit adds no distortion below the knee.
analog function real excess;
    input v, width;
    real v, width;
    begin
        if (v <= 0)
            excess = 0;
        else if (v < width)
            excess = v * v / (2 * width);
        else
            excess = v - width / 2;
    end
endfunction

// v held within plus and minus reach.
analog function real held;
    input v, reach;
    real v, reach;
    begin
        held = v > reach ? reach : (v < -reach ? -reach : v);
    end
endfunction

// x + square x^2 + cubic x^3 within reach of rest, then straight on with
// the slope at that point, so start-up cannot drive the stage where the
// polynomial means nothing. The fit checks that the slope stays positive.
analog function real stage;
    input x, square, cubic, reach;
    real x, square, cubic, reach, h, slope;
    begin
        h = held(x, reach);
        slope = 1 + 2 * square * h + 3 * cubic * h * h;
        stage = h + square * h * h + cubic * h * h * h + slope * (x - h);
    end
endfunction

analog begin
    // INPUT NOISE
    I(noise) <+ V(noise);
    I(noise) <+ white_noise(noise_white, "white");
    I(noise) <+ flicker_noise(noise_flicker, 1, "flicker");

    // FIRST STAGE
    // The pair's tail current, and so gm1, moves with the input common mode.
    vid = V(inp, inn) + V(noise);
    vic = (V(inp) + V(inn)) / 2 - V(vcm);
    if (limits > 0)
        i1 = gm1 * stage(vid, 0, input_cubic, input_reach) * (1 + input_cm_slope * held(vic, input_reach));
    else
        i1 = gm1 * (vid + input_cubic * vid * vid * vid) * (1 + input_cm_slope * vic);
    I(inp, inn) <+ input_cap * ddt(V(inp, inn));
    I(firstn) <+ i1 + input_cm_gm * vic;
    I(firstp) <+ -i1 + input_cm_gm * vic;
    I(firstn) <+ V(firstn) / first_res + first_cap * ddt(V(firstn));
    I(firstp) <+ V(firstp) / first_res + first_cap * ddt(V(firstp));

    // COMMON-MODE FEEDBACK
    // It steers first-stage current, so its loop runs through both stages.
    // Each sense pair compares a pin with vcm and steers its tail fully at
    // large swing, so the loop's gain falls at the peaks of a full-scale
    // tone. The pairs also read the swing with a square-law error.
    if (limits > 0) begin
        sp = cm_reach * tanh(V(sensep, vcm) / cm_reach);
        sn = cm_reach * tanh(V(sensen, vcm) / cm_reach);
    end else begin
        sp = V(sensep, vcm);
        sn = V(sensen, vcm);
    end
    sensed = (sp + sn) / 2 + cm_square * (sp * sp + sn * sn) / 2;
    I(firstn) <+ -cm_gm * sensed;
    I(firstp) <+ -cm_gm * sensed;

    // MILLER CAPACITORS WITH LEAD RESISTORS
    I(firstn, leadp) <+ V(firstn, leadp) * gm2;
    I(leadp, outp) <+ miller_cap * ddt(V(leadp, outp));
    I(firstp, leadn) <+ V(firstp, leadn) * gm2;
    I(leadn, outn) <+ miller_cap * ddt(V(leadn, outn));

    // SECOND STAGE
    // outp is driven from firstn and outn from firstp, as in the transistors.
    // The drain terms are the device's gm and curvature moving with its own
    // drain voltage, the pin's swing u about vcm.
    gp = V(firstn);
    gn = V(firstp);
    up = V(outp, vcm);
    un = V(outn, vcm);
    if (limits > 0) begin
        hp = held(gp, gate_reach);
        hn = held(gn, gate_reach);
        wp = held(up, output_reach);
        wn = held(un, output_reach);
        gp = stage(gp, output_square, output_cubic, gate_reach);
        gn = stage(gn, output_square, output_cubic, gate_reach);
    end else begin
        hp = 0;
        hn = 0;
        wp = 0;
        wn = 0;
    end
    I(outp, vss) <+ gm2 * (gp + (gm2_drain * hp + square_drain * hp * hp + gm2_drain2 * hp * wp) * wp
                           + (drain_square + drain_cubic * wp) * wp * wp);
    I(outn, vss) <+ gm2 * (gn + (gm2_drain * hn + square_drain * hn * hn + gm2_drain2 * hn * wn) * wn
                           + (drain_square + drain_cubic * wn) * wn * wn);
    I(outp, vss) <+ up / output_res + output_cap * ddt(V(outp));
    I(outn, vss) <+ un / output_res + output_cap * ddt(V(outn));

    // OUTPUT SWING
    if (limits > 0) begin
        gclip = 20 * gm2;
        I(outp, vss) <+ gclip * (excess(up - swing_high, knee) - excess(swing_low - up, knee));
        I(outn, vss) <+ gclip * (excess(un - swing_high, knee) - excess(swing_low - un, knee));
    end

    // SUPPLY AND BIAS PINS
    I(vdd, vss) <+ supply_current;
    I(ibias_n, vss) <+ V(ibias_n, vss) / bias_n_res;
    I(vdd, ibias_p) <+ V(vdd, ibias_p) / bias_p_res;
end

endmodule
