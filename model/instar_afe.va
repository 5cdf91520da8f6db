// Instar front-end model

`include "constants.vams"
`include "disciplines.vams"

module instar_afe(level, noise, vdd, det, slicer, comp, dout);
    input level, noise, vdd;
    output det, slicer, comp, dout;
    electrical level, noise, vdd, det, slicer, comp, dout;

    // States
    // env, pre, held, stage and decision carry a signal in volts. outp and outn are the
    // coupling nodes and innerp and innern the strong paths' nodes between switch and units,
    // all relative to vref, with their currents in pA to keep the pseudo-resistor currents
    // far above abstol.
    electrical env, pre, held, outp, outn, innerp, innern, stage, decision;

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
    parameter real floop = 20.0 from (0:inf);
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
    parameter real cunit = 0.6e-3 from [0:inf);
    parameter real gswitch = 1e6 from (0:inf);
    parameter integer nstrongp = 12 from [0:inf);
    parameter integer nstrongn = 10 from [0:inf);
    parameter real ileakp = 1.78;
    parameter real ileakn = 1.78;
    parameter real dleakp = -0.26;
    parameter real dleakn = 0.37;
    parameter real wleakp = 0.02 from (0:inf);
    parameter real wleakn = 0.02 from (0:inf);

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
    parameter integer sensing = 0 from [0:1];

    real power_ratio, target, rate, sense, drive, x, u, z, bend, sharp, tail, shaped;
    real strong, leakp, leakn, fold, h, g;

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

        // Offset loop
        // While sensing, the loop takes the preamplifier output's slow part away through a
        // high-pass at floop. While it holds, as through data, held keeps its operating-point
        // value for about 1e9 time constants.
        I(held) <+ (V(held) - V(pre)) * (sensing ? 1.0 : 1e-9) + ddt(V(held)) / (`M_TWO_PI * floop);
        drive = V(pre) - V(held);

        // Space switch
        if (forced == 0)
            strong = 1.0;
        else if (forced == 1)
            strong = 0.0;
        else
            strong = 0.5 * (1.0 - tanh(8.0 * V(decision)));

        // Gainstage gate leakage, which the pair's steering moves with the slicer
        x = V(outp) - V(outn);
        leakp = ileakp + dleakp * tanh(x / wleakp);
        leakn = ileakn + dleakn * tanh(x / wleakn);

        // Weak paths and coupling nodes
        I(outp) <+ cc * ddt(V(outp) - share * drive) + cin * ddt(V(outp))
                   + i0 * (limexp(V(outp) / vt) - 1.0) + ioff - leakp;
        I(outn) <+ cc * ddt(V(outn) + (1.0 - share) * drive) + cin * ddt(V(outn))
                   + i0n * (limexp(V(outn) / vtn) - limexp((t + tshift) / vtn)) + ioffn - leakn;

        // Strong paths behind their switches
        // The node between switch and units holds its charge while the switch is open and
        // shares it with the coupling node when the switch closes.
        I(innerp) <+ nstrongp * (cunit * ddt(V(innerp)) + i0 * (limexp(V(innerp) / vt) - 1.0) + ioff);
        I(innern) <+ nstrongn * (cunit * ddt(V(innern)) + i0n * (limexp(V(innern) / vtn)
                                 - limexp((t + tshift) / vtn)) + ioffn);
        I(outp, innerp) <+ gswitch * strong * V(outp, innerp);
        I(outn, innern) <+ gswitch * strong * V(outn, innern);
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
