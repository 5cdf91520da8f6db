// Instar front-end model

`include "constants.vams"
`include "disciplines.vams"

module instar_afe(level, noise, vdd, det, slicer, comp, dout);
    input level, noise, vdd;
    output det, slicer, comp, dout;
    electrical level, noise, vdd, det, slicer, comp, dout;

    // States
    // env, pre, stage and decision carry their signal in volts on a 1 S node, so every
    // current there is of order the signal. outp and outn are the coupling nodes relative
    // to vref, with their currents in pA to keep the pseudo-resistor currents far above abstol.
    electrical env, pre, outp, outn, stage, decision;

    // Detector
    parameter real gmatch = 5.75 from (0:inf);
    parameter real kdet = 6.4 from (0:inf);
    parameter real tau_rise = 0.1e-6 from (0:inf);
    parameter real tau_fall = 0.1e-6 from (0:inf);

    // Preamplifier
    parameter real a1 = 50.0 from (0:inf);
    parameter real f1 = 110e3 from (0:inf);
    parameter real share = 0.9 from [0:1];
    parameter real psr = 0.005 from [0:inf);
    parameter real vdd0 = 1.2 from (0:inf);

    // Coupling
    parameter real cc = 1.84 from (0:inf);
    parameter real cin = 0.05 from [0:inf);
    parameter real t = 10.6e-3;
    parameter real i0 = 1.99 from (0:inf);
    parameter real vt = 0.026 from (0:inf);
    parameter real i0n = 1.98 from (0:inf);
    parameter real vtn = 0.026 from (0:inf);
    parameter real ioff = 0.0;
    parameter real ioffn = 0.0;
    parameter integer nstrongp = 12 from [0:inf);
    parameter integer nstrongn = 10 from [0:inf);
    parameter real ileakp = 1.9;
    parameter real ileakn = 1.7;

    // Gainstage
    parameter real a2 = 109.0 from (0:inf);
    parameter real x0 = 0.0;
    parameter real lhi = 0.2 from (0:inf);
    parameter real llo = 0.12 from (0:inf);
    parameter real qhi = 3.7 from (0:inf);
    parameter real qlo = 3.3 from (0:inf);
    parameter real khi = 0.48 from [0:inf);
    parameter real klo = 0.52 from [0:inf);
    parameter real f2 = 136e3 from (0:inf);

    // Comparator
    parameter real vth = 0.0;
    parameter real hyst = 0.045 from (0:inf);
    parameter real loop = 20.0 from (1:inf);
    parameter real tau_cmp = 77e-9 from (0:inf);

    // Bench controls
    // force is a Verilog keyword, so the space-path control is named forced here.
    parameter real tshift = 0.0;
    parameter integer forced = -1 from [-1:1];

    real power_ratio, target, rate, sense, x, u, z, bend, sharp, tail, shaped;
    real strong, ireturnp, ireturnn, fold, h, g;

    analog begin
        // Square-law step, calibrated by the gate amplitude at the source's open-circuit peak
        power_ratio = pow(10.0, V(level) / 10.0) * 1e-3;
        target = kdet * gmatch * gmatch * 8.0 * 50.0 * power_ratio;

        // Detector rise and fall
        rate = 0.5 * (1.0 + tanh((target - V(env)) / 1e-6)) / tau_rise
             + 0.5 * (1.0 - tanh((target - V(env)) / 1e-6)) / tau_fall;
        I(env) <+ (V(env) - target) * rate * 1e-6 + ddt(V(env)) * 1e-6;

        // Input with noise and supply ripple
        sense = V(env) + V(noise) + psr * (V(vdd) - vdd0);
        V(det) <+ sense;

        // Preamplifier pole
        I(pre) <+ V(pre) - a1 * sense + ddt(V(pre)) / (`M_TWO_PI * f1);

        // Space switch
        if (forced == 0)
            strong = 1.0;
        else if (forced == 1)
            strong = 0.0;
        else
            strong = 0.5 * (1.0 - tanh(8.0 * V(decision)));

        // Pseudo-resistor returns
        ireturnp = i0 * (limexp(V(outp) / vt) - 1.0) + ioff;
        ireturnn = i0n * (limexp(V(outn) / vtn) - limexp((t + tshift) / vtn)) + ioffn;

        // Coupling nodes
        I(outp) <+ cc * ddt(V(outp) - share * V(pre)) + cin * ddt(V(outp))
                   + (nstrongp * strong + 1.0) * ireturnp - ileakp;
        I(outn) <+ cc * ddt(V(outn) + (1.0 - share) * V(pre)) + cin * ddt(V(outn))
                   + (nstrongn * strong + 1.0) * ireturnn - ileakn;
        x = V(outp) - V(outn);
        V(slicer) <+ x;

        // Gainstage transfer with its clamp
        // Each side bends from slope a2 toward its limit and then keeps a logarithmic tail,
        // as the clamp diodes and the pair's own limit do.
        u = a2 * (x - x0);
        if (u > 0.0) begin
            bend = lhi;
            sharp = qhi;
            tail = khi;
        end else begin
            bend = llo;
            sharp = qlo;
            tail = klo;
        end
        z = abs(u) / bend;
        shaped = (u > 0.0 ? 1.0 : -1.0) * bend * (z / pow(1.0 + pow(z, sharp), 1.0 / sharp) + tail * ln(1.0 + z)) / (1.0 + tail);
        I(stage) <+ V(stage) - shaped + ddt(V(stage)) / (`M_TWO_PI * f2);
        V(comp) <+ V(stage);

        // Comparator with hysteresis from feedback
        fold = sqrt(1.0 - 1.0 / loop);
        h = 0.5 * hyst / (fold - atanh(fold) / loop);
        g = loop / h;
        I(decision) <+ V(decision) - tanh(g * (V(stage) - vth + h * V(decision))) + tau_cmp * ddt(V(decision));
        V(dout) <+ V(vdd) * 0.5 * (1.0 + tanh(5.0 * V(decision)));
    end
endmodule
