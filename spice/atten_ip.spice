* ==========================================================================
* atten_ip.spice   control logic and attenuator chain
* ==========================================================================

.include atten_top.spice

* Routed atten_ctrl as transistors, written by make flow (scripts/flow.tcl)
.include ../build/flow/atten_ctrl.spice

.subckt atten_ip rfin rfout sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn vdd vss
Xctrl  sclk sdi sdo le ps p0 p1 p2 p3 p4 p5 rstn d0 d1 d2 d3 d4 d5 vdd vss atten_ctrl
Xchain rfin rfout d0 d1 d2 d3 d4 d5 vdd vss atten_top
.ends atten_ip
