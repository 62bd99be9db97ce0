// zarvel anti-alias filter, behavioural model

`include "constants.vams"
`include "disciplines.vams"

module zarvel(inp, inn, outp, outn, vref, ibias, trim0, trim1, trim2, trim3, trim4, avdd, avss);
    inout inp, inn, outp, outn, vref, ibias, trim0, trim1, trim2, trim3, trim4, avdd, avss;
    electrical inp, inn, outp, outn, vref, ibias, trim0, trim1, trim2, trim3, trim4, avdd, avss;

    // integrator states of the two biquads, and the supply's slow mean
    electrical a1, b1, a2, b2, supply_mean;

    // corner fits
    parameter real fc_mid = 5.0e6 from (0:inf);         // -3 dB frequency at code 16, Hz
    parameter real step0 = 0.017;                       // fall of 1/fc for each bit, over 1/fc at code 16
    parameter real step1 = 0.034;
    parameter real step2 = 0.068;
    parameter real step3 = 0.136;
    parameter real step4 = 0.272;
    parameter real fc_max = 1e30 from (0:inf);          // ceiling of fc, where VTUNE meets the tuning amplifier's swing
    parameter real gain = 1.0 from (0:inf);             // passband gain
    parameter real c3 = 0.0;                            // third-order term of each transconductor, 1/V^2
    parameter real supply_gain = 0.0 from [0:inf);      // AVDD to differential output at 1 MHz
    parameter real noise_density = 0.0 from [0:inf);    // white output noise in the passband, V/sqrt(Hz)
    parameter real noise_flicker = 0.0 from [0:inf);    // flicker output noise at 1 kHz, V/sqrt(Hz)
    parameter real noise_biquad2 = 0.0 from [0:inf);    // white output noise of biquad 2 alone, V/sqrt(Hz)
    parameter real supply_current = 1.8e-3 from [0:inf);

    // design
    parameter real q1 = 0.5412 from (0:inf);
    parameter real q2 = 1.3066 from (0:inf);
    parameter real bias_resistance = 100e3 from (0:inf);
    parameter real output_resistance = 10 from (0:inf);
    parameter real supply_corner = 1e3 from (0:inf);   // the supply gain holds above this, Hz

    real b[0:4];
    real fall, fc, w0;
    real ta1, tb1, ta2, tb2;
    real u1, u2, vout;

    // A transconductor's current, in units of its small-signal Gm
    analog function real drive;
        input v, k3;
        real v, k3;
        drive = v + k3 * v * v * v;
    endfunction

    // A trim pin reads 1 above half of AVDD; the 50 mV width keeps Newton smooth
    analog function real level;
        input pin, supply;
        real pin, supply;
        level = 0.5 + 0.5 * tanh((pin - 0.5 * supply) / 0.05);
    endfunction

    analog begin
        // trim code
        b[0] = level(V(trim0, avss), V(avdd, avss));
        b[1] = level(V(trim1, avss), V(avdd, avss));
        b[2] = level(V(trim2, avss), V(avdd, avss));
        b[3] = level(V(trim3, avss), V(avdd, avss));
        b[4] = level(V(trim4, avss), V(avdd, avss));

        // 1/fc is linear in each bit, since the bits switch resistor segments in series
        fall = step0 * b[0] + step1 * b[1] + step2 * b[2] + step3 * b[3] + step4 * (b[4] - 1.0);
        fc = fc_mid / (1.0 - fall);

        // VTUNE stops at the tuning amplifier's swing, so fc bends over hard at fc_max
        fc = fc / pow(1.0 + pow(fc / fc_max, 40.0), 1.0 / 40.0);
        w0 = `M_TWO_PI * fc;

        // A Butterworth filter's sections all share w0, so fc is the -3 dB frequency
        ta1 = q1 / w0;
        tb1 = 1.0 / (q1 * w0);
        ta2 = q2 / w0;
        tb2 = 1.0 / (q2 * w0);

        // biquad 1: C_A dA/dt = gm1(in) - gmq(A) - gm2(B), C_B dB/dt = gm3(A)
        u1 = V(inp, inn);
        I(a1) <+ ddt(ta1 * V(a1)) - drive(u1, c3) + drive(V(a1), c3) + drive(V(b1), c3);
        I(b1) <+ ddt(tb1 * V(b1)) - drive(V(a1), c3);
        I(a1) <+ white_noise(pow(noise_density / gain, 2), "white");
        I(a1) <+ flicker_noise(pow(noise_flicker / gain, 2) * 1e3, 1.0, "flicker");

        // biquad 2 on biquad 1's output
        u2 = V(b1);
        I(a2) <+ ddt(ta2 * V(a2)) - drive(u2, c3) + drive(V(a2), c3) + drive(V(b2), c3);
        I(b2) <+ ddt(tb2 * V(b2)) - drive(V(a2), c3);
        I(a2) <+ white_noise(pow(noise_biquad2 / gain, 2), "biquad2");

        // supply ripple above supply_corner
        I(supply_mean) <+ ddt(V(supply_mean) / (`M_TWO_PI * supply_corner)) + V(supply_mean) - V(avdd, avss);

        // outputs around VREF, which the common-mode loops hold
        vout = gain * V(b2) + supply_gain * (V(avdd, avss) - V(supply_mean));
        I(outp, avss) <+ (V(outp, avss) - V(vref, avss) - 0.5 * vout) / output_resistance;
        I(outn, avss) <+ (V(outn, avss) - V(vref, avss) + 0.5 * vout) / output_resistance;

        // supply and bias
        I(avdd, avss) <+ supply_current;
        I(ibias, avss) <+ V(ibias, avss) / bias_resistance;
    end
endmodule
