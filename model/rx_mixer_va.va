// festoon-rx receiver model: one single-balanced passive mixer path

`include "disciplines.vams"
`include "constants.vams"

module rx_mixer_va(rf, ifp, ifn, gnd);
    inout rf, ifp, ifn, gnd;
    electrical rf, ifp, ifn, gnd;
    electrical port, mixed, filtered;

    // RF port impedance
    (*type="instance"*) parameter real r_port = 35.0 from (0:inf);
    (*type="instance"*) parameter real c_port = 118e-15 from (0:inf);

    // LO and conversion
    (*type="instance"*) parameter real flo = 25e9 from (0:inf);
    (*type="instance"*) parameter real phase = 0.0;
    (*type="instance"*) parameter real gain = 1.0;
    (*type="instance"*) parameter real f_lp = 10e9 from (0:inf);

    // cubic term referred to the IF node, 1/V^2
    (*type="instance"*) parameter real a3c = 0.0;
    (*type="instance"*) parameter real a3s = 0.0;
    (*type="instance"*) parameter real f_if = 2e9 from (0:inf);

    real lo, tau, y, cube, z;

    analog begin
        // series R and C to gnd
        I(rf, port) <+ V(rf, port) / r_port;
        I(port, gnd) <+ c_port * ddt(V(port, gnd));

        // multiplier
        lo = 2.0 * cos(2.0 * `M_PI * flo * $abstime + phase * `M_PI / 180.0);

        // The low-pass sections sit on internal nodes of unit conductance, so
        // the 2 f_LO product is filtered before the cube and no ddt is nested.
        tau = 1.0 / (2.0 * `M_PI * f_lp);
        I(mixed) <+ V(mixed) - V(rf, gnd) * lo;
        I(mixed) <+ tau * ddt(V(mixed));
        I(filtered) <+ V(filtered) - V(mixed);
        I(filtered) <+ tau * ddt(V(filtered));

        // gain and cubic term
        y = gain * V(filtered);
        cube = y * y * y;
        z = y + a3c * cube + a3s * ddt(cube) / (2.0 * `M_PI * f_if);

        // ideal differential IF drive
        V(ifp, gnd) <+ 0.5 * z;
        V(ifn, gnd) <+ -0.5 * z;
    end
endmodule
