* ==========================================================================
* atten_8_no_wire.spice   MS1 of atten_8 extracted without wire resistance
* ==========================================================================

* The switch's lines of an extraction with capacitance only, so every net
* is one node and no resistor joins port a to the fingers.
.subckt atten_8 a b vc vcn vdd vss b1 b2a b2b dnw
X0 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X1 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X2 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X3 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X4 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X5 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=7.75 pd=50.62 as=4.125 ps=25.33 w=25 l=0.15
X6 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X7 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X8 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X9 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X10 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X11 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X12 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X13 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=7.75 ps=50.62 w=25 l=0.15
X14 a g1 b b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
X15 b g1 a b1 sky130_fd_pr__nfet_01v8 ad=4.125 pd=25.33 as=4.125 ps=25.33 w=25 l=0.15
Cw0 a b 31.9f
Cw1 a b1 2.34f
Cw2 b b1 2.41f
.ends atten_8
