`include "constants.vams"
`include "disciplines.vams"

module vco_model(outp, outn, vfine, band0, band1, band2, vdd, vss);
    inout outp, outn;
    input vfine, band0, band1, band2, vdd, vss;
    electrical outp, outn, vfine, band0, band1, band2, vdd, vss;
    electrical phase;  // cycles

    // C-V STEPS (V)
    // Every band shares the step centres and width; only the heights are fitted, and none may be
    // negative, so each band's frequency rises with vfine everywhere, beyond 0.3 to 1.5 V too.
    parameter real vstep1 = 0.3;
    parameter real vstep2 = 0.5;
    parameter real vstep3 = 0.7;
    parameter real vstep4 = 0.9;
    parameter real vstep5 = 1.1;
    parameter real vstep6 = 1.3;
    parameter real vwidth = 0.15 from (0:inf);

    // PER-BAND BASE FREQUENCY AND STEP HEIGHTS (HZ)
    parameter real f0_0 = 330e6;
    parameter real h1_0 = 6e6 from [0:inf), h2_0 = 6e6 from [0:inf), h3_0 = 6e6 from [0:inf),
                   h4_0 = 6e6 from [0:inf), h5_0 = 0 from [0:inf), h6_0 = 0 from [0:inf);
    parameter real f0_1 = 353e6;
    parameter real h1_1 = 6e6 from [0:inf), h2_1 = 6e6 from [0:inf), h3_1 = 6e6 from [0:inf),
                   h4_1 = 6e6 from [0:inf), h5_1 = 0 from [0:inf), h6_1 = 0 from [0:inf);
    parameter real f0_2 = 376e6;
    parameter real h1_2 = 6e6 from [0:inf), h2_2 = 6e6 from [0:inf), h3_2 = 6e6 from [0:inf),
                   h4_2 = 6e6 from [0:inf), h5_2 = 0 from [0:inf), h6_2 = 0 from [0:inf);
    parameter real f0_3 = 399e6;
    parameter real h1_3 = 6e6 from [0:inf), h2_3 = 6e6 from [0:inf), h3_3 = 6e6 from [0:inf),
                   h4_3 = 6e6 from [0:inf), h5_3 = 0 from [0:inf), h6_3 = 0 from [0:inf);
    parameter real f0_4 = 422e6;
    parameter real h1_4 = 6e6 from [0:inf), h2_4 = 6e6 from [0:inf), h3_4 = 6e6 from [0:inf),
                   h4_4 = 6e6 from [0:inf), h5_4 = 0 from [0:inf), h6_4 = 0 from [0:inf);
    parameter real f0_5 = 445e6;
    parameter real h1_5 = 6e6 from [0:inf), h2_5 = 6e6 from [0:inf), h3_5 = 6e6 from [0:inf),
                   h4_5 = 6e6 from [0:inf), h5_5 = 0 from [0:inf), h6_5 = 0 from [0:inf);
    parameter real f0_6 = 468e6;
    parameter real h1_6 = 6e6 from [0:inf), h2_6 = 6e6 from [0:inf), h3_6 = 6e6 from [0:inf),
                   h4_6 = 6e6 from [0:inf), h5_6 = 0 from [0:inf), h6_6 = 0 from [0:inf);
    parameter real f0_7 = 491e6;
    parameter real h1_7 = 6e6 from [0:inf), h2_7 = 6e6 from [0:inf), h3_7 = 6e6 from [0:inf),
                   h4_7 = 6e6 from [0:inf), h5_7 = 0 from [0:inf), h6_7 = 0 from [0:inf);

    // DIFFERENTIAL PEAK AMPLITUDE PER BAND (V)
    parameter real amp_0 = 0.25;
    parameter real amp_1 = 0.25;
    parameter real amp_2 = 0.25;
    parameter real amp_3 = 0.25;
    parameter real amp_4 = 0.25;
    parameter real amp_5 = 0.25;
    parameter real amp_6 = 0.25;
    parameter real amp_7 = 0.25;

    parameter real vsmooth = 0.02 from (0:inf);

    real vf, vhalf, bit0, bit1, bit2;
    real w0, w1, w2, w3, w4, w5, w6, w7;
    real f0, h1, h2, h3, h4, h5, h6;
    real freq, amp;

    analog function real step;
        input v, centre, width;
        real v, centre, width;
        step = 0.5 * (1 + tanh((v - centre) / width));
    endfunction

    analog begin
        // Band bits
        vhalf = V(vdd, vss) / 2;
        bit0 = 0.5 * (1 + tanh((V(band0, vss) - vhalf) / vsmooth));
        bit1 = 0.5 * (1 + tanh((V(band1, vss) - vhalf) / vsmooth));
        bit2 = 0.5 * (1 + tanh((V(band2, vss) - vhalf) / vsmooth));

        // Code weights
        w0 = (1 - bit2) * (1 - bit1) * (1 - bit0);
        w1 = (1 - bit2) * (1 - bit1) * bit0;
        w2 = (1 - bit2) * bit1 * (1 - bit0);
        w3 = (1 - bit2) * bit1 * bit0;
        w4 = bit2 * (1 - bit1) * (1 - bit0);
        w5 = bit2 * (1 - bit1) * bit0;
        w6 = bit2 * bit1 * (1 - bit0);
        w7 = bit2 * bit1 * bit0;

        // Selected band
        f0 = w0 * f0_0 + w1 * f0_1 + w2 * f0_2 + w3 * f0_3
            + w4 * f0_4 + w5 * f0_5 + w6 * f0_6 + w7 * f0_7;
        h1 = w0 * h1_0 + w1 * h1_1 + w2 * h1_2 + w3 * h1_3
            + w4 * h1_4 + w5 * h1_5 + w6 * h1_6 + w7 * h1_7;
        h2 = w0 * h2_0 + w1 * h2_1 + w2 * h2_2 + w3 * h2_3
            + w4 * h2_4 + w5 * h2_5 + w6 * h2_6 + w7 * h2_7;
        h3 = w0 * h3_0 + w1 * h3_1 + w2 * h3_2 + w3 * h3_3
            + w4 * h3_4 + w5 * h3_5 + w6 * h3_6 + w7 * h3_7;
        h4 = w0 * h4_0 + w1 * h4_1 + w2 * h4_2 + w3 * h4_3
            + w4 * h4_4 + w5 * h4_5 + w6 * h4_6 + w7 * h4_7;
        h5 = w0 * h5_0 + w1 * h5_1 + w2 * h5_2 + w3 * h5_3
            + w4 * h5_4 + w5 * h5_5 + w6 * h5_6 + w7 * h5_7;
        h6 = w0 * h6_0 + w1 * h6_1 + w2 * h6_2 + w3 * h6_3
            + w4 * h6_4 + w5 * h6_5 + w6 * h6_6 + w7 * h6_7;
        amp = w0 * amp_0 + w1 * amp_1 + w2 * amp_2 + w3 * amp_3
            + w4 * amp_4 + w5 * amp_5 + w6 * amp_6 + w7 * amp_7;

        // Frequency: base plus the C-V steps
        vf = V(vfine, vss);
        freq = f0 + h1 * step(vf, vstep1, vwidth) + h2 * step(vf, vstep2, vwidth)
             + h3 * step(vf, vstep3, vwidth) + h4 * step(vf, vstep4, vwidth)
             + h5 * step(vf, vstep5, vwidth) + h6 * step(vf, vstep6, vwidth);

        // Phase in cycles
        // The frequency is held at zero while $abstime is zero, so every operating point has a
        // solution and the phase starts from zero. The leak gives the node a DC path and, against
        // the unit capacitance, a time constant of 1e12 s.
        // Nothing in the model bounds the time step, so a testbench must give tran a TMAX of about
        // a twentieth of the period.
        I(phase) <+ ddt(V(phase)) - (($abstime > 0) ? freq : 0);
        I(phase) <+ 1e-12 * V(phase);

        // Outputs
        V(outp, vss) <+ vhalf + 0.5 * amp * sin(2 * `M_PI * V(phase));
        V(outn, vss) <+ vhalf - 0.5 * amp * sin(2 * `M_PI * V(phase));
    end
endmodule
