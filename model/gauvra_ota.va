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
parameter real first_res = 1e7 from (0:inf);         // Ohm, a side
parameter real first_cap = 0.5e-12 from [0:inf);     // F, a side
parameter real input_cap = 2e-12 from [0:inf);       // F, across inp and inn

// SECOND STAGE
parameter real gm2 = 5e-3 from (0:inf);              // S, a side
parameter real output_square = 0;                    // 1/V, on the gate swing of a side
parameter real output_cubic = 0;                     // 1/V^2, on the gate swing of a side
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

// COMMON-MODE LOOP
parameter real cm_gm = 0.2e-3 from (0:inf);          // S, into each first-stage node
parameter real cm_square = 0;                        // 1/V, sensed common mode over a pin's swing squared

// NOISE, SUPPLY AND BIAS
parameter real noise_white = 0 from [0:inf);         // V^2/Hz, input-referred
parameter real noise_flicker = 0 from [0:inf);       // V^2, input-referred density at 1 Hz
parameter real supply_current = 1e-3 from [0:inf);   // A
parameter real bias_n_res = 67e3 from (0:inf);       // Ohm
parameter real bias_p_res = 100e3 from (0:inf);      // Ohm

real vid, i1, gp, gn, gclip, up, un, sensed;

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

// x + square x^2 + cubic x^3 within reach of rest, then straight on with
// the slope at that point, so start-up cannot drive the stage where the
// polynomial means nothing. The fit checks that the slope stays positive.
analog function real stage;
    input x, square, cubic, reach;
    real x, square, cubic, reach, held, slope;
    begin
        held = x > reach ? reach : (x < -reach ? -reach : x);
        slope = 1 + 2 * square * held + 3 * cubic * held * held;
        stage = held + square * held * held + cubic * held * held * held + slope * (x - held);
    end
endfunction

analog begin
    // INPUT NOISE
    I(noise) <+ V(noise);
    I(noise) <+ white_noise(noise_white, "white");
    I(noise) <+ flicker_noise(noise_flicker, 1, "flicker");

    // FIRST STAGE
    vid = V(inp, inn) + V(noise);
    if (limits > 0)
        i1 = gm1 * stage(vid, 0, input_cubic, input_reach);
    else
        i1 = gm1 * (vid + input_cubic * vid * vid * vid);
    I(inp, inn) <+ input_cap * ddt(V(inp, inn));
    I(firstn) <+ i1;
    I(firstp) <+ -i1;
    I(firstn) <+ V(firstn) / first_res + first_cap * ddt(V(firstn));
    I(firstp) <+ V(firstp) / first_res + first_cap * ddt(V(firstp));

    // COMMON-MODE FEEDBACK
    // It steers first-stage current, so its loop runs through both stages.
    // The sense pairs read the common mode with a square-law error.
    sensed = (V(sensep) + V(sensen)) / 2 - V(vcm)
        + cm_square * (V(sensep, vcm) * V(sensep, vcm) + V(sensen, vcm) * V(sensen, vcm)) / 2;
    I(firstn) <+ -cm_gm * sensed;
    I(firstp) <+ -cm_gm * sensed;

    // MILLER CAPACITORS WITH LEAD RESISTORS
    I(firstn, leadp) <+ V(firstn, leadp) * gm2;
    I(leadp, outp) <+ miller_cap * ddt(V(leadp, outp));
    I(firstp, leadn) <+ V(firstp, leadn) * gm2;
    I(leadn, outn) <+ miller_cap * ddt(V(leadn, outn));

    // SECOND STAGE
    // outp is driven from firstn and outn from firstp, as in the transistors.
    gp = V(firstn);
    gn = V(firstp);
    if (limits > 0) begin
        gp = stage(gp, output_square, output_cubic, gate_reach);
        gn = stage(gn, output_square, output_cubic, gate_reach);
    end else begin
        gp = gp + output_square * gp * gp + output_cubic * gp * gp * gp;
        gn = gn + output_square * gn * gn + output_cubic * gn * gn * gn;
    end
    I(outp, vss) <+ gm2 * gp;
    I(outn, vss) <+ gm2 * gn;
    I(outp, vss) <+ (V(outp) - V(vcm)) / output_res + output_cap * ddt(V(outp));
    I(outn, vss) <+ (V(outn) - V(vcm)) / output_res + output_cap * ddt(V(outn));

    // OUTPUT SWING
    if (limits > 0) begin
        gclip = 20 * gm2;
        up = V(outp, vcm);
        un = V(outn, vcm);
        I(outp, vss) <+ gclip * (excess(up - swing_high, knee) - excess(swing_low - up, knee));
        I(outn, vss) <+ gclip * (excess(un - swing_high, knee) - excess(swing_low - un, knee));
    end

    // SUPPLY AND BIAS PINS
    I(vdd, vss) <+ supply_current;
    I(ibias_n, vss) <+ V(ibias_n, vss) / bias_n_res;
    I(vdd, ibias_p) <+ V(vdd, ibias_p) / bias_p_res;
end

endmodule
