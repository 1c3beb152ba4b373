// Gm-C Tow-Thomas low-pass of lpf: four tanh transconductors on two integrating nodes.
`include "disciplines.vams"

module lpf_biquad(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical v1p, v1n;

    // Transconductances are the difference of the two output currents over the differential input,
    // and capacitances and conductances are per side.
    parameter real gm = 0.628e-6 from (0:inf);       // unit pair, small signal
    parameter real vl = 0.07 from (0:inf);           // tanh range of a pair
    parameter real q_ratio = 1.41421356 from (0:inf); // damping pair against a unit pair
    parameter real c1 = 10e-12 from (0:inf);          // v1 node
    parameter real c2 = 10e-12 from (0:inf);          // output node
    parameter real g1 = 0 from [0:inf);               // stage A output conductance
    parameter real g2 = 0 from [0:inf);               // stage B output conductance

    real vin, v1, v2;
    real i_in, i_fb, i_q, i_int;

    analog begin
        vin = V(inp, inn);
        v1 = V(v1p, v1n);
        v2 = V(outp, outn);

        // PAIRS
        i_in = gm * vl * tanh(vin / vl);
        i_fb = gm * vl * tanh(v2 / vl);
        i_q = q_ratio * gm * vl * tanh(v1 / vl);
        i_int = gm * vl * tanh(v1 / vl);

        // STAGE A ON C1
        I(v1p) <+ -0.5 * (i_in - i_fb - i_q) + g1 * V(v1p) + c1 * ddt(V(v1p));
        I(v1n) <+ 0.5 * (i_in - i_fb - i_q) + g1 * V(v1n) + c1 * ddt(V(v1n));

        // STAGE B ON C2
        I(outp) <+ -0.5 * i_int + g2 * V(outp) + c2 * ddt(V(outp));
        I(outn) <+ 0.5 * i_int + g2 * V(outn) + c2 * ddt(V(outn));
    end
endmodule
