// ==========================================================================
// atten_lind.va   inter-stage inductor with its series loss, Q of 12
// ==========================================================================
//   V = (w_q l / q) I + l dI/dt
//
// The series loss is fixed at the value that gives the quality factor q at
// the frequency f_q, as in spice/atten_ind.spice.

`include "disciplines.vams"
`include "constants.vams"

module atten_lind(a, b);
    inout a, b;
    electrical a, b, n;

    parameter real l   = 0.5e-9 from (0:inf);
    parameter real q   = 12 from (0:inf);
    parameter real f_q = 2e9 from (0:inf);

    analog begin
        V(a, n) <+ (2 * `M_PI * f_q * l / q) * I(a, n);
        V(n, b) <+ l * ddt(I(n, b));
    end
endmodule
