`include "constants.vams"
`include "disciplines.vams"

module slokara_pa(inp, inn, outp, outn, en, iref, vcc, gnd);
    inout inp, inn, outp, outn, en, iref, vcc, gnd;
    electrical inp, inn, outp, outn, en, iref, vcc, gnd;
    // band-pass states and the enable chain (internal nodes, 1 V = 1 unit)
    electrical b, z, w1, w2, w3, w4, w5, w6, w7, w8;

    parameter real gain_db = 20.0;              // transducer gain at f0, dB
    parameter real f0 = 45e9 from (0:inf);      // centre of the band-pass, Hz
    parameter real q = 1.5 from (0:inf);        // quality factor of the band-pass
    parameter real kexp = 0.0 from [0:inf);     // expansion, 1/V^2
    parameter real vsat = 2.5 from (0:inf);     // limit of the Rapp law, V differential
    parameter real p = 2.0 from [0.5:20];       // Rapp smoothness
    parameter real iq = 35e-3 from [0:inf);     // quiescent supply current, A
    parameter real kcc = 20e-3 from [0:inf);    // supply current per volt of drive, A/V
    parameter real kout = 0.0 from [0:inf);     // supply current per volt of output, A/V
    parameter real ecc = 0.2 from (0:inf);      // level under which the supply terms are quadratic, V
    parameter real ipd = 10e-9 from [0:inf);    // supply current in power-down, A
    parameter real tau = 4e-9 from (0:inf);     // time constant of each enable section, s
    parameter real ven_width = 0.03 from (0:inf);   // width of the enable threshold, V
    parameter real rin = 50.0 from (0:inf);     // each input to GND, ohm
    parameter real rout = 50.0 from (0:inf);    // each output's source resistance, ohm
    parameter real riref = 9.2e3 from (0:inf);  // IREF to GND when running, ohm
    parameter real riref_off = 500.0 from (0:inf);  // IREF to GND in power-down, ohm

    real w0, g, u, target, s, x, xe, r, y;

    // The parameters are fitted at each corner by model/fit.tcl from runs of the transistors
    // (bench/large.tcl); the defaults are round typical values, not a fit. g is the square root
    // of the transducer power gain at f0, because with a matched source the available power
    // is u^2/200 and the output power y^2/200.

    analog begin
        w0 = 2.0 * `M_PI * f0;
        g = pow(10.0, gain_db / 20.0);

        // input, 50 ohm a side
        I(inp, gnd) <+ V(inp, gnd) / rin;
        I(inn, gnd) <+ V(inn, gnd) / rin;
        u = V(inp, inn);

        // second-order band-pass: b' = w0 (u/q - b/q - z), z' = w0 b
        I(b) <+ ddt(V(b)) / w0 + V(b) / q + V(z) - u / q;
        I(z) <+ ddt(V(z)) / w0 - V(b);

        // enable: eight equal sections, which keep the state near zero for a while after the
        // edge and then let it rise, as the bias line of the transistors does
        target = 0.5 * (1.0 + tanh((V(en, gnd) - 0.5 * V(vcc, gnd)) / ven_width));
        I(w1) <+ tau * ddt(V(w1)) + V(w1) - target;
        I(w2) <+ tau * ddt(V(w2)) + V(w2) - V(w1);
        I(w3) <+ tau * ddt(V(w3)) + V(w3) - V(w2);
        I(w4) <+ tau * ddt(V(w4)) + V(w4) - V(w3);
        I(w5) <+ tau * ddt(V(w5)) + V(w5) - V(w4);
        I(w6) <+ tau * ddt(V(w6)) + V(w6) - V(w5);
        I(w7) <+ tau * ddt(V(w7)) + V(w7) - V(w6);
        I(w8) <+ tau * ddt(V(w8)) + V(w8) - V(w7);
        s = V(w8);

        // drive, expansion ahead of the Rapp limit
        x = g * s * V(b);
        xe = x * (1.0 + kexp * x * x);
        r = xe * xe / (vsat * vsat);
        // far over the limit r^p overflows, so the root is taken as sqrt(r) (1 + r^-p)^(1/(2p))
        if (r > 1.0)
            y = xe / (sqrt(r) * pow(1.0 + pow(r, -p), 0.5 / p));
        else
            y = xe / pow(1.0 + pow(r, p), 0.5 / p);

        // output, +y and -y behind 50 ohm a side, so y is the voltage across a matched load
        I(outp, gnd) <+ (V(outp, gnd) - y) / rout;
        I(outn, gnd) <+ (V(outn, gnd) + y) / rout;

        // supply: a term in the drive, which keeps rising past the limit as the devices' base
        // current does, and one in the output, which levels off with it
        I(vcc, gnd) <+ ipd + s * iq + kcc * (sqrt(x * x + ecc * ecc) - ecc) + kout * (sqrt(y * y + ecc * ecc) - ecc);

        // reference input
        I(iref, gnd) <+ V(iref, gnd) * (s / riref + (1.0 - s) / riref_off);
    end
endmodule
