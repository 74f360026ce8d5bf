// kirtrim behavioural model

`include "disciplines.vams"

module kirtrim_va(VDD, VSS, IREF, VREF, D7, D6, D5, D4, D3, D2, D1, D0, OUT);
    inout VDD, VSS, IREF, VREF, OUT;
    input D7, D6, D5, D4, D3, D2, D1, D0;
    electrical VDD, VSS, IREF, VREF, D7, D6, D5, D4, D3, D2, D1, D0, OUT;
    electrical held;

    // bit weights and offset, volts
    (* type="instance" *) parameter real w0 = 2.0e-3;
    (* type="instance" *) parameter real w1 = 4.0e-3;
    (* type="instance" *) parameter real w2 = 8.0e-3;
    (* type="instance" *) parameter real w3 = 16.0e-3;
    (* type="instance" *) parameter real w4 = 32.0e-3;
    (* type="instance" *) parameter real w5 = 64.0e-3;
    (* type="instance" *) parameter real w6 = 128.0e-3;
    (* type="instance" *) parameter real w7 = 256.0e-3;
    (* type="instance" *) parameter real offset = 0.0;

    // input threshold width, output pole and drive
    (* type="instance" *) parameter real dwidth = 20e-3 from (0:inf);
    (* type="instance" *) parameter real tau = 0.4e-6 from (0:inf);
    (* type="instance" *) parameter real rout = 10.0 from (0:inf);

    // output noise densities: white in V^2/Hz, flicker in V^2 at 1 Hz
    (* type="instance" *) parameter real nwhite = 0.0 from [0:inf);
    (* type="instance" *) parameter real nflicker = 0.0 from [0:inf);

    // reference pin load and supply current
    (* type="instance" *) parameter real riref = 52e3 from (0:inf);
    (* type="instance" *) parameter real idd = 0.0 from [0:inf);

    real threshold, target;

    analog function real bit;
        input level, threshold, width;
        real level, threshold, width;
        bit = 0.5 * (1.0 + tanh((level - threshold) / width));
    endfunction

    analog begin
        threshold = 0.5 * V(VDD, VSS);

        // code to level
        target = V(VREF, VSS) + offset
            + w0 * bit(V(D0, VSS), threshold, dwidth)
            + w1 * bit(V(D1, VSS), threshold, dwidth)
            + w2 * bit(V(D2, VSS), threshold, dwidth)
            + w3 * bit(V(D3, VSS), threshold, dwidth)
            + w4 * bit(V(D4, VSS), threshold, dwidth)
            + w5 * bit(V(D5, VSS), threshold, dwidth)
            + w6 * bit(V(D6, VSS), threshold, dwidth)
            + w7 * bit(V(D7, VSS), threshold, dwidth);

        // One pole on an internal node of 1 S, so that a noise current there is a noise
        // voltage of the same density.
        I(held, VSS) <+ V(held, VSS) - target;
        I(held, VSS) <+ ddt(tau * V(held, VSS));
        I(held, VSS) <+ white_noise(nwhite, "white");
        I(held, VSS) <+ flicker_noise(nflicker, 1.0, "flicker");

        // output drive
        I(OUT, held) <+ V(OUT, held) / rout;

        // The output does not follow the reference current. IREF only sees a resistor to
        // VSS that puts the pin near the transistor level's 0.42 V at 8 uA, and the weights
        // hold for the reference current they were fitted at.
        I(IREF, VSS) <+ V(IREF, VSS) / riref;

        // supply current, smoothed to zero at a dead supply
        I(VDD, VSS) <+ idd * tanh(V(VDD, VSS) / 0.1);
    end
endmodule
