// ==========================================================================
// atten_shunt.va   switched shunt section (0.5 and 1 dB), lumped arm
// ==========================================================================
// A shunt admittance of R and C on one RF node, whose elements switch with
// the control input:
//
//   Y = g + jw c + jw cs / (1 + jw rs cs)
//
// g and c to vss, and rs in series with cs. An ideal shunt pad of R2 and
// switch Rsw is g = 1/(R2 + Rsw). Parameters ending in _ref hold the
// reference state (ctl low) and _att the attenuating state (ctl high).

`include "disciplines.vams"

module atten_shunt(rf, ctl, vss);
    inout rf, vss;
    input ctl;
    electrical rf, ctl, vss;
    electrical n;               // inside the series branch

    parameter real vth = 0.9 from (0:inf);
    parameter real vw  = 0.02 from (0:inf);

    parameter real g_ref  = 0 from [0:inf);
    parameter real c_ref  = 0 from [0:inf);
    parameter real cs_ref = 0 from [0:inf);
    parameter real rs_ref = 0 from [0:inf);
    parameter real g_att  = 0 from [0:inf);
    parameter real c_att  = 0 from [0:inf);
    parameter real cs_att = 0 from [0:inf);
    parameter real rs_att = 0 from [0:inf);

    real s, g, c, cs, rs;

    analog begin
        s  = 0.5 * (1 + tanh((V(ctl, vss) - vth) / vw));
        g  = g_ref  + s * (g_att  - g_ref);
        c  = c_ref  + s * (c_att  - c_ref);
        cs = cs_ref + s * (cs_att - cs_ref);
        rs = rs_ref + s * (rs_att - rs_ref);

        I(rf, vss) <+ g * V(rf, vss) + ddt(c * V(rf, vss));
        V(rf, n)   <+ rs * I(rf, n);
        I(n, vss)  <+ ddt(cs * V(n, vss));
    end
endmodule
