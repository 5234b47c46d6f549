* ==========================================================================
* atten_8_no_wire.spice   MS1 of atten_8 extracted without wire resistance
* ==========================================================================

* The switch's lines of an extraction with capacitance only, so every net
* is one node and no resistor joins port a to the fingers.
.subckt atten_8 a b vc vcn vdd vss b1 b2a b2b b3 bpa bpb dnw
X0 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=6.6 pd=40.33 as=6.6 ps=40.33 w=40 l=0.15
X1 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=6.6 pd=40.33 as=12.4 ps=80.62 w=40 l=0.15
X2 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=12.4 pd=80.62 as=6.6 ps=40.33 w=40 l=0.15
X3 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=6.6 pd=40.33 as=6.6 ps=40.33 w=40 l=0.15
.ends atten_8
