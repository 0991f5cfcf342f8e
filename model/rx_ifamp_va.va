// festoon-rx receiver model: one IF chain path

`include "disciplines.vams"
`include "constants.vams"

module rx_ifamp_va(inp, inn, outp, outn, gnd);
    inout inp, inn, outp, outn, gnd;
    electrical inp, inn, outp, outn, gnd;
    electrical shaped;

    (*type="instance"*) parameter real gm = 0.01;
    (*type="instance"*) parameter real theta = 0.0;
    (*type="instance"*) parameter real r_out = 400.0 from (0:inf);

    // cubic term referred to the input, 1/V^2
    (*type="instance"*) parameter real a3c = 0.0;
    (*type="instance"*) parameter real a3s = 0.0;
    (*type="instance"*) parameter real f_if = 2e9 from (0:inf);

    real x, cube, omega, w;

    analog begin
        omega = 2.0 * `M_PI * f_if;

        // cubic term on an internal node, so the phase rotation below needs no nested ddt
        x = V(inp, inn);
        cube = x * x * x;
        I(shaped) <+ V(shaped) - (x + a3c * cube + a3s * ddt(cube) / omega);

        // gm exp(j theta) at f_if
        w = cos(theta) * V(shaped) + sin(theta) * ddt(V(shaped)) / omega;

        // Norton output, positive w drives outp above outn
        I(outn, outp) <+ gm * w;
        I(outp, gnd) <+ V(outp, gnd) * 2.0 / r_out;
        I(outn, gnd) <+ V(outn, gnd) * 2.0 / r_out;
    end
endmodule
