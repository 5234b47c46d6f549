// ==========================================================================
// atten_series.va   switched series section (2, 4 and 8 dB), lumped pi
// ==========================================================================
// A two-port of R, L and C whose elements switch with the control input.
// In each state the section is a pi: a shunt arm at each port and a bridge
// between them,
//
//   arm:     Y = g + jw c + jw cs / (1 + jw rs cs)
//   bridge:  Y = jw cab + 1 / (rab + jw lab)
//
// which is the exact form of an ideal T of series R1 and shunt Y2 (bridge
// 1/(2 R1 + R1^2 Y2), arm 1/(R1 + 2/Y2)). Parameters ending in _ref hold the
// reference state (ctl low) and _att the attenuating state (ctl high); the
// model bench fits them at each corner (scripts/lib/model.tcl).

`include "disciplines.vams"

module atten_series(a, b, ctl, vss);
    inout a, b, vss;
    input ctl;
    electrical a, b, ctl, vss;
    electrical na, nb, nab;     // inside the arms' series branches, and the bridge's

    // Control: a smooth step of width vw about vth; the pins sit at 0 or vdd.
    parameter real vth = 0.9 from (0:inf);
    parameter real vw  = 0.02 from (0:inf);

    // Arm at port a
    parameter real g_a_ref  = 0 from [0:inf);
    parameter real c_a_ref  = 0 from [0:inf);
    parameter real cs_a_ref = 0 from [0:inf);
    parameter real rs_a_ref = 0 from [0:inf);
    parameter real g_a_att  = 0 from [0:inf);
    parameter real c_a_att  = 0 from [0:inf);
    parameter real cs_a_att = 0 from [0:inf);
    parameter real rs_a_att = 0 from [0:inf);
    // Arm at port b
    parameter real g_b_ref  = 0 from [0:inf);
    parameter real c_b_ref  = 0 from [0:inf);
    parameter real cs_b_ref = 0 from [0:inf);
    parameter real rs_b_ref = 0 from [0:inf);
    parameter real g_b_att  = 0 from [0:inf);
    parameter real c_b_att  = 0 from [0:inf);
    parameter real cs_b_att = 0 from [0:inf);
    parameter real rs_b_att = 0 from [0:inf);
    // Bridge
    parameter real cab_ref = 0 from [0:inf);
    parameter real rab_ref = 1 from [0:inf);
    parameter real lab_ref = 0 from [0:inf);
    parameter real cab_att = 0 from [0:inf);
    parameter real rab_att = 1 from [0:inf);
    parameter real lab_att = 0 from [0:inf);

    real s;
    real g_a, c_a, cs_a, rs_a, g_b, c_b, cs_b, rs_b, cab, rab, lab;

    analog begin
        s = 0.5 * (1 + tanh((V(ctl, vss) - vth) / vw));

        g_a  = g_a_ref  + s * (g_a_att  - g_a_ref);
        c_a  = c_a_ref  + s * (c_a_att  - c_a_ref);
        cs_a = cs_a_ref + s * (cs_a_att - cs_a_ref);
        rs_a = rs_a_ref + s * (rs_a_att - rs_a_ref);
        g_b  = g_b_ref  + s * (g_b_att  - g_b_ref);
        c_b  = c_b_ref  + s * (c_b_att  - c_b_ref);
        cs_b = cs_b_ref + s * (cs_b_att - cs_b_ref);
        rs_b = rs_b_ref + s * (rs_b_att - rs_b_ref);
        cab  = cab_ref  + s * (cab_att  - cab_ref);
        rab  = rab_ref  + s * (rab_att  - rab_ref);
        lab  = lab_ref  + s * (lab_att  - lab_ref);

        // Arm at a: g and c to vss, and rs in series with cs
        I(a, vss)  <+ g_a * V(a, vss) + ddt(c_a * V(a, vss));
        V(a, na)   <+ rs_a * I(a, na);
        I(na, vss) <+ ddt(cs_a * V(na, vss));

        // Arm at b
        I(b, vss)  <+ g_b * V(b, vss) + ddt(c_b * V(b, vss));
        V(b, nb)   <+ rs_b * I(b, nb);
        I(nb, vss) <+ ddt(cs_b * V(nb, vss));

        // Bridge: cab across rab in series with lab
        I(a, b)    <+ ddt(cab * V(a, b));
        V(a, nab)  <+ rab * I(a, nab);
        V(nab, b)  <+ ddt(lab * I(nab, b));
    end
endmodule
